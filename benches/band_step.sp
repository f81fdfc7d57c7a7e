Band change while running
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"

.param code_a=8 code_b=8
.csparam vhalf={vdd/2}
vdd vdd 0 {vdd}

* Enable kick, band lines stepped at 8 ns through standard cells
ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vb0 bin0 0 pwl(0 {code_a > 0 ? vdd : 0} 8n {code_a > 0 ? vdd : 0} 8.1n {code_b > 0 ? vdd : 0})
xbb0 bin0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
vb1 bin1 0 pwl(0 {code_a > 1 ? vdd : 0} 8n {code_a > 1 ? vdd : 0} 8.1n {code_b > 1 ? vdd : 0})
xbb1 bin1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
vb2 bin2 0 pwl(0 {code_a > 2 ? vdd : 0} 8n {code_a > 2 ? vdd : 0} 8.1n {code_b > 2 ? vdd : 0})
xbb2 bin2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vb3 bin3 0 pwl(0 {code_a > 3 ? vdd : 0} 8n {code_a > 3 ? vdd : 0} 8.1n {code_b > 3 ? vdd : 0})
xbb3 bin3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
vb4 bin4 0 pwl(0 {code_a > 4 ? vdd : 0} 8n {code_a > 4 ? vdd : 0} 8.1n {code_b > 4 ? vdd : 0})
xbb4 bin4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
vb5 bin5 0 pwl(0 {code_a > 5 ? vdd : 0} 8n {code_a > 5 ? vdd : 0} 8.1n {code_b > 5 ? vdd : 0})
xbb5 bin5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
vb6 bin6 0 pwl(0 {code_a > 6 ? vdd : 0} 8n {code_a > 6 ? vdd : 0} 8.1n {code_b > 6 ? vdd : 0})
xbb6 bin6 0 0 vdd vdd band6 sky130_fd_sc_hd__buf_2
vb7 bin7 0 pwl(0 {code_a > 7 ? vdd : 0} 8n {code_a > 7 ? vdd : 0} 8.1n {code_b > 7 ? vdd : 0})
xbb7 bin7 0 0 vdd vdd band7 sky130_fd_sc_hd__buf_2
vb8 bin8 0 pwl(0 {code_a > 8 ? vdd : 0} 8n {code_a > 8 ? vdd : 0} 8.1n {code_b > 8 ? vdd : 0})
xbb8 bin8 0 0 vdd vdd band8 sky130_fd_sc_hd__buf_2
vb9 bin9 0 pwl(0 {code_a > 9 ? vdd : 0} 8n {code_a > 9 ? vdd : 0} 8.1n {code_b > 9 ? vdd : 0})
xbb9 bin9 0 0 vdd vdd band9 sky130_fd_sc_hd__buf_2
vb10 bin10 0 pwl(0 {code_a > 10 ? vdd : 0} 8n {code_a > 10 ? vdd : 0} 8.1n {code_b > 10 ? vdd : 0})
xbb10 bin10 0 0 vdd vdd band10 sky130_fd_sc_hd__buf_2
vb11 bin11 0 pwl(0 {code_a > 11 ? vdd : 0} 8n {code_a > 11 ? vdd : 0} 8.1n {code_b > 11 ? vdd : 0})
xbb11 bin11 0 0 vdd vdd band11 sky130_fd_sc_hd__buf_2
vb12 bin12 0 pwl(0 {code_a > 12 ? vdd : 0} 8n {code_a > 12 ? vdd : 0} 8.1n {code_b > 12 ? vdd : 0})
xbb12 bin12 0 0 vdd vdd band12 sky130_fd_sc_hd__buf_2
vb13 bin13 0 pwl(0 {code_a > 13 ? vdd : 0} 8n {code_a > 13 ? vdd : 0} 8.1n {code_b > 13 ? vdd : 0})
xbb13 bin13 0 0 vdd vdd band13 sky130_fd_sc_hd__buf_2
vb14 bin14 0 pwl(0 {code_a > 14 ? vdd : 0} 8n {code_a > 14 ? vdd : 0} 8.1n {code_b > 14 ? vdd : 0})
xbb14 bin14 0 0 vdd vdd band14 sky130_fd_sc_hd__buf_2

* Fine tune at mid range through 10 kOhm of poly
vtune vts 0 0.9
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv2i vtune en vbp vdd 0 lo_v2i
xcore vbp en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

.save v(ck)
.tran 5p 17n

.control
set noaskquit
* Measure each code from a static start and reached from its neighbour
alterparam code_a = 8
alterparam code_b = 8
reset
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ck)=vhalf rise=1 td=12n
meas tran t2 when v(ck)=vhalf rise=4 td=12n
let f_run = 3 / (t2 - t1) / 1e9
set f_88 = "$&f_run"
destroy all

alterparam code_a = 7
alterparam code_b = 8
reset
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ck)=vhalf rise=1 td=12n
meas tran t2 when v(ck)=vhalf rise=4 td=12n
let f_run = 3 / (t2 - t1) / 1e9
set f_78 = "$&f_run"
destroy all

alterparam code_a = 7
alterparam code_b = 7
reset
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ck)=vhalf rise=1 td=12n
meas tran t2 when v(ck)=vhalf rise=4 td=12n
let f_run = 3 / (t2 - t1) / 1e9
set f_77 = "$&f_run"
destroy all

alterparam code_a = 8
alterparam code_b = 7
reset
run
let t1 = -1
let t2 = -1
meas tran t1 when v(ck)=vhalf rise=1 td=12n
meas tran t2 when v(ck)=vhalf rise=4 td=12n
let f_run = 3 / (t2 - t1) / 1e9
set f_87 = "$&f_run"
destroy all

let f_88 = $f_88
let f_78 = $f_78
let f_77 = $f_77
let f_87 = $f_87
let f_static_8_ghz = f_88
let f_static_7_ghz = f_77
let error_up_pct = 100 * abs(f_78 - f_88) / f_88
let error_down_pct = 100 * abs(f_87 - f_77) / f_77
let step_error_pct = max(error_up_pct, error_down_pct)
print f_static_8_ghz f_static_7_ghz error_up_pct error_down_pct step_error_pct
rusage time
.endc
.end
