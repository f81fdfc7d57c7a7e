Band plan of the ring VCO
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

.param code=0
.csparam vhalf={vdd/2}
vdd vdd 0 {vdd}

* Enable kick and band lines through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly, stepped 0.5, 0.9, 1.3 V
vtune vts 0 pwl(0 0.5 12n 0.5 12.1n 0.9 18n 0.9 18.1n 1.3)
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

* V2I, core, buffer, and the divider as the buffer's load
xv2i vtune en vbp vdd 0 lo_v2i
* The ring source's own supply pin, read for the ring current
vring vdd vddr 0
xcore vbp en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vr vddr vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

* Hold the internal step to 10 ps, about a thirtieth of the shortest period, to save time. A
* 20 ps limit moved the fine-tune gain by 5%, because KVCO is a difference of two frequencies.
.save v(ck) v(vr) i(vring)
.tran 5p 24.5n 0 10p

.control
set noaskquit
* Sweep every code, each from its own enable kick
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  run
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  let tf = -1
  meas tran ta when v(ck)=vhalf rise=1 td=7n
  meas tran tb when v(ck)=vhalf rise=4 td=7n
  meas tran tc when v(ck)=vhalf rise=1 td=13n
  meas tran td when v(ck)=vhalf rise=4 td=13n
  meas tran te when v(ck)=vhalf rise=1 td=19n
  meas tran tf when v(ck)=vhalf rise=4 td=19n
  echo "point $code 0.5 $&ta $&tb 12e-9"
  echo "point $code 0.9 $&tc $&td 18e-9"
  echo "point $code 1.3 $&te $&tf 24.5e-9"

  * Ring current and rail at mid tune
  let iring = -1
  let vrail = -1
  meas tran iring avg i(vring) from=13n to=18n
  meas tran vrail avg v(vr) from=13n to=18n
  echo "rail $code 0.9 $&iring $&vrail"
  destroy all
end
rusage time
.endc
.end
