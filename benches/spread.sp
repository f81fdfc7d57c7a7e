Band edges with ring current and rail
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

.param code=0 vt=1.3
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
vdd vdd 0 {vdd}

* Enable kick and band lines through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly
vtune vts 0 {vt}
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv2i vtune en vbn vs vdd 0 lo_v2i
* The sink's own source pin, read for the ring current
vring vssr 0 0
xcore vbn en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vs vssr vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

.save v(ck) v(vs) i(vring)
.tran 5p 22n

.control
set noaskquit
* Run code 0 at 1.3 V and code 15 at 0.5 V, each from its own enable kick
foreach code 0 15
  alterparam code=$code
  if $code = 0
    alterparam vt=1.3
  else
    alterparam vt=0.5
  end
  reset
  run
  let ta = -1
  let tb = -1
  let iring = -1
  let vfoot = -1
  meas tran ta when v(ck)=vhalf rise=1 td=17n
  meas tran tb when v(ck)=vhalf rise=4 td=17n
  meas tran iring avg i(vring) from=17n to=22n
  meas tran vfoot avg v(vs) from=17n to=22n
  if ta > 0 and tb > ta and vfoot > 0
    let vrail = vsupply - vfoot
    let f_ghz = 3 / (tb - ta) / 1e9
    let i_ma = 1000 * iring
    echo "f{$code}_ghz = $&f_ghz"
    echo "i{$code}_ma = $&i_ma"
    echo "vr{$code}_v = $&vrail"
  else
    echo "error: code $code gave no three periods"
  end
  destroy all
end
rusage time
.endc
.end
