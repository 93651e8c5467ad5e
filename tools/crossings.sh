#!/usr/bin/env bash
# Each block's shortest bench at the corners of sweeps/crossings.toml, once, outside CI.
# Arguments, where given, name the benches to run and add to the summary.
set -u
cd "$(dirname "$0")/.."
benches="${*:-bias clockgen strongarm summer gatedrive divider bridge ota1 ota2 ota1_cm ota2_cm int1 trim_dac}"
corners="ff_hot_low tt_vdd_low_vddh_high ss_passives_low ff_passives_high"
summary=build/crossings/summary.txt
mkdir -p build/crossings
[ $# -gt 0 ] || : > "$summary"
status=0
for bench in $benches; do
  for corner in $corners; do
    out=build/crossings/$bench-$corner
    if ! signoff sim sweeps/crossings.toml "$bench" --corner "$corner" --samples 0 --out "$out" > "$out.log" 2>&1; then
      status=1
    fi
    grep -E "^(row |$bench )" "$out.log" | sed "s|^|$corner: |" >> "$summary"
    grep -qE "^row " "$out.log" || { echo "$corner: $bench printed no row" >> "$summary"; status=1; }
  done
done
cat "$summary"
exit "$status"
