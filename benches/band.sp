Band plan of the ring VCO
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

.param code=0
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
vdd vdd 0 {vdd}

* Enable kick and band lines through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly, stepped 0.5, 0.9, 1.3 V
vtune vts 0 pwl(0 0.5 10n 0.5 10.1n 0.9 15n 0.9 15.1n 1.3)
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

* V2I, core, buffer, and the divider as the buffer's load
xv2i vtune en vbn vs vdd 0 lo_v2i
* The sink's own source pin, read for the ring current
vring vssr 0 0
xcore vbn en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vs vssr vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

* Sink probe
* One finger of the sink at its gate and drain voltage gives the sink's Vdsat, which the extracted
* core's device names do not. Its drain follows VS through a controlled source, so it takes no
* current from the ring.
eprobe dprobe 0 vs 0 1
xprobe dprobe vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(ck) v(vs) i(vring) @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.tran 5p 20.5n 0 10p

.control
set noaskquit
* Sweep every code, each from its own enable kick
* The internal step limit follows the period: 10 ps at code 0, a thirtieth of the shortest
* period, and a twentieth of a percent more a code. KVCO is a difference of two frequencies, and
* a flat 20 ps limit had moved it by 5%.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  let step = 10e-12 * (1 + 0.045 * $code)
  tran 5p 20.5n 0 $&step
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  let tf = -1
  meas tran ta when v(ck)=vhalf rise=1 td=6n
  meas tran tb when v(ck)=vhalf rise=4 td=6n
  meas tran tc when v(ck)=vhalf rise=1 td=12n
  meas tran td when v(ck)=vhalf rise=4 td=12n
  meas tran te when v(ck)=vhalf rise=1 td=17n
  meas tran tf when v(ck)=vhalf rise=4 td=17n
  echo "point $code 0.5 $&ta $&tb 10e-9"
  echo "point $code 0.9 $&tc $&td 15e-9"
  echo "point $code 1.3 $&te $&tf 20.5e-9"

  * Ring current and rail at mid tune
  let iring = -1
  let vfoot = -1
  meas tran iring avg i(vring) from=12n to=15n
  meas tran vfoot avg v(vs) from=12n to=15n
  if vfoot > 0
    let vrail = vsupply - vfoot
    echo "rail $code 0.9 $&iring $&vrail"
  end

  * Sink headroom at the top of the fine tune
  if $code = 0
    let iring = -1
    let vfoot = -1
    let vdsat = -1
    meas tran iring avg i(vring) from=17n to=20.5n
    meas tran vfoot avg v(vs) from=17n to=20.5n
    meas tran vdsat avg @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=17n to=20.5n
    if vfoot > 0
      let vrail = vsupply - vfoot
      echo "rail $code 1.3 $&iring $&vrail"
      echo "sink $code 1.3 $&vfoot $&vdsat"
    end
  end
  destroy all
end
rusage time
.endc
.end
