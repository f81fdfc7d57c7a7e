V2I sink loop gain
.include "../cells/lo_v2i.spice"

vdd vdd 0 {vdd}

* enable through a standard cell
ven ena 0 {vdd}
xbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tune input through 10 kOhm of poly
vtune vt 0 0.9
xrin vt vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21

xv vtune en vbn vs vdd 0 lo_v2i

* ring sink as drawn in the core, with the core's decoupling on VS
xsink vs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=640 l=0.25 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
xdec vs 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The ring is stood in for by a wide pfet diode and a resistor from VDD to VS, as in v2i_dc.
xringp m m vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xringr m vs 0 sky130_fd_pr__res_high_po w=5.73 l=1.3

* Break the loop across the cell's break resistor xrb, which carries no DC current.
* vinj shorts it, so the loop passes only through vinj (fo on the return side, vbn on the forward side).
vinj vbn xv.fo dc 0 ac 1
iinj 0 vbn dc 0 ac 0

.save v(xv.fo) v(vbn) i(vinj)

.control
echo "running voltage injection"
ac dec 40 1e4 1e11
echo "running current injection"
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e4 1e11

* combine both injections
let tv = -ac1.v(xv.fo)/ac1.v(vbn)
let ti = ac2.i(vinj)/(1-ac2.i(vinj))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

* find unity gain and margin
let unity_hz = -999
let phase_at_unity = -999
let gain_low = -999
meas ac gain_low find loop_db at=1e4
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
  let unity_mhz = unity_hz/1e6
  let phase_margin_deg = 180 + phase_at_unity
  print unity_mhz phase_margin_deg
end
.endc
.end
