V2I DC transfer into the ring source
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbp vdd 0 lo_v2i

* ring current source as drawn in the core
xcore vrm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=36.25 pd=150 ps=150
vcore vrm vr 0

* The ring is stood in for by a resistor that puts VR near 1.45 V at tt. The mirror loop does not include VR.
xring vr 0 0 sky130_fd_pr__res_high_po w=5.73 l=8.6

.save v(vtune) v(xv.x) v(xv.st) v(xv.sf) i(vcore)
.save @m.xv.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xv.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save v(vdd) v(xv.g) v(vbp) v(vr) @m.xv.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xv.xmf.msky130_fd_pr__nfet_01v8_lvt[id]

.control
echo "running DC sweep of VTUNE from 0.4 to 1.4 V"
dc vtune 0.4 1.4 0.01

* compute leg headroom and gain
let tune_margin = v(xv.x) - v(xv.st) - @m.xv.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let fixed_margin = v(xv.x) - v(xv.sf) - @m.xv.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let icore_ma = 1000*i(vcore)
let gain = deriv(icore_ma)
let mirror_margin = v(vdd) - v(xv.x) - abs(@m.xv.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let fixed_ma = 1000*@m.xv.xmf.msky130_fd_pr__nfet_01v8_lvt[id]

* measure at the specified tune points
let tune_min = -999
let fixed_min = -999
let vx13 = -999
let i05 = -999
let i09 = -999
let i13 = -999
let gmax = -999
let gmin = -999
let g09 = -999
let x09 = -999
let mirror09 = -999
let fixed09 = -999
let vr09 = -999
meas dc tune_min min tune_margin from=0.5 to=1.3
meas dc fixed_min min fixed_margin from=0.5 to=1.3
meas dc vx13 find v(xv.x) at=1.3
meas dc i05 find icore_ma at=0.5
meas dc i09 find icore_ma at=0.9
meas dc i13 find icore_ma at=1.3
meas dc gmax max gain from=0.5 to=1.3
meas dc gmin min gain from=0.5 to=1.3
meas dc g09 find v(xv.g) at=0.9
meas dc x09 find v(xv.x) at=0.9
meas dc mirror09 find mirror_margin at=0.9
meas dc fixed09 find fixed_ma at=0.9
meas dc vr09 find v(vr) at=0.9

* report figures
if tune_min = -999 or fixed_min = -999 or vx13 = -999 or i05 = -999 or i09 = -999 or i13 = -999 or gmax = -999 or gmin = -999 or g09 = -999 or x09 = -999 or mirror09 = -999 or fixed09 = -999 or vr09 = -999
  echo "error: a DC measurement failed"
else
  let tune_vds_margin_mv = 1000*tune_min
  let fixed_vds_margin_mv = 1000*fixed_min
  let vx_min_v = vx13
  let icore_05_ma = i05
  let icore_09_ma = i09
  let icore_13_ma = i13
  let gain_ratio = gmax/gmin
  print tune_vds_margin_mv fixed_vds_margin_mv vx_min_v icore_05_ma icore_09_ma icore_13_ma gain_ratio
  let gate_09_v = g09
  let x_09_v = x09
  let mirror_vds_margin_mv = 1000*mirror09
  let fixed_09_ma = fixed09
  let rail_09_v = vr09
  print gate_09_v x_09_v mirror_vds_margin_mv fixed_09_ma rail_09_v
end
.endc
.end
