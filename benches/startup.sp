Start-up from enable
.include "../cells/lo_v2i.spice"
.include "../cells/lo_core.spice"
.include "../cells/lo_buffer.spice"
.include "../cells/lo_div2.spice"
.include "band_lines.inc"

.param code=0
vdd vdd 0 {vdd}

* Enable at 1 ns and band lines through standard cells
ven ena 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlines vdd band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band_lines code={code}

* Fine tune at mid range through 10 kOhm of poly
vtune vts 0 0.9
xrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv2i vtune en vbp vdd 0 lo_v2i
xcore vbp en band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 p n vr vdd vdd 0 lo_core
xbuf p n en ck ckb vdd 0 lo_buffer
xdiv ck ckb i ib q qb vdd 0 lo_div2

.save v(en) v(vbp) v(vr) v(ck)
.tran 5p 30n

.control
set noaskquit
* Start at the fastest and the slowest code
foreach code 0 15
  alterparam code=$code
  reset
  run
  wrdata start{$code}.txt v(en) v(vbp) v(vr) v(ck)
  destroy all
end
rusage time
.endc
.end
