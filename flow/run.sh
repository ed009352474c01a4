#!/bin/bash
# Pohvim decoder flow
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=ihp-sg13g2
results=$work/results/$platform/pvs_decoder/base
libs=$FLOW_HOME/platforms/$platform/lib

# Start from an empty run, because make does not see a changed config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/flow.log "$work"/sta_*.log

# Run the stock flow one stage at a time
# Detailed routing takes most of the time, and it gave the same slack on 8 threads as on one in a
# third of the time, so every core is used unless FLOW_CORES says otherwise.
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage ($((SECONDS - start)) s)" >&2
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
      NUM_CORES="${FLOW_CORES:-$(nproc)}" "$stage" >> "$work/flow.log" 2>&1; then
    echo "flow: $stage failed, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
  fi
done
echo "flow: done in $((SECONDS - start)) s" >&2

# Time the routed netlist at each corner alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner" >&2
  STA_LIBERTY=$liberty STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
    STA_SDC=$flow_dir/constraint.sdc \
    sta -no_init -no_splash -exit "$flow_dir/sta.tcl" > "$work/sta_$corner.log" 2>&1
  grep -E '^(opensta_setup|hold)_slack_ns = ' "$work/sta_$corner.log" | sed "s/^/flow: $corner /" >&2
done
