#!/usr/bin/env bash
# Logic bench in Icarus: the trim search on the model, and the power-on reset test on the RTL and on
# the gates from the flow's synthesis.
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
read -r -a model <<< "${MODEL_SOURCES:-$(echo model/*.sv)}"
for file in "${model[@]}"; do
  test -f "$file" || { echo "logic bench: no model source $file"; exit 1; }
done

# gate-level netlist from the flow's synthesis, with the kit's cell models
flow/synth.sh "$out/synth" > /dev/null
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$out/synth/trim_search.v")

# one simulation; its log must end with the named count
run() {
  local name=$1 bench=$2 count=$3
  shift 3
  iverilog -g2012 -o "$out/$name.vvp" "${model[@]}" "$@" "$bench" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log"; echo "logic bench: $name does not compile"; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { tail -20 "$out/$name.log"; echo "logic bench: $name stopped"; exit 1; }
  grep -E '^(pass|FAIL|unknown output|calibration)' "$out/$name.log" | sed "s/^/$name: /" || true
  grep -qE "^$count = [0-9]+$" "$out/$name.log" || { tail -20 "$out/$name.log"; echo "logic bench: $name gave no $count"; exit 1; }
}

run search rtl/tb/trim_search_tb.sv failures rtl/trim_search.sv
run reset rtl/tb/trim_reset_tb.sv unknown_outputs rtl/trim_search.sv
run reset_gates rtl/tb/trim_reset_tb.sv unknown_outputs "${gates[@]}"

python3 tools/logic_counts.py --search "$out/search.log" --reset "$out/reset.log" "$out/reset_gates.log"
