* Ring to CMOS clock buffer
.subckt lo_buffer P N EN CK CKB VDD VSS

* AC coupling from the ring
xcoup_p P gate_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, about 4x the inverter gate so the gate sees most of VR
xcoup_n N gate_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, about 4x the inverter gate so the gate sees most of VR

* Self-biased input inverters
xn1_p first_p gate_p foot_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt keeps gain at ss and -40 C near the trip point
xp1_p first_p gate_p head_p VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ trip point near VDD/2
xn1_n first_n gate_n foot_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt keeps gain at ss and -40 C near the trip point
xp1_n first_n gate_n head_n VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ trip point near VDD/2

* Enable
* The self-biased inverters draw class-A current, so both are cut off at head and foot while EN
* is low, and their outputs are parked apart (first_p high, first_n low). CK then rests low and
* CKB high, and the divider holds. A rest with CK = CKB = VDD would let the divider run as a ring.
xeni enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, drives four gates
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, drives four gates
xft_p foot_p EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 3x the inverter nfet, little added delay
xft_n foot_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of xft_p
xhd_p head_p enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 3x the inverter pfet, little added delay
xhd_n head_n enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of xhd_p
xpk_p first_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks first_p high while off
xpk_n first_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ never on, matches the load of xpk_p
xnk_n first_n enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks first_n low while off
xnk_p first_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ never on, matches the load of xnk_n

* Feedback resistors
* The gate settles with about 31 kOhm times 25 fF. A larger value loads P and N less but slows start-up.
xfb_p first_p gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kOhm, settles within 2 ns
xfb_n first_n gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kOhm, settles within 2 ns

* Second inverters
xn2_p second_p first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout about 3 from the input inverter
xp2_p second_p first_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout about 3 from the input inverter
xn2_n second_n first_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout about 3 from the input inverter
xp2_n second_n first_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout about 3 from the input inverter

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
