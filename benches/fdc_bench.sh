#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/fdc}
log=$work/fdc_bench.log
seed=5
mkdir -p "$work" || exit 1

fail() {
  echo "fdc_bench: $1, see $log" >&2
  exit 1
}

figure() {
  local lines
  lines=$(grep -E "^$1 = [0-9]+$" "$log") || fail "no $1 line in the simulation output"
  [ "$(echo "$lines" | wc -l)" = 1 ] || fail "more than one $1 line in the simulation output"
  echo "${lines##* }"
}

# COMPILE
# Every register and sampler without an initial value starts from its own random value.
verilator --binary --timing -j 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT \
  -Wno-SYNCASYNCNET -Wno-ZERODLY --x-assign unique --x-initial unique --top-module fdc_bench \
  -Mdir "$work/fdc_bench.obj" -o fdc_bench \
  "$root/benches/fdc_bench.sv" "$root/model/isetta_model.sv" "$root/rtl/isetta_fdc.sv" \
  > "$log" 2>&1 || fail "compile failed"

# RUN
"$work/fdc_bench.obj/fdc_bench" "+model_params=$root/tests/cases/model_nominal.params" \
  +verilator+rand+reset+2 "+verilator+seed+$seed" >> "$log" 2>&1 || fail "simulation failed"

# RESULT
falls=$(figure falls_checked) || exit 1
words=$(figure words_checked) || exit 1
failures=$(figure failures) || exit 1

echo "falls_checked = $falls"
echo "words_checked = $words"
echo "failures = $failures"

[ "$words" -gt 0 ] && [ "$falls" -gt 0 ] || fail "nothing was checked"
