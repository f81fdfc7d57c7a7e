* Voltage-to-current converter
.subckt lo_v2i VTUNE EN VBP VDD VSS

* invert enable
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two small gates

* tuning leg
xmt x VTUNE st VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide so that 1/gm stays small against xrt at 0.5 V
xrt st ts VSS sky130_fd_pr__res_high_po w=0.69 l=27 $ 13 kOhm, sets a 45 uA step from 0.5 to 1.3 V, about 7% of the ring frequency
xmts ts EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance below 1% of xrt

* fixed leg reference
xmrs feed enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop at 30 uA
xrr feed g VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm, about 30 uA into the stack so that g settles fast
xmd1 g g d VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion keeps the stack flat against supply
xmd2 d d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the voltage across xrf
xmgo g enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds g low when disabled

* fixed leg
xmf x g sf VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 $ low density, Vgs cancels xmd1
xrf sf VSS VSS sky130_fd_pr__res_high_po w=2.85 l=18 $ 2.2 kOhm, sets 0.28 mA at tt

* mirror input
xmp x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=31 l=0.5 nf=8 ad=4.495 as=5.619 pd=33.32 ps=41.65 $ about an eighth of the ring source, 31 um holds 2.5 mA at tt
xcx x VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF, dominant pole of the local loop

* level shift
* Open the loop across xrb only in the loop-gain testbench. It carries no current.
xrb x fg VSS sky130_fd_pr__res_high_po w=1.41 l=2 $ loop break point, about 0.7 kOhm
xmfo VDD fg VBP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ low density keeps Vgs near threshold, x about 0.4 V below VDD at tt

* follower load
* Take most of the follower current from xmsg, whose gate is on g. A resistor alone draws current in
* proportion to VBP, four times as much at ff_hot as at ss_cold, and the larger Vgs there puts xmp in triode.
* xrs stays because xmsg waits for g at enable, which made the start-up at ss_cold 1.9 ns slower.
xrs VBP sk VSS sky130_fd_pr__res_high_po w=1.41 l=15 $ 4.2 kOhm, 0.11 mA at tt
xms sk EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance below 2% of xrs
xmsg VBP g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.35 mA at tt, off with g when disabled

* disabled state
xmpx x EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks x at VDD
xmpb VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the ring source off

* wire estimates
cw1 x VSS 5f
cw2 VBP VSS 8f
cw3 g VSS 3f
cw4 enb VSS 2f
cw5 st VSS 2f
cw6 sf VSS 3f
cw7 fg VSS 1f
.ends
