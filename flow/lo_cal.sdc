# Calibration logic constraints

# Select the corner
if {[info exists cal_corner]} {
  set corner $cal_corner
} elseif {[info exists ::env(LO_CAL_CORNER)]} {
  set corner $::env(LO_CAL_CORNER)
} else {
  error "lo_cal.sdc: set cal_corner or LO_CAL_CORNER to slow or fast"
}

# FDIV4 is timed at the corner's highest VCO/4 plus at least 10%. The highest
# VCO, at code 0 and 1.3 V, was typed in from the band bench's figures
# (extracted core, CI run of this revision on 2026-12-20). It is 1.539 GHz at
# ss_hot, above the 1.471 GHz of ss_cold, and 2.769 GHz at ff_hot, above the
# 2.761 GHz of ff_cold. The ring runs about 1.8 times as fast at the fast
# corner, so each corner is timed at its own highest rate.
switch -- $corner {
  slow    { set fdiv4_ghz 0.424 }
  fast    { set fdiv4_ghz 0.762 }
  default { error "lo_cal.sdc: unknown corner $corner" }
}

# Clocks
create_clock -name clk -period 31.25 [get_ports clk]
create_clock -name fdiv4 -period [expr {1.0 / $fdiv4_ghz}] [get_ports fdiv4]

# The toggle flop on FDIV4 is the only register in that domain, and its output
# clocks the Gray counter, so a divide-by-2 clock is created on its Q pin.
set toggle_q [get_pins -of_objects [all_registers -clock fdiv4] -filter "direction == output"]
if {[llength $toggle_q] != 1} {
  error "lo_cal.sdc: expected one register on fdiv4, found [llength $toggle_q] output pins"
}
create_generated_clock -name fdiv8 -source [get_ports fdiv4] -divide_by 2 $toggle_q

# The Gray count reaches clk only through two-flop synchronisers, so the
# domains are asynchronous.
set_clock_groups -asynchronous -group {clk} -group {fdiv4 fdiv8}

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports
set clk_inputs [get_ports {rst_n start target[*] reach[*]}]
set_input_delay -clock clk -max 6.0 $clk_inputs
set_input_delay -clock clk -min 0.0 $clk_inputs
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
