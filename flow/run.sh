#!/usr/bin/env bash
# trim_search through the stock OpenROAD flow, then its routing violations and slack at each corner
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the stock flow stopped"; exit 1; }

results=$work/results/sky130hd/trim_search/base
for corner in slow fast; do
  RESULTS_DIR=$results CORNER=$corner openroad -no_init -no_splash -exit flow/timing.tcl \
    > "$work/timing_$corner.log" 2>&1 || { tail -20 "$work/timing_$corner.log"; echo "flow: timing at $corner stopped"; exit 1; }
done

python3 tools/flow_report.py --route "$work/logs/sky130hd/trim_search/base/5_2_route.log" \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"
