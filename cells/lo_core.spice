* Ring VCO core with thermometer banks

* Switched capacitor unit
* An off unit must look like its MIM in series with the small switch node. A pull-up that is
* fully on ties that node to VDD through a few kOhm and makes the off unit look half on, so
* each plate is pulled up by a diode-connected pfet, which conducts only at the trough of the
* plate's swing. The band line cuts the diode off while the unit is on.
.subckt lo_core_unit P N B VDD VSS
xcp P PA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ drawn: B = 1.67 at ff_hot, r0 = 1.07 at ss_cold
xcn N PB sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ twin of the P-side unit
xsw PA B PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.14 pd=0.58 ps=0.58 $ Ron well below 1/(w Cu) at 3 GHz
xpda PA B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=0.58 ps=2.58 $ shares the plate strip with xsw in one three-finger device
xpdb PB B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=0.58 ps=2.58 $ as xpda
xpua PA PA MA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ the plate rests one threshold below VDD and rises with the swing
xpsa MA B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ shares its drain with xpua in one two-finger device
xpub PB PB MB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ twin of xpua
xpsb MB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 $ twin of xpsa
.ends lo_core_unit

* One delay stage with latch
* The nfets' sources sit on the ring foot VS and their bulk on VSS, so they carry body effect.
.subckt lo_core_stage IP IN OP ON VS VDD VSS
xnp OP IP VS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.6 ps=14.6 $ drawn: 1.95 GHz at ss_cold near 2.4 mA with VS at 0.1 V
xpp OP IP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.867 pd=21.9 ps=29.2 $ twice the nfet for equal edges
xnn ON IN VS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.6 ps=14.6 $ twin of xnp
xpn ON IN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.867 pd=21.9 ps=29.2 $ twin of xpp
xnlp OP ON VS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a fourteenth of the drive still holds P and N apart at code 0
xplp OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as xnlp
xnln ON OP VS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ twin of xnlp
xpln ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twin of xplp
.ends lo_core_stage

* Core: ring sink, ring, banks
.subckt lo_core VBN EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14 P N VS VSSR VDD VSS

* Ring sink
* The sink's source has its own pin, tied to VSS at the macro's top, so that a bench reads the
* ring current there.
xsink VS VBN VSSR VSS sky130_fd_pr__nfet_01v8_lvt w=640 l=0.25 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7 $ W/L near 2600, still saturated at 2.4 mA and ss_cold
xdec VS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF, foot ripple below 50 mV

* Enable
xeni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter, no speed needed
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter, no speed needed

* Hold
* With EN low the sink's gate sits at VSS and the ring has no foot, so no device may pull a ring
* node toward VSS. The hold pulls P1 and N to VDD and ties N1 to the floating foot VS, which
* settles 0.25 to 0.4 V below VDD, so the ring waits in one definite state. The hold lets go
* only once EN is high and the sink has pulled VS below the NOR's threshold, so that the ring
* starts from that state.
xnorpe NORM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pfets of the NOR
xnorps HOLDB VS NORM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xnors: the NOR trips at VS of 0.75 V (ss_cold) to 1.15 V (ff_hot), above VS while running
xnore HOLDB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds while EN is low
xnors HOLDB VS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the hold on after EN rises until the sink has pulled VS down
xholdp P1 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the ring has no foot while held, so the smallest pfet holds
xholdv N1 HOLDB VS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a pfet, so that it still conducts with VS near VDD
xholdn N HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ breaks the N loop, so that N1 stays with VS
xholdd P VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ never on, matches the load of xholdn

* Three inverting stages
x1 P N P1 N1 VS VDD VSS lo_core_stage
x2 P1 N1 P2 N2 VS VDD VSS lo_core_stage
x3 P2 N2 P N VS VDD VSS lo_core_stage

* Banks, one unit per line and code
xu1_0 P1 N1 BAND0 VDD VSS lo_core_unit
xu1_1 P1 N1 BAND1 VDD VSS lo_core_unit
xu1_2 P1 N1 BAND2 VDD VSS lo_core_unit
xu1_3 P1 N1 BAND3 VDD VSS lo_core_unit
xu1_4 P1 N1 BAND4 VDD VSS lo_core_unit
xu1_5 P1 N1 BAND5 VDD VSS lo_core_unit
xu1_6 P1 N1 BAND6 VDD VSS lo_core_unit
xu1_7 P1 N1 BAND7 VDD VSS lo_core_unit
xu1_8 P1 N1 BAND8 VDD VSS lo_core_unit
xu1_9 P1 N1 BAND9 VDD VSS lo_core_unit
xu1_10 P1 N1 BAND10 VDD VSS lo_core_unit
xu1_11 P1 N1 BAND11 VDD VSS lo_core_unit
xu1_12 P1 N1 BAND12 VDD VSS lo_core_unit
xu1_13 P1 N1 BAND13 VDD VSS lo_core_unit
xu1_14 P1 N1 BAND14 VDD VSS lo_core_unit

xu2_0 P2 N2 BAND0 VDD VSS lo_core_unit
xu2_1 P2 N2 BAND1 VDD VSS lo_core_unit
xu2_2 P2 N2 BAND2 VDD VSS lo_core_unit
xu2_3 P2 N2 BAND3 VDD VSS lo_core_unit
xu2_4 P2 N2 BAND4 VDD VSS lo_core_unit
xu2_5 P2 N2 BAND5 VDD VSS lo_core_unit
xu2_6 P2 N2 BAND6 VDD VSS lo_core_unit
xu2_7 P2 N2 BAND7 VDD VSS lo_core_unit
xu2_8 P2 N2 BAND8 VDD VSS lo_core_unit
xu2_9 P2 N2 BAND9 VDD VSS lo_core_unit
xu2_10 P2 N2 BAND10 VDD VSS lo_core_unit
xu2_11 P2 N2 BAND11 VDD VSS lo_core_unit
xu2_12 P2 N2 BAND12 VDD VSS lo_core_unit
xu2_13 P2 N2 BAND13 VDD VSS lo_core_unit
xu2_14 P2 N2 BAND14 VDD VSS lo_core_unit

xu3_0 P N BAND0 VDD VSS lo_core_unit
xu3_1 P N BAND1 VDD VSS lo_core_unit
xu3_2 P N BAND2 VDD VSS lo_core_unit
xu3_3 P N BAND3 VDD VSS lo_core_unit
xu3_4 P N BAND4 VDD VSS lo_core_unit
xu3_5 P N BAND5 VDD VSS lo_core_unit
xu3_6 P N BAND6 VDD VSS lo_core_unit
xu3_7 P N BAND7 VDD VSS lo_core_unit
xu3_8 P N BAND8 VDD VSS lo_core_unit
xu3_9 P N BAND9 VDD VSS lo_core_unit
xu3_10 P N BAND10 VDD VSS lo_core_unit
xu3_11 P N BAND11 VDD VSS lo_core_unit
xu3_12 P N BAND12 VDD VSS lo_core_unit
xu3_13 P N BAND13 VDD VSS lo_core_unit
xu3_14 P N BAND14 VDD VSS lo_core_unit
.ends lo_core
