V2I tuning bandwidth
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9 ac 1
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbp vdd 0 lo_v2i

* ring current source as drawn in the core
xcore vrm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=36.25 pd=150 ps=150
vcore vrm vr 0

* The ring is stood in for by a resistor that puts VR near 1.45 V at tt. The mirror loop does not include VR.
xring vr 0 0 sky130_fd_pr__res_high_po w=5.73 l=8.6

.save i(vcore)

.control
echo "running AC from VTUNE to ring current"
ac dec 40 1e4 1e10

* find the -3 dB point
let gain_db = db(i(vcore))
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
