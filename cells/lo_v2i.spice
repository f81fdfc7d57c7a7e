* Voltage-to-current converter
.subckt lo_v2i VTUNE EN VR VBP VDD VSS

* invert enable
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three small gates
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives three small gates

* fixed leg reference
xmrs feed enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 60 uA
xrr feed g VSS sky130_fd_pr__res_high_po w=0.35 l=8.6 $ 8 kOhm, 35 to 120 uA into the stack so that g settles within 1 ns
xmd1 g g d VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion keeps the stack flat against supply
xmd2 d d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ also the bias diode of the transconductor
xmgo g enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds g low when disabled

* fixed leg
* Its gate sits on g through xcy, so it follows g at enable and gives the ring current within
* about 30% at once. The tracking loop then integrates its correction on xcy.
xmf x gate sf VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ low density, Vgs cancels xmd1
xrf sf VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10.5 $ 2.8 kOhm, the mirror's current with gate near g
xcy gate g sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF floating on g, the tracking loop integrator
xygo gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties xcy when disabled

* rail copy
* A twelfth of the ring source feeds xrt, and the loop holds its drain at VR. The copy then has the
* source's own Vgs and Vds, in triode or not, so the ring current is 12 VR/R.
xmk track VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ a twelfth of the ring source
xrt track VSS VSS sky130_fd_pr__res_high_po w=0.69 l=18 $ about 6 kOhm, sets the ring current to 12 VR/R
* Open the tracking loop across xrbt only in the loop-gain testbench. It carries no current.
xrbt track trackg VSS sky130_fd_pr__res_high_po w=1.41 l=2 $ loop break point, about 0.7 kOhm

* tracking transconductor
* The sources are tied through xrk, not to one tail, so that its gain is set by a resistor. The
* pfet mirror's diode has its drain about 0.7 V above its gate, lifted by the nfet diode xpl on
* a small current of its own, so that xkb stays saturated at 1.62 V. xsk2 takes the same small current back out of
* gate.
xka gate trackg ka VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, so that ka sits low and xka stays saturated down to a gate of 0.75 V
xkb pdr VR kb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xka
xrk ka kb VSS sky130_fd_pr__res_high_po w=0.69 l=8.5 $ about 4 kOhm, 0.35 mS
xia ka d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 nf=2 ad=1.885 as=3.77 pd=14.58 ps=29.16 $ copy of xmd2, about 0.1 mA for slew
xib kb d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 nf=2 ad=1.885 as=3.77 pd=14.58 ps=29.16 $ twin of xia
xpd pdr pdg VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.96 ps=63.7 $ wide, so that pdg stays above 0.4 V at 1.62 V and -40 C
xpu gate pdg VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.96 ps=63.7 $ twin of xpd
xpl pdr pdr pdg VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ diode level shift, about 0.6 V at 50 uA
xsk1 pdg d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.5 nf=1 ad=1.885 as=1.885 pd=14.58 ps=14.58 $ 50 uA through xpl, so that pdg slews fast
xsk2 gate d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.5 nf=1 ad=1.885 as=1.885 pd=14.58 ps=14.58 $ twin of xsk1

* tuning pair, steering a fixed share of the copy's current
* The pair adds to what the copy must carry at VR, so the fine span is a ratio of currents.
xmc tc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 8% of xmk sets the fine span
xmcd tc tc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror input
xmtl tail tc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, long for matching
xmt track VTUNE st VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tuning side, loads the copy
xmr VDD ref sr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side, dumps to VDD
xrdt st tail VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ about 9 kOhm, full steering within 0.35 V of ref
xrdr sr tail VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ twin of xrdt

* steering reference from the rail
xrv1 VR ref VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ ref at about 0.65 of VR, near 0.9 V
xrv2 ref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39 $ 25 uA from the rail
xcref ref VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, filters the ring ripple

* mirror input
xmp x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ a 24th of the ring source, low gm for the loop
xcx x VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole of the local loop

* level shift
* Open the loop across xrb only in the loop-gain testbench. It carries no current.
xrb x fg VSS sky130_fd_pr__res_high_po w=1.41 l=2 $ loop break point, about 0.7 kOhm
xmfo VDD fg VBP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vgs near 0.9 V keeps x above 1 V at the lowest VBP
xrs VBP sk VSS sky130_fd_pr__res_high_po w=0.69 l=11 $ 5 kOhm follower load, pulls VBP down fast at enable
xfs VBP d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.5 nf=1 ad=1.885 as=1.885 pd=14.58 ps=14.58 $ 50 uA more, so that Vgs of xmfo varies less with VBP
xms sk EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance below 5% of xrs

* start-up
* The wide pfet mirror of the transconductor takes over 10 ns to bias itself at ss and -40 C, so
* pdg is pulled low until the rail passes about 0.6 V.
xsup su VR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips near 0.6 V of rail
xsun su VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xsup
xsux pdg su sx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pdg while the rail is low
xsue sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while disabled

* disabled state
xmpx x EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks x at VDD
xmpb VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the ring source off

* wire estimates
cw1 x VSS 5f
cw2 VBP VSS 8f
cw3 g VSS 3f
cw19 d VSS 2f
cw4 enb VSS 2f
cw5 st VSS 2f
cw6 sf VSS 3f
cw7 fg VSS 1f
cw8 track VSS 3f
cw20 trackg VSS 1f
cw9 ka VSS 2f
cw10 kb VSS 2f
cw11 tail VSS 1f
cw12 tc VSS 1f
cw13 ref VSS 2f
cw14 VR VSS 3f
cw15 gate VSS 2f
cw16 pdg VSS 1f
cw17 su VSS 1f
cw18 pdr VSS 1f
.ends
