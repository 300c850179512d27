#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/fdc}
log=$work/fdc_reset.log
mkdir -p "$work" || exit 1

fail() {
  echo "fdc_reset: $1, see $log" >&2
  exit 1
}

figure() {
  local lines
  lines=$(grep -E "^$1 = [0-9]+$" "$log") || fail "no $1 line in the simulation output"
  [ "$(echo "$lines" | wc -l)" = 1 ] || fail "more than one $1 line in the simulation output"
  echo "${lines##* }"
}

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -s fdc_reset_tb -o "$work/fdc_reset.vvp" \
  "$root/benches/fdc_reset_tb.sv" "$root/rtl/isetta_fdc.sv" > "$log" 2>&1 \
  || fail "compile failed"

# RUN
vvp -n "$work/fdc_reset.vvp" >> "$log" 2>&1 || fail "simulation failed"

# RESULT
outputs=$(figure outputs_checked) || exit 1
registers=$(figure registers_checked) || exit 1
rises=$(figure valid_rises) || exit 1
register_failures=$(figure register_failures) || exit 1
unknown=$(figure unknown_outputs) || exit 1

echo "outputs_checked = $outputs"
echo "registers_checked = $registers"
echo "valid_rises = $rises"
echo "register_failures = $register_failures"
echo "unknown_outputs = $unknown"

[ "$outputs" -gt 0 ] && [ "$registers" -gt 0 ] && [ "$rises" -gt 0 ] || fail "nothing was checked"
