* Quadrature divide-by-2

.subckt lo_div2 CK CKB I IB Q QB VDD VSS

* master latch, open while CK is high
xnmi Q CK mi VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate overrides the keeper at ss_cold
xpmi Q CKB mi VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate, small to keep the clock load low
xnmio I mi VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 10 fF and a gate past 2.9 GHz at ss_cold
xpmio I mi VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the nfet for equal edges
xnmib QB CK mib VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xnmi
xpmib QB CKB mib VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xpmi
xnmibo IB mib VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xnmio
xpmibo IB mib VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xpmio

* master keeper
* The keeper is skewed towards mi low. A symmetric one lets the divider hold I = IB and Q = QB
* forever, because a weak cross-coupled pair cannot resolve equal inputs within one half cycle.
xnmk1 mi mib VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skew, pulls mi down from mi = mib = VDD
xpmk1 mi mib VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the pass gate
xnmk2 mib mi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against the pass gate
xpmk2 mib mi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skew, pulls mib up from mi = mib = 0

* slave latch, open while CKB is high
xnsq IB CKB sq VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xnmi for quadrature
xpsq IB CK sq VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xpmi for quadrature
xnsqo Q sq VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xnmio for quadrature
xpsqo Q sq VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xpmio for quadrature
xnsqb I CKB sqb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xnmi for quadrature
xpsqb I CK sqb VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xpmi for quadrature
xnsqbo QB sqb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xnmio for quadrature
xpsqbo QB sqb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xpmio for quadrature

* slave keeper
* Skewed the same way as the master keeper, with sq in the place of mi, so that the duty-cycle
* shift it causes is equal on I and Q and the I/Q spacing stays matched.
xnsk1 sq sqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xnmk1
xpsk1 sq sqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpmk1
xnsk2 sqb sq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xnmk2
xpsk2 sqb sq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpmk2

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
