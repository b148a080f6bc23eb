#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist}
mkdir -p "$work"

sources=("$root/rtl/march_c_bist.sv" "$root/rtl/test_mux.sv" "$root/rtl/pixel_tile_bist.sv"
         "$root/model/pixel_tile.sv" "$root/benches/bist/faulty_tile.sv" "$root/benches/bist/bist_tb.sv")
for file in "${sources[@]}"; do
  [ -f "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done

# The tile's 16 rows, the 4-row controller of the transistor run, then the 64-row column
total=0
for rows in 16 4 64; do
  log="$work/bist_rows$rows.log"
  iverilog -g2012 -P bist_tb.ROWS=$rows -o "$work/bist_rows$rows.vvp" "${sources[@]}" \
    || { echo "error: the bench does not compile for $rows rows" >&2; exit 1; }
  vvp -n "$work/bist_rows$rows.vvp" > "$log" 2>&1
  status=$?
  grep -v "^pixel_tile: row" "$log"
  if [ $status -ne 0 ]; then
    echo "error: the bench stopped with status $status for $rows rows" >&2
    exit 1
  fi
  failed=$(sed -n 's/^failed_checks = \([0-9]*\)$/\1/p' "$log")
  if [ -z "$failed" ]; then
    echo "error: the bench printed no result for $rows rows" >&2
    exit 1
  fi
  total=$((total + failed))
done

echo "failures = $total"
