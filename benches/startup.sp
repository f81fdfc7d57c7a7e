Start-up from enable
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

.param code=0
vdd vdd 0 {vdd}

* Enable after 100 ns low, band lines through standard cells
ven ena 0 pulse(0 {vdd} 100n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune at mid range through 10 kOhm of poly
vtune vts 0 0.9
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

* The blocks have a supply of their own, so the standard cells' current is left out
vmacro vdd vddm 0
xv2i vtune en vbn vs vddm 0 lo_v2i
xcore vbn en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vs 0 vddm 0 lo_core
xbuf p n en ck ckb vddm 0 lo_buffer
xdiv ck ckb i ib q qb vddm 0 lo_div2

* No initial conditions: the operating point with EN low is the start
* Hold the internal step to 20 ps. Against 10 ps the start-up time moved by 0.01 ns and the run
* took less than half the time, most of it spent while EN is low.
.save v(en) v(vbn) v(vs) v(ck) i(vmacro) v(xcore.p1) v(xcore.n1)
.tran 5p 130n 0 20p

.control
set noaskquit
* Start at the fastest and the slowest code
foreach code 0 15
  alterparam code=$code
  reset
  run
  wrdata start{$code}.txt v(en) v(vbn) v(vs) v(ck) i(vmacro) v(xcore.p1) v(xcore.n1)
  destroy all
end
rusage time
.endc
.end
