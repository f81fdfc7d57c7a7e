Free-running drawn core
.include "../cells/lo_core.spice"
.include "../cells/lo_v2i.spice"
.include "band_lines.inc"

.param code=0
vdd vdd 0 {vdd}

* Buffer input as drawn in lo_buffer, as the load on each ring output
.subckt front a en enb vdd vss
xcoup a gate sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xn1 first gate foot vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp1 first gate head vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xft foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhd head enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpk first vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnk first vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb first gate vss sky130_fd_pr__res_high_po w=0.35 l=30
xn2 vss first vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp2 vdd first vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
.ends front

* Enable and band lines through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Sink bias as in the macro, fine tune at mid range through 10 kOhm of poly
vtune vts 0 0.9
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21
xv2i vtune en vbn vs vdd 0 lo_v2i

* The sink's own source pin, read for the ring current
vring vssr 0 0
xcore vbn en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vs vssr vdd 0 lo_core
xlp p en enb vdd 0 front
xln n en enb vdd 0 front

.save v(p) v(n) v(vs) i(vring)
.tran 5p 30n 0 10p

.control
set noaskquit
* Codes 0 and 15, each from its own enable edge
* The bias settles within about 15 ns, and three periods of code 15 at ss_cold fill most of the
* 10 ns after it.
foreach code 0 15
  alterparam code=$code
  reset
  run
  let diff = v(p) - v(n)
  let ta = -1
  let tb = -1
  let iring = -1
  let vfoot = -1
  meas tran ta when diff=0 rise=1 td=20n
  meas tran tb when diff=0 rise=4 td=20n
  meas tran iring avg i(vring) from=20n to=30n
  meas tran vfoot avg v(vs) from=20n to=30n
  if ta > 0 and tb > ta
    let fghz = 3e-9 / (tb - ta)
    echo "f{$code}_ghz = $&fghz"
    set fghz{$code} = "$&fghz"
  end
  if iring > 0
    let ima = iring * 1000
    echo "iring{$code}_ma = $&ima"
  end
  if vfoot > 0
    echo "vs{$code}_v = $&vfoot"
  end
  destroy all
end
* The band ratio is printed only when both codes ran
if $?fghz0 and $?fghz15
  let ratio = $fghz0 / $fghz15
  echo "band_ratio = $&ratio"
end
rusage time
.endc
.end
