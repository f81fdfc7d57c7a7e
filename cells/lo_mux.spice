* Mode mux and output drivers

* Tristate inverter mux with two-stage driver
.subckt lo_mux_leg A B SEL SELB OUT VDD VSS
xpa1 ta A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the width, Vt sigma 8 mV against 11, as the I and Q legs must match
xpa2 m SEL ta VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series with xpa1
xna2 m SELB tb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with xna1
xna1 tb A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet for equal edges, Vt sigma 11 mV against 20
xpb1 tc B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xpa1
xpb2 m SELB tc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xpa2
xnb2 m SEL td VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xna2
xnb1 td B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xna1
xn1 k m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the width, fanout 3 into the driver
xp1 k m VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the width, fanout 3 into the driver
xn2 OUT k VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the width, Vt sigma 5 mV against 8, and a faster edge into 50 fF
xp2 OUT k VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the width, Vt sigma 4 mV against 6, and a faster edge into 50 fF
cwm m VSS 2f $ wire estimate
cwk k VSS 2f $ wire estimate
.ends lo_mux_leg

* Gate load copy of one mux input
.subckt lo_mux_dummy A VDD VSS
xp VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate as xpa1, drain at its own rail
xn VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate as xna1, drain at its own rail
.ends lo_mux_dummy

* Mux top
.subckt lo_mux I2 I2B Q2 Q2B I4 I4B Q4 Q4B MODE LO_IP LO_IN LO_QP LO_QN FDIV4 VDD VSS

* Select lines
xsn1 SELB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight gates
xsp1 SELB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight gates
xsn2 SEL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight gates
xsp2 SEL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight gates
cws SEL VSS 5f $ wire estimate
cwsb SELB VSS 5f $ wire estimate

* Four outputs, complementary inputs because each leg inverts
* MODE low selects input A, the divide-by-2 pair.
xip I2B I4B SEL SELB LO_IP VDD VSS lo_mux_leg
xin I2 I4 SEL SELB LO_IN VDD VSS lo_mux_leg
xqp Q2B Q4B SEL SELB LO_QP VDD VSS lo_mux_leg
xqn Q2 Q4 SEL SELB LO_QN VDD VSS lo_mux_leg

* Calibration output
xfn1 f1 I4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same gate load as a mux input
xfp1 f1 I4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same gate load as a mux input
xfn2 FDIV4 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flop clock pin
xfp2 FDIV4 f1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one flop clock pin
cwf f1 VSS 2f $ wire estimate

* Equal loads on the divide-by-4 phases
xd4ib I4B VDD VSS lo_mux_dummy
xd4q Q4 VDD VSS lo_mux_dummy
xd4qb Q4B VDD VSS lo_mux_dummy

* Wire estimates
cwi2 I2 VSS 4f
cwi2b I2B VSS 4f
cwq2 Q2 VSS 4f
cwq2b Q2B VSS 4f
cwi4 I4 VSS 4f
cwi4b I4B VSS 4f
cwq4 Q4 VSS 4f
cwq4b Q4B VSS 4f
.ends lo_mux
