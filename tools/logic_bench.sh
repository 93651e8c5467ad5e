#!/usr/bin/env bash
# Logic bench: the trim search on the model, then its power-on reset test, both in Icarus.
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
read -r -a model <<< "${MODEL_SOURCES:-$(echo model/*.sv)}"
for file in "${model[@]}"; do
  test -f "$file" || { echo "logic bench: no model source $file"; exit 1; }
done

# one simulation; its log must end with the named count
run() {
  local name=$1 bench=$2 count=$3
  iverilog -g2012 -o "$out/$name.vvp" "${model[@]}" rtl/trim_search.sv "$bench" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log"; echo "logic bench: $name does not compile"; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { tail -20 "$out/$name.log"; echo "logic bench: $name stopped"; exit 1; }
  grep -E '^(pass|FAIL|unknown output|calibration)' "$out/$name.log" | sed "s/^/$name: /" || true
  grep -qE "^$count = [0-9]+$" "$out/$name.log" || { tail -20 "$out/$name.log"; echo "logic bench: $name gave no $count"; exit 1; }
}

run search rtl/tb/trim_search_tb.sv failures
run reset rtl/tb/trim_reset_tb.sv unknown_outputs

search_failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/search.log")
reset_failures=$(sed -n 's/^reset_failures = \([0-9]*\)$/\1/p' "$out/reset.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$out/reset.log")
test -n "$reset_failures" || { echo "logic bench: reset gave no reset_failures"; exit 1; }

echo "failures = $((search_failures + reset_failures))"
echo "unknown_outputs = $unknown"
