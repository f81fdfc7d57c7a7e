V2I DC transfer into the ring sink
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbn vs vdd 0 lo_v2i

* ring sink as drawn in the core, with the core's decoupling on VS
xsink vs vbn vssr 0 sky130_fd_pr__nfet_01v8_lvt w=640 l=0.25 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
vsink vssr 0 0
xdec vs 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The ring is stood in for by a wide pfet diode and a resistor from VDD to VS. They need about
* 1.3 V at 1.4 mA at tt and follow the corners roughly as the ring's rail does.
xringp m m vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xringr m vs 0 sky130_fd_pr__res_high_po w=5.73 l=1.3

.save v(vtune) v(vs) v(vbn) v(vdd) i(vsink) v(xv.d) v(xv.r) v(xv.t2) v(xv.tl) v(xv.pgd)
.save @m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xv.xtail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xv.xpfix.msky130_fd_pr__pfet_01v8[vdsat] @m.xv.xpg.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xv.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xv.xfold.msky130_fd_pr__pfet_01v8[vdsat]

.control
echo "running DC sweep of VTUNE from 0.4 to 1.4 V"
dc vtune 0.4 1.4 0.01

* compute leg headroom, copy error and steps
let pair_margin = v(xv.d) - v(xv.t2) - @m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_margin = v(xv.tl) - @m.xv.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let source_margin = v(vdd) - v(xv.d) - abs(@m.xv.xpfix.msky130_fd_pr__pfet_01v8[vdsat])
let pass_margin = v(vdd) - v(xv.pgd) - abs(@m.xv.xpg.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = v(xv.d) - v(xv.r) - @m.xv.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let fold_margin = v(xv.d) - v(vbn) - abs(@m.xv.xfold.msky130_fd_pr__pfet_01v8[vdsat])
let copy_error = v(xv.r) - v(vs)
let icore_ma = 1000*i(vsink)
let points = length(icore_ma)
let steps = icore_ma[1,points-1] - icore_ma[0,points-2]

* measure at the specified tune points
let pair_min = -999
let tail_min = -999
let source_min = -999
let pass_min = -999
let cascode_min = -999
let fold_min = -999
let error_max = -999
let error_min = -999
let vd13 = -999
let i05 = -999
let i09 = -999
let i13 = -999
let vs09 = -999
let vbn09 = -999
meas dc pair_min min pair_margin from=0.5 to=1.3
meas dc tail_min min tail_margin from=0.5 to=1.3
meas dc source_min min source_margin from=0.5 to=1.3
meas dc pass_min min pass_margin from=0.5 to=1.3
meas dc cascode_min min cascode_margin from=0.5 to=1.3
meas dc fold_min min fold_margin from=0.5 to=1.3
meas dc error_max max copy_error from=0.5 to=1.3
meas dc error_min min copy_error from=0.5 to=1.3
meas dc vd13 find v(xv.d) at=1.3
meas dc i05 find icore_ma at=0.5
meas dc i09 find icore_ma at=0.9
meas dc i13 find icore_ma at=1.3
meas dc vs09 find v(vs) at=0.9
meas dc vbn09 find v(vbn) at=0.9

* report figures
if pair_min = -999 or tail_min = -999 or source_min = -999 or pass_min = -999 or cascode_min = -999 or fold_min = -999 or error_max = -999 or error_min = -999 or vd13 = -999 or i05 = -999 or i09 = -999 or i13 = -999 or vs09 = -999 or vbn09 = -999
  echo "error: a DC measurement failed"
else
  let tune_vds_margin_mv = 1000*min(pair_min, tail_min)
  let fixed_vds_margin_mv = 1000*min(min(source_min, pass_min), min(cascode_min, fold_min))
  let vx_min_v = vd13
  let icore_05_ma = i05
  let icore_09_ma = i09
  let icore_13_ma = i13
  let step_pct = 100*(i13/i05 - 1)
  print tune_vds_margin_mv fixed_vds_margin_mv vx_min_v icore_05_ma icore_09_ma icore_13_ma step_pct
  let copy_error_mv = 1000*max(abs(error_max), abs(error_min))
  let vs_09_v = vs09
  let vbn_09_v = vbn09
  let min_slope_ua_v = 1e5*vecmin(steps)
  print copy_error_mv vs_09_v vbn_09_v min_slope_ua_v
end

* fixed current over supply
echo "running the supply points at VTUNE 0.9 V"
alter vtune dc=0.9
alter vdd dc=1.62
alter ven dc=1.62
op
let point = 1000*i(vsink)
set i162 = "$&point"
alter vdd dc=1.8
alter ven dc=1.8
op
let point = 1000*i(vsink)
set i180 = "$&point"
alter vdd dc=1.98
alter ven dc=1.98
op
let point = 1000*i(vsink)
set i198 = "$&point"
compose ifix values $i162 $i180 $i198
let icore_162_ma = ifix[0]
let icore_180_ma = ifix[1]
let icore_198_ma = ifix[2]
let supply_spread_pct = 100*(vecmax(ifix)/vecmin(ifix) - 1)
print icore_162_ma icore_180_ma icore_198_ma supply_spread_pct
.endc
.end
