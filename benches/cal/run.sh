#!/usr/bin/env bash
# Calibration logic benches
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "error: SIGNOFF_DIR must name a scratch folder" >&2
  exit 1
fi
mkdir -p "$SIGNOFF_DIR"
out=$(cd "$SIGNOFF_DIR" && pwd)

# Get the band tables
# CAL_TABLES names a folder of ready tables, which the unit tests use in place of the model.
if [ -n "${CAL_TABLES:-}" ]; then
  tables=$(cd "$CAL_TABLES" && pwd)
  echo "== band tables from $tables"
else
  echo "== band tables from the model"
  (cd "$root" && python3 -m lomodel.tables --out "$out")
  tables=$out
fi
for corner in ss_cold tt ff_hot; do
  if [ ! -f "$tables/$corner.tab" ]; then
    echo "error: no band table $tables/$corner.tab" >&2
    exit 1
  fi
done

# Compile both benches
echo "== compiling lo_cal with its benches"
iverilog -g2012 -o "$out/tb_lo_cal.vvp" "$root/benches/cal/tb_lo_cal.sv" "$root/rtl/lo_cal.sv"
iverilog -g2012 -o "$out/tb_reset.vvp" "$root/benches/cal/tb_reset.sv" "$root/rtl/lo_cal.sv"

# Run both, holding back the figure lines
# The figures are printed once at the end, so a failed run still shows what it reached.
status=0
echo "== calibration bench"
vvp -N "$out/tb_lo_cal.vvp" +tables="$tables" | tee "$out/tb_lo_cal.log" | sed '/^cal_bench\./d' \
  || status=1
echo "== reset test"
vvp -N "$out/tb_reset.vvp" | tee "$out/tb_reset.log" | sed '/^cal_bench\./d' \
  || status=1

# Print the figures under the bench's own names
echo "== figures"
for figure in failures:tb_lo_cal unknown_outputs:tb_reset; do
  name=cal_bench.${figure%%:*}
  log=$out/${figure##*:}.log
  found=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
  if [ "$found" != 1 ]; then
    echo "error: $log holds $found lines of $name" >&2
    status=1
    continue
  fi
  grep -E "^$name = [0-9]+\$" "$log" | sed 's/^cal_bench\.//'
done

if [ "$status" != 0 ]; then
  echo "error: the calibration benches failed" >&2
fi
exit "$status"
