# Routed timing at one corner

foreach name {LO_CAL_ODB LO_CAL_SPEF LO_CAL_LIBERTY LO_CAL_SDC LO_CAL_CORNER LO_CAL_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(LO_CAL_CORNER)
set reports $::env(LO_CAL_REPORTS)

# Load the routed design
read_db $::env(LO_CAL_ODB)
read_liberty $::env(LO_CAL_LIBERTY)
set cal_corner $corner
read_sdc $::env(LO_CAL_SDC)
read_spef $::env(LO_CAL_SPEF)
set_propagated_clock [all_clocks]

# Check the constraints
check_setup -verbose > $reports/check_$corner.rpt

# Report setup, hold and pulse width
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 > $reports/hold_$corner.rpt
report_check_types -min_pulse_width -digits 4 > $reports/pulse_$corner.rpt

puts "timing.tcl: $corner corner reported"
exit 0
