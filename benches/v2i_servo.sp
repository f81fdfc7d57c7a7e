V2I amplifier and copy loop gains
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

* Break the amplifier's loop across xrbx (x on the return side, xs on the forward side) and the
* copy's loop across xrbg (gx on the return side, gxc on the forward side). Neither carries DC current.
vinja xv.xs xv.x dc 0 ac 0
iinja 0 xv.xs dc 0 ac 0
vinjc xv.gxc xv.gx dc 0 ac 0
iinjc 0 xv.gxc dc 0 ac 0

.save v(xv.x) v(xv.xs) i(vinja) v(xv.gx) v(xv.gxc) i(vinjc)

.control
echo "running voltage injection into the amplifier loop"
alter vinja acmag=1
ac dec 40 1e4 1e11
echo "running current injection into the amplifier loop"
alter vinja acmag=0
alter iinja acmag=1
ac dec 40 1e4 1e11
echo "running voltage injection into the copy loop"
alter iinja acmag=0
alter vinjc acmag=1
ac dec 40 1e4 1e11
echo "running current injection into the copy loop"
alter vinjc acmag=0
alter iinjc acmag=1
ac dec 40 1e4 1e11

* combine both injections of each loop
let tva = -ac1.v(xv.x)/ac1.v(xv.xs)
let tia = ac2.i(vinja)/(1-ac2.i(vinja))
let amp = (tva*tia-1)/(tva+tia+2)
let amp_db = db(amp)
let amp_deg = 180*cph(amp)/pi
let tvc = -ac3.v(xv.gx)/ac3.v(xv.gxc)
let tic = ac4.i(vinjc)/(1-ac4.i(vinjc))
let copy = (tvc*tic-1)/(tvc+tic+2)
let copy_db = db(copy)

* find the amplifier's unity gain and margin
let unity_hz = -999
let phase_at_unity = -999
let gain_low = -999
meas ac gain_low find amp_db at=1e4
meas ac unity_hz when amp_db=0 fall=1
meas ac phase_at_unity find amp_deg at=unity_hz

* find the copy loop's largest gain
let copy_peak = -999
meas ac copy_peak max copy_db

* report figures
if gain_low = -999 or unity_hz = -999 or phase_at_unity = -999
  echo "error: the amplifier loop gain has no unity crossing"
else
  let vi_gain_db = gain_low
  let vi_unity_mhz = unity_hz/1e6
  let vi_phase_margin_deg = 180 + phase_at_unity
  print vi_gain_db vi_unity_mhz vi_phase_margin_deg
end
if copy_peak = -999
  echo "error: copy loop gain measurement failed"
else
  let copy_margin_db = -copy_peak
  print copy_margin_db
end
.endc
.end
