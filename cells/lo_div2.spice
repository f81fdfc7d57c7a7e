* Quadrature divide-by-2

.subckt lo_div2 CK CKB I IB Q QB VDD VSS

* master latch, open while CK is high
xnmi Q CK mi VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the width, Vt sigma 8 mV against 14, so the clock edge that opens I matches the one that opens Q
xpmi Q CKB mi VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the width, Vt sigma 9 mV against 12
xnmio I mi VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the width, Vt sigma 6 mV against 10, and drives the doubled mux inputs
xpmio I mi VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the nfet for equal edges, Vt sigma 5 mV against 7
xnmib QB CK mib VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnmi
xpmib QB CKB mib VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpmi
xnmibo IB mib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xnmio
xpmibo IB mib VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpmio

* master keeper
* The keeper is skewed towards mi low. A symmetric one lets the divider hold I = IB and Q = QB
* forever, because a weak cross-coupled pair cannot resolve equal inputs within one half cycle.
xnmk1 mi mib VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ skew, pulls mi down from mi = mib = VDD, scaled with the pass gate
xpmk1 mi mib VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak against the pass gate, scaled with it
xnmk2 mib mi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak against the pass gate, scaled with it
xpmk2 mib mi VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ skew, pulls mib up from mi = mib = 0, scaled with the pass gate

* slave latch, open while CKB is high
xnsq IB CKB sq VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnmi for quadrature
xpsq IB CK sq VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpmi for quadrature
xnsqo Q sq VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xnmio for quadrature
xpsqo Q sq VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpmio for quadrature
xnsqb I CKB sqb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnmi for quadrature
xpsqb I CK sqb VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpmi for quadrature
xnsqbo QB sqb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xnmio for quadrature
xpsqbo QB sqb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpmio for quadrature

* slave keeper
* Skewed the same way as the master keeper, with sq in the place of mi, so that the duty-cycle
* shift it causes is equal on I and Q and the I/Q spacing stays matched.
xnsk1 sq sqb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xnmk1
xpsk1 sq sqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpmk1
xnsk2 sqb sq VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xnmk2
xpsk2 sqb sq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpmk2

* wire estimates
cwi I VSS 2f
cwib IB VSS 2f
cwq Q VSS 2f
cwqb QB VSS 2f
cwck CK VSS 2f
cwckb CKB VSS 2f
cwmi mi VSS 1f
cwmib mib VSS 1f
cwsq sq VSS 1f
cwsqb sqb VSS 1f

.ends lo_div2
