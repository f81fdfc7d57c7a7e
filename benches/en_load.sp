Enable pin load
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "../cells/lo_mux.spice"
.include "../cells/lo_top.spice"
.include "band_lines.inc"

.param code=7
.csparam vsupply={vdd}
vdd vdd 0 {vdd}

* Enable straight from a source, so that its charge is the pin's alone
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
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

.save i(ven)
.tran 2p 3n 0 5p

.control
set noaskquit
run
* Take the charge of the rising edge, and the current the pin holds after it
meas tran charge integ i(ven) from=0.9n to=3n
meas tran held avg i(ven) from=2.5n to=3n
let en_cap_ff = -1e15 * (charge - held * 2.1e-9) / vsupply
print en_cap_ff
rusage time
.endc
.end
