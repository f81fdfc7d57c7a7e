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
