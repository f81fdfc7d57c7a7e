* Band line drivers

* Drive the thermometer lines through standard cells. The code changes from code to next at
* tstep; a negative next keeps code for the whole run.
.subckt band_lines VDD B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 code=0 next=-1 tstep=1u
vb0 in0 0 pwl(0 {(code > 0 ? vdd : 0)} {tstep} {(code > 0 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 0 ? vdd : 0) : (next > 0 ? vdd : 0))})
xb0 in0 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
vb1 in1 0 pwl(0 {(code > 1 ? vdd : 0)} {tstep} {(code > 1 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 1 ? vdd : 0) : (next > 1 ? vdd : 0))})
xb1 in1 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
vb2 in2 0 pwl(0 {(code > 2 ? vdd : 0)} {tstep} {(code > 2 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 2 ? vdd : 0) : (next > 2 ? vdd : 0))})
xb2 in2 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
vb3 in3 0 pwl(0 {(code > 3 ? vdd : 0)} {tstep} {(code > 3 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 3 ? vdd : 0) : (next > 3 ? vdd : 0))})
xb3 in3 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
vb4 in4 0 pwl(0 {(code > 4 ? vdd : 0)} {tstep} {(code > 4 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 4 ? vdd : 0) : (next > 4 ? vdd : 0))})
xb4 in4 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
vb5 in5 0 pwl(0 {(code > 5 ? vdd : 0)} {tstep} {(code > 5 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 5 ? vdd : 0) : (next > 5 ? vdd : 0))})
xb5 in5 0 0 VDD VDD B5 sky130_fd_sc_hd__buf_2
vb6 in6 0 pwl(0 {(code > 6 ? vdd : 0)} {tstep} {(code > 6 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 6 ? vdd : 0) : (next > 6 ? vdd : 0))})
xb6 in6 0 0 VDD VDD B6 sky130_fd_sc_hd__buf_2
vb7 in7 0 pwl(0 {(code > 7 ? vdd : 0)} {tstep} {(code > 7 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 7 ? vdd : 0) : (next > 7 ? vdd : 0))})
xb7 in7 0 0 VDD VDD B7 sky130_fd_sc_hd__buf_2
vb8 in8 0 pwl(0 {(code > 8 ? vdd : 0)} {tstep} {(code > 8 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 8 ? vdd : 0) : (next > 8 ? vdd : 0))})
xb8 in8 0 0 VDD VDD B8 sky130_fd_sc_hd__buf_2
vb9 in9 0 pwl(0 {(code > 9 ? vdd : 0)} {tstep} {(code > 9 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 9 ? vdd : 0) : (next > 9 ? vdd : 0))})
xb9 in9 0 0 VDD VDD B9 sky130_fd_sc_hd__buf_2
vb10 in10 0 pwl(0 {(code > 10 ? vdd : 0)} {tstep} {(code > 10 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 10 ? vdd : 0) : (next > 10 ? vdd : 0))})
xb10 in10 0 0 VDD VDD B10 sky130_fd_sc_hd__buf_2
vb11 in11 0 pwl(0 {(code > 11 ? vdd : 0)} {tstep} {(code > 11 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 11 ? vdd : 0) : (next > 11 ? vdd : 0))})
xb11 in11 0 0 VDD VDD B11 sky130_fd_sc_hd__buf_2
vb12 in12 0 pwl(0 {(code > 12 ? vdd : 0)} {tstep} {(code > 12 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 12 ? vdd : 0) : (next > 12 ? vdd : 0))})
xb12 in12 0 0 VDD VDD B12 sky130_fd_sc_hd__buf_2
vb13 in13 0 pwl(0 {(code > 13 ? vdd : 0)} {tstep} {(code > 13 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 13 ? vdd : 0) : (next > 13 ? vdd : 0))})
xb13 in13 0 0 VDD VDD B13 sky130_fd_sc_hd__buf_2
vb14 in14 0 pwl(0 {(code > 14 ? vdd : 0)} {tstep} {(code > 14 ? vdd : 0)} {tstep + 100p} {(next < 0 ? (code > 14 ? vdd : 0) : (next > 14 ? vdd : 0))})
xb14 in14 0 0 VDD VDD B14 sky130_fd_sc_hd__buf_2
.ends band_lines

* Thermometer staircase: code 0 until t0 + tcode, then one code more every tcode
.subckt band_staircase VDD B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 t0=0 tcode=1n
vs0 st0 0 pwl(0 0 {t0 + 1 * tcode} 0 {t0 + 1 * tcode + 100p} {vdd})
xs0 st0 0 0 VDD VDD B0 sky130_fd_sc_hd__buf_2
vs1 st1 0 pwl(0 0 {t0 + 2 * tcode} 0 {t0 + 2 * tcode + 100p} {vdd})
xs1 st1 0 0 VDD VDD B1 sky130_fd_sc_hd__buf_2
vs2 st2 0 pwl(0 0 {t0 + 3 * tcode} 0 {t0 + 3 * tcode + 100p} {vdd})
xs2 st2 0 0 VDD VDD B2 sky130_fd_sc_hd__buf_2
vs3 st3 0 pwl(0 0 {t0 + 4 * tcode} 0 {t0 + 4 * tcode + 100p} {vdd})
xs3 st3 0 0 VDD VDD B3 sky130_fd_sc_hd__buf_2
vs4 st4 0 pwl(0 0 {t0 + 5 * tcode} 0 {t0 + 5 * tcode + 100p} {vdd})
xs4 st4 0 0 VDD VDD B4 sky130_fd_sc_hd__buf_2
vs5 st5 0 pwl(0 0 {t0 + 6 * tcode} 0 {t0 + 6 * tcode + 100p} {vdd})
xs5 st5 0 0 VDD VDD B5 sky130_fd_sc_hd__buf_2
vs6 st6 0 pwl(0 0 {t0 + 7 * tcode} 0 {t0 + 7 * tcode + 100p} {vdd})
xs6 st6 0 0 VDD VDD B6 sky130_fd_sc_hd__buf_2
vs7 st7 0 pwl(0 0 {t0 + 8 * tcode} 0 {t0 + 8 * tcode + 100p} {vdd})
xs7 st7 0 0 VDD VDD B7 sky130_fd_sc_hd__buf_2
vs8 st8 0 pwl(0 0 {t0 + 9 * tcode} 0 {t0 + 9 * tcode + 100p} {vdd})
xs8 st8 0 0 VDD VDD B8 sky130_fd_sc_hd__buf_2
vs9 st9 0 pwl(0 0 {t0 + 10 * tcode} 0 {t0 + 10 * tcode + 100p} {vdd})
xs9 st9 0 0 VDD VDD B9 sky130_fd_sc_hd__buf_2
vs10 st10 0 pwl(0 0 {t0 + 11 * tcode} 0 {t0 + 11 * tcode + 100p} {vdd})
xs10 st10 0 0 VDD VDD B10 sky130_fd_sc_hd__buf_2
vs11 st11 0 pwl(0 0 {t0 + 12 * tcode} 0 {t0 + 12 * tcode + 100p} {vdd})
xs11 st11 0 0 VDD VDD B11 sky130_fd_sc_hd__buf_2
vs12 st12 0 pwl(0 0 {t0 + 13 * tcode} 0 {t0 + 13 * tcode + 100p} {vdd})
xs12 st12 0 0 VDD VDD B12 sky130_fd_sc_hd__buf_2
vs13 st13 0 pwl(0 0 {t0 + 14 * tcode} 0 {t0 + 14 * tcode + 100p} {vdd})
xs13 st13 0 0 VDD VDD B13 sky130_fd_sc_hd__buf_2
vs14 st14 0 pwl(0 0 {t0 + 15 * tcode} 0 {t0 + 15 * tcode + 100p} {vdd})
xs14 st14 0 0 VDD VDD B14 sky130_fd_sc_hd__buf_2
.ends band_staircase
