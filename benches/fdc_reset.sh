#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/fdc
log=$work/fdc_reset.log
mkdir -p "$work" || exit 1

fail() {
  echo "fdc_reset: $1, see $log" >&2
  exit 1
}

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -s fdc_reset_tb -o "$work/fdc_reset.vvp" \
  "$root/benches/fdc_reset_tb.sv" "$root/rtl/isetta_fdc.sv" > "$log" 2>&1 \
  || fail "compile failed"

# RUN
vvp -n "$work/fdc_reset.vvp" >> "$log" 2>&1 || fail "simulation failed"

# RESULT
count=$(grep -cE '^unknown_outputs = [0-9]+$' "$log")
[ "$count" = 1 ] || fail "no single count line in the simulation output"
grep -E '^unknown_outputs = [0-9]+$' "$log"
