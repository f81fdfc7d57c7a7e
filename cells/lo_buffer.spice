* Ring to CMOS clock buffer
.subckt lo_buffer P N EN CK CKB VDD VSS

* AC coupling from the ring
xcoup_p P gate_p sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 $ about 39 fF, twice the area with the input inverter so the gate still sees most of VR
xcoup_n N gate_n sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 $ twin of xcoup_p

* Self-biased input inverters
xn1_p first_p gate_p foot_p VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the first cut's width, Vt sigma 9.1 mV against 12.9, as its offset sets most of the CK duty spread
xp1_p first_p gate_p head_p VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ twice the width at the same ratio, trip point near VDD/2, Vt sigma 6.6 mV against 9.4
xn1_n first_n gate_n foot_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twin of xn1_p
xp1_n first_n gate_n head_n VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ twin of xp1_p

* Enable
* The self-biased inverters draw class-A current, so both are cut off at head and foot while EN
* is low, and their outputs are parked apart (first_p high, first_n low). CK then rests low and
* CKB high, and the divider holds. A rest with CK = CKB = VDD would let the divider run as a ring.
xeni enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives four gates
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, drives four gates
xft_p foot_p EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 3x the inverter nfet, little added delay
xft_n foot_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of xft_p
xhd_p head_p enb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 3x the inverter pfet, little added delay
xhd_n head_n enb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twin of xhd_p
xpk_p first_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks first_p high while off
xpk_n first_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ never on, matches the load of xpk_p
xnk_n first_n enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks first_n low while off
xnk_p first_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ never on, matches the load of xnk_n

* Feedback resistors
* The gate settles with about 31 kOhm times 50 fF. A larger value loads P and N less but slows start-up.
xfb_p first_p gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kOhm, settles within about 4 ns
xfb_n first_n gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kOhm, settles within about 4 ns

* Second inverters
xn2_p second_p first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fanout about 3 from the input inverter, twice the width with it
xp2_p second_p first_p VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ fanout about 3 from the input inverter, twice the width with it
xn2_n second_n first_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fanout about 3 from the input inverter, twice the width with it
xp2_n second_n first_n VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ fanout about 3 from the input inverter, twice the width with it

* Cross-coupled latch
* The latch ties the two halves together, so the crossing follows P minus N and not the edge shape of either input.
xn4_p second_p second_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x the first cut's area at the same W/L, Vt sigma 11 mV against 44
xp4_p second_p second_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x the first cut's area at the same W/L, Vt sigma 8 mV against 15
xn4_n second_n second_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x the first cut's area at the same W/L, Vt sigma 11 mV against 44
xp4_n second_n second_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x the first cut's area at the same W/L, Vt sigma 8 mV against 15

* Output drivers
xn3_p CKB second_p VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5x for the larger divider clock load, Vt sigma 6 mV against 8
xp3_p CKB second_p VDD VDD sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ ratio kept from the 50% duty trim at tt, Vt sigma 5 mV against 7
xn3_n CK second_n VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.5x for the larger divider clock load, Vt sigma 6 mV against 8
xp3_n CK second_n VDD VDD sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ ratio kept from the 50% duty trim at tt, Vt sigma 5 mV against 7

* Wire estimates
cwire_gate_p gate_p VSS 1f
cwire_gate_n gate_n VSS 1f
cwire_first_p first_p VSS 1f
cwire_first_n first_n VSS 1f
cwire_second_p second_p VSS 2f
cwire_second_n second_n VSS 2f
cwire_foot_p foot_p VSS 1f
cwire_foot_n foot_n VSS 1f
cwire_head_p head_p VSS 1f
cwire_head_n head_n VSS 1f
cwire_enb enb VSS 2f

.ends
