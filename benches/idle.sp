Supply current with enable low
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "../cells/lo_mux.spice"
.include "../cells/lo_top.spice"
.include "band_lines.inc"

.param code=7
vdd vdd 0 {vdd}

* Enable held low, mode and band lines through standard cells
ven ena 0 0
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vmode modea 0 0
xbmode modea 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune through 10 kOhm of poly
vtune vts 0 1.3
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

* The macro has a supply of its own, so the standard cells' leakage is left out
vmacro vdd vddm 0
xlo vddm 0 en vtune band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 mode lo_ip lo_in lo_qp lo_qn fdiv4 lo_top

* Output loads: 50 fF on each LO pin, one flop clock pin on FDIV4
xlip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xlqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xff fdiv4 0 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1

* Seed the dividers' latches resolved. Without a seed the operating point can rest a latch at
* its metastable point, which noise resolves at once in silicon but a transient never does.
.nodeset v(xlo.xdiv2.mi)=0 v(xlo.xdiv2.mib)={vdd} v(xlo.xdiv2.sq)=0 v(xlo.xdiv2.sqb)={vdd}
.nodeset v(xlo.xdiv4.mi)=0 v(xlo.xdiv4.mib)={vdd} v(xlo.xdiv4.sq)=0 v(xlo.xdiv4.sqb)={vdd}
.nodeset v(xlo.xdivq.mi)=0 v(xlo.xdivq.mib)={vdd} v(xlo.xdivq.sq)=0 v(xlo.xdivq.sqb)={vdd}

.save i(vmacro)
.tran 10p 20n

.control
set noaskquit
* Take the idle current from a transient, after the operating point has settled
run
meas tran i_idle avg i(vmacro) from=10n to=20n
let idle_ua = 1e6 * i_idle
print idle_ua
rusage time
.endc
.end
