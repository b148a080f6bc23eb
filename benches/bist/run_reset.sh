#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist_reset}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/reset_tb.vvp" \
  "$root/rtl/march_c_bist.sv" "$root/rtl/test_mux.sv" "$root/rtl/pixel_tile_bist.sv" \
  "$root/benches/bist/reset_tb.sv" || { echo "error: the reset test does not compile" >&2; exit 1; }

vvp -n "$work/reset_tb.vvp" > "$work/reset.log" 2>&1
status=$?
cat "$work/reset.log"
if [ $status -ne 0 ]; then
  echo "error: the reset test stopped with status $status" >&2
  exit 1
fi

errors=$(sed -n 's/^reset_value_errors = \([0-9]*\)$/\1/p' "$work/reset.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$unknown" ] || [ -z "$errors" ]; then
  echo "error: the reset test printed no result" >&2
  exit 1
fi
if [ "$errors" -ne 0 ]; then
  echo "error: outputs off their reset values" >&2
  exit 1
fi
