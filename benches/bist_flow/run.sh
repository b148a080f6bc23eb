#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-${WORK_HOME:-$root/build/bist_flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
jobs=${NUM_CORES:-2}

# The tile's logic by default; "column" builds the 64-row controller with a[5:0] and four hold pins
case "${1:-tile}" in
  tile)   variant=base; parameters="" ;;
  column) variant=column; parameters="ROWS 64 ADDRESS_BITS 6 BANKS 4" ;;
  *)      echo "error: unknown variant '$1', expected tile or column" >&2; exit 1 ;;
esac

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

# STOCK FLOW
/usr/bin/time -f "%e %U %S" -o "$work/flow_time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/benches/bist_flow/config.mk" \
    BIST_ROOT="$root" WORK_HOME="$work" NUM_CORES="$jobs" \
    FLOW_VARIANT="$variant" VERILOG_TOP_PARAMS="$parameters" finish > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -30 "$work/flow.log" >&2
  echo "error: the flow stopped with status $status, log in $work/flow.log" >&2
  exit 1
fi

# FIGURES
read -r wall user system < "$work/flow_time.txt"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(echo "$user + $system" | bc)"
reports="$work/reports/ihp-sg13g2/pixel_tile_bist/$variant"
logs="$work/logs/ihp-sg13g2/pixel_tile_bist/$variant"
python3 "$root/benches/bist_flow/flow_figures.py" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --slack "$reports/bist_corner_slack.rpt"
