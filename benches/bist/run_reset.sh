#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist_reset}
mkdir -p "$work"

# The tile's 16-row logic, then the column's 64-row logic
total_errors=0
total_unknown=0
for rows in 16 64; do
  log="$work/reset_rows$rows.log"
  iverilog -g2012 -Wall -P reset_tb.ROWS=$rows -o "$work/reset_rows$rows.vvp" \
    "$root/rtl/march_c_bist.sv" "$root/rtl/test_mux.sv" "$root/rtl/pixel_tile_bist.sv" \
    "$root/benches/bist/reset_tb.sv" || { echo "error: the reset test does not compile for $rows rows" >&2; exit 1; }

  vvp -n "$work/reset_rows$rows.vvp" > "$log" 2>&1
  status=$?
  # Each run's own lines carry its row count, so that only the sums below read as the figures
  sed "s/^\([a-z_]*\) = /rows${rows}_\1 = /" "$log"
  if [ $status -ne 0 ]; then
    echo "error: the reset test stopped with status $status for $rows rows" >&2
    exit 1
  fi

  errors=$(sed -n 's/^reset_value_errors = \([0-9]*\)$/\1/p' "$log")
  unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
  if [ -z "$unknown" ] || [ -z "$errors" ]; then
    echo "error: the reset test printed no result for $rows rows" >&2
    exit 1
  fi
  total_errors=$((total_errors + errors))
  total_unknown=$((total_unknown + unknown))
done

# Figures of both runs, as one
echo "reset_value_errors = $total_errors"
echo "unknown_outputs = $total_unknown"
if [ "$total_errors" -ne 0 ]; then
  echo "error: outputs off their reset values" >&2
  exit 1
fi
