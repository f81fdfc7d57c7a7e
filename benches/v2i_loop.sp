V2I mirror loop gain
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbp vdd 0 lo_v2i

* ring current source as drawn in the core
xcore vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=36.25 pd=150 ps=150

* The ring is stood in for by a resistor that puts VR near 1.45 V at tt. The mirror loop does not include VR.
xring vr 0 0 sky130_fd_pr__res_high_po w=5.73 l=8.6

* Break the loop across the cell's break resistor xrb, which carries no DC current.
* vinj shorts it, so the loop passes only through vinj (x on the return side, fg on the forward side).
vinj xv.fg xv.x dc 0 ac 1
iinj 0 xv.fg dc 0 ac 0

.save v(xv.x) v(xv.fg) i(vinj)

.control
echo "running voltage injection"
ac dec 40 1e5 1e11
echo "running current injection"
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e5 1e11

* combine both injections
let tv = -ac1.v(xv.x)/ac1.v(xv.fg)
let ti = ac2.i(vinj)/(1-ac2.i(vinj))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

* find unity gain and margin
let unity_hz = -999
let phase_at_unity = -999
let gain_low = -999
meas ac gain_low find loop_db at=1e5
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz

* report figures
if gain_low = -999
  echo "error: loop gain measurement failed"
else
  let loop_gain_db = gain_low
  print loop_gain_db
end
if unity_hz = -999 or phase_at_unity = -999
  echo "error: loop gain has no unity crossing"
else
  let unity_ghz = unity_hz/1e9
  let phase_margin_deg = 180 + phase_at_unity
  print unity_ghz phase_margin_deg
end
.endc
.end
