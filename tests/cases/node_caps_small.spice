* lo_core, extracted by Magic
.subckt lo_core P N VDD VSS
X0 P p2 VS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=3.83 as=1.09 ps=7.62 w=3.5 l=0.15
C0 P VSS 3.0f
C1 P N 1.0f
C2 N VSS 2.5f
C3 p1 VSS 4.0f
C4 n1 VSS 4.5f
C5 p1 n1 0.5f
C6 p2 VSS 5.0f
C7 n2 VSS 5.5f
C8 p2 VDD 0.25f
C9 p1 xu1_0_pa 0.5f
C10 xu1_0_pa VSS 0.7f
C11 xu1_0_pb VSS
+ 0.9f
C12 xu1_0_pa xu1_0_pb 0.2f
C13 xu3_2_pa BAND2 3e-16
C14 xu3_2_pa VSS 0.4fF
C15 N p2 0.75f
C16 n2 xu2_1_pb 0.5f
.ends
