* Voltage-to-current converter
.subckt lo_v2i VTUNE EN VBN VS VDD VSS

* invert enable
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ drives a few small gates
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives a few small gates

* threshold-difference reference
* The ring current's noise at 1 MHz is mostly thermal noise of this block, which falls as the
* square root of its current. Every current is therefore twice what the bias needs, and the
* reference and the amplifier, the largest parts, four times.
* The voltage across xrref is the threshold difference of the two device types plus a
* proportional part from the 1:8 ratio, about 0.22 V at tt.
xm1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ L = 1 keeps node a small for a fast start
xm2 pb a rs rs sky130_fd_pr__nfet_01v8_lvt w=320 l=1 nf=8 ad=46.4 as=92.8 pd=322.4 ps=644.6 $ eight times xm1, own well on rs so that no body effect enters the difference
xrref rs VSS VSS sky130_fd_pr__res_high_po w=2 l=16 $ 2.5 kOhm, 80 uA at tt
xp1 a pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ unit of the pb line, 2 uA/um
xp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ twin of xp1

* start-up
* st is high while EN is low. With EN high it pulls pb down and a up until a turns xsense on.
xsup st VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=8 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ weak, xsense beats it at every corner and supply
xspre st EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ arms st while disabled
xsense st a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ lvt, ends the kick near 0.4 V of a
xkick pb st kn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ in proportion to the pb line, pb dips to about half its final level
xkicken kn EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ no kick while disabled
xka ka st a VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ lifts a, which otherwise dips below VSS as pb falls
xkaen VDD EN ka VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ no kick while disabled

* flat voltage
* vref is the Vgs of xmd plus the reference current times xrv. The first part falls with
* temperature and rises at ss, the second rises with temperature and at ff, and the sum
* divided by a resistor gives a current that follows the resistor corner and little else.
xpv vref pb VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ three units, 0.12 mA keeps vlo fast at start-up
xrv vref ad VSS sky130_fd_pr__res_high_po w=1 l=2 $ 650 Ohm, weight of the proportional part
xmd ad ad VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=6 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 1 um fingers in strong inversion, where Vgs is flattest in temperature
xra vref vlo VSS sky130_fd_pr__res_high_po w=1 l=53.3 $ divides vref by three for the pfet pair's headroom, 40 kOhm in all
xrbt vlo VSS VSS sky130_fd_pr__res_high_po w=1 l=26.7 $ lower part of the divider

* voltage to current
* The amplifier holds x at vlo, so that xrfix sets the flat current. Its halves are 1:2, so
* that it pulls pg down at twice its tail current at start-up.
xpt ts pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.6 $ 0.14 mA tail, four units for the pair's noise
xpia o1 xs ts VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=9.28 pd=34.32 ps=68.64 $ L = 1 keeps the offset's change with supply near 5 mV
xpib pg vlo ts VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=13.92 pd=68.64 ps=103 $ twice xpia, same finger
xnla o1 o1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ mirror input, L = 0.5 puts the mirror pole above the loop crossing, lvt for a third of the flicker noise
xnlb pg o1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=9.28 pd=34.32 ps=68.64 $ twice xnla, same finger
xrsg VDD sg VSS sky130_fd_pr__res_high_po w=2 l=2 $ 325 Ohm, halves the gain of xpg, so that the loop crosses at about 100 MHz
xpg pgd pg sg VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=13.05 pd=62.32 ps=93.48 $ 0.23 mA at tt, density of xpfix
xpgc x pg pgd VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=23.2 pd=123.5 ps=164.6 $ density of xfold, so that xpg and xpfix see the same drain voltage
xrfix x VSS VSS sky130_fd_pr__res_high_po w=4 l=13.3 $ 1.05 kOhm at 0.3 V, 2.9 mA of ring current at tt and 1.3 V
* The amplifier's offset grows with VDD by about 4% of vlo over the supply range. xrbl takes
* back a current in proportion to VDD, which cancels it at tt and leaves 0.4% or less elsewhere.
xpbl bl enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ cuts xrbl off while disabled
xrbl bl x VSS sky130_fd_pr__res_high_po w=1 l=143.6 $ 46 kOhm, 32 uA at tt
* Open the loop across xrbx only in the loop-gain testbench. It carries no current.
xrbx x xs VSS sky130_fd_pr__res_high_po w=5 l=0.8 $ loop break point, about 50 Ohm

* copies of the flat current
* Each pfet on pg has a source resistor in inverse proportion to its current, as xpg has.
xrsf VDD sf VSS sky130_fd_pr__res_high_po w=4 l=2 $ half of xrsg
xpfix d pg sf VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=23.2 pd=123.5 ps=164.6 $ twice xpg, the replica's current plus the fold and half the tail
xrsx VDD sx VSS sky130_fd_pr__res_high_po w=2 l=12 $ six times xrsg
xpx gx pg sx VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 46 uA for the level shift
xrsn VDD sn VSS sky130_fd_pr__res_high_po w=2 l=6 $ three times xrsg
xpn an pg sn VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ feeds the fold's line
xmn an an snm VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ low density, the fold's current sink has 0.35 V at most
xrnm snm VSS VSS sky130_fd_pr__res_high_po w=1 l=8 $ 2.5 kOhm, takes the line's own noise out of the replica's current
xmb fo an snb VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ fold current, also the pull-down of the sink gate
xrnb snb VSS VSS sky130_fd_pr__res_high_po w=1 l=8 $ twin of xrnm
* The tail has its own line without source resistors, because it has no headroom to spare.
xrsnt VDD snt VSS sky130_fd_pr__res_high_po w=2 l=14.3 $ in proportion to xrsg
xpnt at pg snt VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 nf=2 ad=2.436 as=2.436 pd=17.96 ps=17.96 $ sets the tuning step, about 12% of the ring current
xmnt at at VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ 1 uA/um keeps the tail's Vdsat low
xtail tl at VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ 40 uA at tt

* tuning pair
* The pair's bodies are on VSS. On the common source they added well capacitance that slowed
* the start, and took the VTUNE-side drain's leakage into the tail, which made the curve fall by
* 16 nA from 0.40 to 0.41 V.
xpt1 t1d enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ cuts the pair off VDD while disabled
xmt1 t1d VTUNE t1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=23.2 pd=123.5 ps=164.6 $ wide, low Vgs leaves the tail its headroom at 0.5 V
xrd1 t1 tl VSS sky130_fd_pr__res_high_po w=1 l=13 $ 4 kOhm, about 0.16 V at the full tail, steers 85% within 0.4 V
xmt2 d vref t2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=23.2 pd=123.5 ps=164.6 $ twin of xmt1, takes current from the replica
xrd2 t2 tl VSS sky130_fd_pr__res_high_po w=1 l=13 $ twin of xrd1

* replica of the sink
* xmx sits on VS. Its width against xmc's is set so that xmc puts the replica's drain r within
* 20 mV of VS at every corner without an amplifier.
xmx gx gx VS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ level shift from VS, its current leaves through the sink
xcgx gx VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, keeps the ring's ripple on VS off the cascode gate
* floor of the copy
* Hold gx at least a Vgs above a replica of xmx's Vgs, so that r cannot fall below about 30 mV.
* Without it the replica goes into triode when VS collapses, the loop drives VBN up, and the
* sink holds VS down: a second operating point, found at ss_cold near VTUNE = 1.2 V.
xrsq VDD sq VSS sky130_fd_pr__res_high_po w=2 l=24 $ in proportion to xrsg
xpq q2 pg sq VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 23 uA
xmq2 q2 q2 q1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ replica of xmcl's Vgs at four times its density
xmq1 q1 q1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ replica of xmx's Vgs at its density
xmcl VDD q2 gx VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ off by 0.17 V of Vgs at ss_cold's lowest VS, under 2% of xmx's current
xmc d gxc r VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=8 ad=5.22 as=7.83 pd=38.32 ps=57.48 $ cascode of the replica
* Open the copy's loop across xrbg only in the loop-gain testbench. It carries no current.
xrbg gx gxc VSS sky130_fd_pr__res_high_po w=5 l=0.8 $ loop break point
xmr r VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 16 fingers of the sink's unit, 1:8 of the core's 128, 22 uA a finger at tt

* fold into the sink gate
xfold fo pg d VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32 $ short, low Vth puts d a fixed step below VDD
* Open the main loop across xrb only in the loop-gain testbench. It carries no DC current.
xrb fo VBN VSS sky130_fd_pr__res_high_po w=5 l=0.8 $ loop break point, its noise sits inside the loop

* disabled state
xpbo pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pb line off
xpgo pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pg line off
xao a enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the reference off
xano an enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns the fold's line off
xato at enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns the tail's line off
* Hold tl low while disabled. Left floating it sits near 1.5 V and takes 10 ns to come down.
xtlo tl enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the pair is cut off VDD
* xnsw opens the mirror, because pg pulled to VDD would otherwise feed it through xpib and xpia.
xnsw ns EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ on-resistance far below the mirror's 1/gm
xvbno VBN enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink off

* wire estimates
cw1 VBN VSS 40f
cw2 d VSS 10f
cw3 pg VSS 16f
cw4 pb VSS 10f
cw5 a VSS 6f
cw6 vref VSS 8f
cw7 vlo VSS 4f
cw8 x VSS 6f
cw9 gx VSS 6f
cw10 fo VSS 4f
cw11 tl VSS 6f
cw12 an VSS 6f
cw13 o1 VSS 4f
cw14 ts VSS 4f
cw15 r VSS 6f
cw16 enb VSS 4f
cw17 at VSS 4f
.ends
