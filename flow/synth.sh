#!/usr/bin/env bash
# trim_search through the stock flow's synthesis alone: gate-level netlist into $1/trim_search.v
set -euo pipefail
cd "$(dirname "$0")/.."

test -n "${1:-}" || { echo "usage: flow/synth.sh OUTPUT_DIR"; exit 2; }
test -n "${FLOW_HOME:-}" || { echo "synth: FLOW_HOME is not set"; exit 1; }
export PROJECT_ROOT=$PWD
out=$(realpath -m "$1")
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
mkdir -p "$out"

TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 synth \
  > "$out/synth.log" 2>&1 || { tail -30 "$out/synth.log"; echo "synth: the flow's synthesis stopped"; exit 1; }
cp "$out/results/sky130hd/trim_search/base/1_2_yosys.v" "$out/trim_search.v"
