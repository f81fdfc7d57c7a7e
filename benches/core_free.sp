Free-running drawn core
.include "../cells/lo_core.spice"
.include "band_lines.inc"

.param code=0
.csparam vhalf={vdd/2}
vdd vdd 0 {vdd}

* Buffer front end as the load on each ring output
.subckt front a vdd vss
xcoup a gate sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xn1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xfb first gate vss sky130_fd_pr__res_high_po w=0.35 l=30
xn2 vss first vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2 vdd first vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends front

* Enable and band lines through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Rail bias: a diode at the source's length, a sixteenth of its width, fed through poly
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.5 nf=3 ad=2.26 as=2.26 pd=9.4 ps=9.4
xrb vbp 0 0 sky130_fd_pr__res_high_po w=0.69 l=9

xcore vbp en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vr vdd vdd 0 lo_core
xlp p vdd 0 front
xln n vdd 0 front

.save v(p) v(vbp) v(vr)
.tran 5p 12n

.control
set noaskquit
* Codes 0 and 15, each from its own enable edge
foreach code 0 15
  alterparam code=$code
  reset
  run
  let ta = -1
  let tb = -1
  meas tran ta when v(p)=vhalf rise=1 td=6n
  meas tran tb when v(p)=vhalf rise=2 td=6n
  meas tran vbp_v avg v(vbp) from=6n to=12n
  meas tran vr_v avg v(vr) from=6n to=12n
  if ta > 0 and tb > ta
    let f = 1e-9 / (tb - ta)
    echo "f{$code}_ghz = $&f"
  end
  echo "vbp{$code}_v = $&vbp_v"
  echo "vr{$code}_v = $&vr_v"
  destroy all
end
rusage time
.endc
.end
