# Calibration logic constraints

# Select the corner
if {[info exists cal_corner]} {
  set corner $cal_corner
} elseif {[info exists ::env(LO_CAL_CORNER)]} {
  set corner $::env(LO_CAL_CORNER)
} else {
  error "lo_cal.sdc: set cal_corner or LO_CAL_CORNER to slow or fast"
}

# Highest VCO in GHz at code 0 and 1.3 V, from the band bench's f0_hi_ghz
# The values were typed in from runs of the band bench on the extracted core
# before its ring lines were put in their mirrored order (signoff sim
# signoff/ringlo.toml band, one corner a run): ss_hot at 1.975 GHz, above the
# 1.936 GHz of ss_cold, and ff_hot at 2.941 GHz, above the 2.939 GHz of ff_cold.
# The sign-off run of the present drawing gives 1.979 GHz at ss_hot and
# 2.949 GHz at ff_hot, 0.3% higher, which the 10% margin covers.
set vco_top_ghz(slow) 1.975
set vco_top_ghz(fast) 2.941

# FDIV4 is timed at the corner's highest VCO/4 plus 10%. The ring runs about 1.5
# times as fast at the fast corner, so each corner is timed at its own rate.
if {![info exists vco_top_ghz($corner)]} {
  error "lo_cal.sdc: unknown corner $corner"
}
set fdiv4_ghz [expr {1.1 * $vco_top_ghz($corner) / 4.0}]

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

# Domain crossings
# The Gray count reaches clk only through two-flop synchronisers, so its bits
# need no setup or hold against clk. They must still arrive within one VCO/8
# period of each other, or a sample can be more than one count off, so the
# crossing is bounded by a max-delay of one VCO/8 period at the fast corner,
# with clock latency ignored, at both corners. Nothing else crosses.
set vco8_fast_ns [expr {8.0 / (1.1 * $vco_top_ghz(fast))}]
set_max_delay $vco8_fast_ns -ignore_clock_latency -from [get_clocks fdiv8] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fdiv8] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks {fdiv4 fdiv8}]
set_false_path -from [get_clocks fdiv4] -to [get_clocks clk]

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
