Quadrature at 900 MHz
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "../cells/lo_mux.spice"
.include "../cells/lo_top.spice"
.include "band_lines.inc"

.param code=5
vdd vdd 0 {vdd}

* Enable, mode and band lines through standard cells
ven ena 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vmode modea 0 0
xbmode modea 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly
vtune vts 0 0.9
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xlo vdd 0 en vtune band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 mode lo_ip lo_in lo_qp lo_qn fdiv4 lo_top

* Output loads: 50 fF on each LO pin, one flop clock pin on FDIV4
xlip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xff fdiv4 0 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xlo.ck) 
* Hold the internal step to 10 ps. Against the default 5 ps it moved the I/Q error of two
* samples by 0.002 degrees and cut the run sixfold. Eleven I periods moved it by 0.004 degrees
* against twenty-two and halved the run again. They open at 19 ns, after the bias has settled.
.tran 5p 32n 0 10p

.control
set noaskquit
run
wrdata quad.txt v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
rusage time
.endc
.end
