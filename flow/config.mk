# Calibration logic on sky130hd

export DESIGN_NAME = lo_cal
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(LO_CAL_RTL)
export SDC_FILE = $(LO_CAL_SDC)
export SYNTH_HDL_FRONTEND = slang

# Keep Yosys's own adder mapping. ABC turns the VCO/8 counter's incrementer
# into a ripple of half adders, 0.18 ns too slow at the slow corner's FDIV4.
export SYNTH_ARGS = -noabc

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Routing
# Global routing has already found and stored the pin access points, so the
# detailed router is told to reuse them. Its own pass repeats the work and took
# about 90 CPU-seconds, nearly a third of the run.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LO_CAL_SLOW_LIBERTY)
export FAST_LIB_FILES = $(LO_CAL_FAST_LIBERTY)
export HOLD_SLACK_MARGIN = 0.1
