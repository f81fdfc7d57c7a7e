#!/usr/bin/env bash
# Stock OpenROAD flow for the calibration logic
set -euo pipefail

fail() {
  echo "cal_flow: error: $*" >&2
  exit 1
}

# Check the inputs
root=$(pwd)
[ -f flow/config.mk ] && [ -f flow/lo_cal.sdc ] || fail "run from the project root"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR must name a scratch folder"
rtl=${LO_CAL_RTL:-$root/rtl/lo_cal.sv}
[ -f "$rtl" ] || fail "$rtl does not exist"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT must name the folder that holds sky130A"
for tool in yosys openroad make python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Liberty of each corner
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners=(slow fast)
declare -A liberty=(
  [slow]=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in "${corners[@]}"; do
  [ -f "${liberty[$corner]}" ] || fail "${liberty[$corner]} does not exist"
done

# Start from an empty work folder
work=$(realpath -m "$SIGNOFF_DIR")/cal_flow
rm -rf "$work"
mkdir -p "$work/timing"
cpu_ticks() { awk '{print $14 + $15 + $16 + $17}' "/proc/$$/stat"; }
cpu_start=$(cpu_ticks)

# Run the flow to a routed and extracted design
# The flow repairs both corners against one SDC, read here with the fast
# corner's FDIV4 period. Its log then shows setup misses at the slow corner that
# the timing below does not, and the resizer's work on them leaves the VCO
# domain more margin at the slow corner's own period.
echo "cal_flow: flow on $rtl in $work/orfs"
export LO_CAL_RTL LO_CAL_SDC LO_CAL_CORNER LO_CAL_SLOW_LIBERTY LO_CAL_FAST_LIBERTY
LO_CAL_RTL=$(realpath "$rtl")
LO_CAL_SDC=$root/flow/lo_cal.sdc
LO_CAL_CORNER=fast
LO_CAL_SLOW_LIBERTY=${liberty[slow]}
LO_CAL_FAST_LIBERTY=${liberty[fast]}
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work/orfs" NUM_CORES=1 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
results=$work/orfs/results/sky130hd/lo_cal/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done
echo "cal_flow: flow finished"

# Time each corner on its own
for corner in "${corners[@]}"; do
  echo "cal_flow: timing the $corner corner with $(basename "${liberty[$corner]}")"
  if ! LO_CAL_ODB=$results/6_final.odb LO_CAL_SPEF=$results/6_final.spef \
       LO_CAL_LIBERTY=${liberty[$corner]} LO_CAL_CORNER=$corner LO_CAL_REPORTS=$work/timing \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
       > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing failed at the $corner corner"
  fi
  sed '/^ *$/d; s/^/cal_flow:   /' "$work/timing/pulse_$corner.rpt"
done
echo "cal_flow: CPU time $(( ($(cpu_ticks) - cpu_start) / $(getconf CLK_TCK) )) s"

# Read the figures
python3 -m flow.figures --timing "$work/timing" --corners "${corners[@]}" --clocks clk fdiv4 fdiv8 \
  --drc "$work/orfs/reports/sky130hd/lo_cal/base/5_route_drc.rpt" \
  --route-log "$work/orfs/logs/sky130hd/lo_cal/base/5_2_route.log"
