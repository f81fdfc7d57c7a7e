* Ring VCO core with thermometer banks

* Switched capacitor unit
.subckt lo_core_unit P N B VDD VSS
xcp P PA sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ one code near 5% of the code-0 frequency
xcn N PB sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ twin of the P-side unit
xsw PA B PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron well below 1/(w Cu) at 3 GHz
xpda PA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the plates at VSS when on
xpdb PB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the plates at VSS when on
xpua PA B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, keeps the off switch reverse biased
xpub PB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, keeps the off switch reverse biased
.ends lo_core_unit

* One delay stage with latch
.subckt lo_core_stage IP IN OP ON VR VSS
xnp OP IP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=7.16 ps=7.16 $ with lvt, carries 2.4 mA at a VR near 1.45 V
xpp OP IP VR VR sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=14.32 ps=14.32 $ twice the nfet for equal edges
xnn ON IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=7.16 ps=7.16 $ twin of xnp
xpn ON IN VR VR sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=14.32 ps=14.32 $ twin of xpp
xnlp OP ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the drive: holds P and N apart, slows the ring least
xplp OP ON VR VR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the drive, as xnlp
xnln ON OP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xnlp
xpln ON OP VR VR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xplp
.ends lo_core_stage

* Input load copy of the buffer front end
.subckt lo_core_dummy A EN ENB VDD VSS
xcoup A gate sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 $ same as the buffer coupling cap
xn1 first gate foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the buffer input inverter
xp1 first gate head VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ same as the buffer input inverter
xfb first gate VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ same self-bias as the buffer
xen foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same enable footer as the buffer
xenh head ENB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same enable header as the buffer
xn2 VSS first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ gate load of the second inverter
xp2 VDD first VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ gate load of the second inverter
.ends lo_core_dummy

* Core: current source, ring, banks
.subckt lo_core VBP EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14 P N VR VDDR VDD VSS

* Ring supply
* The source has its own supply pin, tied to VDD at the macro's top, so that a bench reads the
* ring current at that pin.
xsrc VR VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=36.25 pd=150 ps=150 $ 2.4 mA at tt, enough to reach 2.1 GHz with the drawn wiring
xdec VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF, rail ripple below 50 mV

* Enable hold
xeni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter, no speed needed
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter, no speed needed
xvroff VR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the rail while off

* Hold stage 1 until the rail is up
* The hold is released by the rail itself, not by EN, so that the ring is already in one
* definite state when it is let go, even after a long time off with every node at 0.
xdetn HOLD VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trips near 0.6 V of rail
xdetp HOLD VR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a few uA with the pfet half on
xhold P1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the stage-1 pfet below 0.6 V of rail

* Three inverting stages
x1 P N P1 N1 VR VSS lo_core_stage
x2 P1 N1 P2 N2 VR VSS lo_core_stage
x3 P2 N2 P N VR VSS lo_core_stage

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

* Buffer input copies on stages 1 and 2
xd1p P1 EN ENB VDD VSS lo_core_dummy
xd1n N1 EN ENB VDD VSS lo_core_dummy
xd2p P2 EN ENB VDD VSS lo_core_dummy
xd2n N2 EN ENB VDD VSS lo_core_dummy

.ends lo_core
