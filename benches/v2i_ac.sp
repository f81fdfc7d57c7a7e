V2I tuning bandwidth
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9 ac 1
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbn vs vdd 0 lo_v2i

* ring sink as drawn in the core, with the core's decoupling on VS
xsink vs vbn vssr 0 sky130_fd_pr__nfet_01v8_lvt w=640 l=0.25 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
vsink vssr 0 0
xdec vs 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The ring is stood in for by a wide pfet diode and a resistor from VDD to VS, as in v2i_dc.
xringp m m vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xringr m vs 0 sky130_fd_pr__res_high_po w=5.73 l=1.3

.save i(vsink)

.control
echo "running AC from VTUNE to ring current"
ac dec 40 1e4 1e10

* find the -3 dB point
let gain_db = db(i(vsink))
let low = -999
let bw_hz = -999
meas ac low find gain_db at=1e4
if low = -999
  echo "error: low-frequency gain measurement failed"
else
  let edge = low - 3
  meas ac bw_hz when gain_db=edge fall=1
  if bw_hz = -999
    echo "error: no -3 dB point below 10 GHz"
  else
    let bw_mhz = bw_hz/1e6
    let gain_ua_v = 1e6*10^(low/20)
    print bw_mhz gain_ua_v
  end
end
.endc
.end
