Supply power at 1.9 GHz in divide-by-2
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "../cells/lo_mux.spice"
.include "../cells/lo_top.spice"
.include "band_lines.inc"

.param code=7 vt=0.9
.csparam vhalf={vdd/2}
.csparam vdd_value={vdd}
vdd vdd 0 {vdd}

* Enable, mode and band lines through standard cells
ven ena 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vmode modea 0 0
xbmode modea 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly
vtune vts 0 {vt}
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xlo vdd 0 en vtune band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 mode lo_ip lo_in lo_qp lo_qn fdiv4 lo_top

* Output loads: 50 fF on each LO pin, one flop clock pin on FDIV4
xlip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xff fdiv4 0 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1

.save v(xlo.ck) i(vdd)
* Hold the internal step to 10 ps. Against the default 5 ps the power moved by 0.06% and the run
* took half the time.
.tran 5p 22n 0 10p

.control
set noaskquit
* Find the highest code that reaches 1.9 GHz at 0.9 V
* The bias settles 9 to 12 ns after EN at tt, so every window opens at 16 ns.
* Results are kept in shell variables, because each run starts a plot of its own.
set low = 0
set high = 15
set f_low = 0
while $high > $low
  let mid = floor(($low + $high + 1) / 2)
  set mid = "$&mid"
  alterparam code = $mid
  alterparam vt = 0.9
  reset
  run
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(xlo.ck)=vhalf rise=1 td=16n
  meas tran t2 when v(xlo.ck)=vhalf rise=6 td=16n
  let f_mid = 5 / (t2 - t1)
  echo "search code $mid f $&f_mid"
  if f_mid >= 1.9e9
    set low = $mid
    set f_low = "$&f_mid"
  else
    let below = $mid - 1
    set high = "$&below"
  end
  destroy all
end

* Trim the fine tune on that code from its slope to 0.5 V
alterparam code = $low
alterparam vt = 0.5
reset
run
let t1 = -1
let t2 = -1
meas tran t1 when v(xlo.ck)=vhalf rise=1 td=16n
meas tran t2 when v(xlo.ck)=vhalf rise=6 td=16n
let f_half = 5 / (t2 - t1)
let f_top = $f_low
if f_top = 0
  let f_top = f_half
end
let slope = (f_top - f_half) / 0.4
let v_trim = 0.9 + (1.9e9 - f_top) / slope
if v_trim < 0.4
  let v_trim = 0.4
end
if v_trim > 1.4
  let v_trim = 1.4
end
set v_trim = "$&v_trim"
echo "trim code $low vtune $v_trim"
destroy all

* Average supply current at the trimmed point
alterparam vt = $v_trim
reset
tran 5p 26n 0 10p
let t1 = -1
let t2 = -1
meas tran t1 when v(xlo.ck)=vhalf rise=1 td=16n
meas tran t2 when v(xlo.ck)=vhalf rise=11 td=16n
meas tran i_avg avg i(vdd) from=16n to=26n
let f_vco_ghz = 10 / (t2 - t1) / 1e9
let p_mw = -1000 * i_avg * vdd_value
let trim_code = $low
let trim_vtune_v = $v_trim
print f_vco_ghz trim_code trim_vtune_v p_mw
rusage time
.endc
.end
