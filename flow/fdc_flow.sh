#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-${1:-}}
spice=${2:-}
if [ -z "$run" ]; then
  echo "usage: fdc_flow.sh RUN_FOLDER [SPICE]" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ -z "${PDK_ROOT:-}" ]; then
  echo "fdc_flow: FLOW_HOME and PDK_ROOT must be set" >&2
  exit 2
fi

mkdir -p "$run" || exit 1
run=$(cd "$run" && pwd)
work=$run/orfs
log=$run/fdc_flow.log
results=$work/results/sky130hd/isetta_fdc/base
logs=$work/logs/sky130hd/isetta_fdc/base
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

fail() {
  echo "fdc_flow: $1, see $log" >&2
  exit 1
}

# FLOW
# The flow runs in its own folder, so nothing is written under FLOW_HOME.
rm -rf "$work"
mkdir -p "$work" || exit 1
flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 CDL_FILE="$kit/cdl/sky130_fd_sc_hd.cdl" "$@") >> "$log" 2>&1
}
start=$(date +%s)
: > "$log"
flow "$logs/6_report.log" || fail "the flow failed"
flow "$results/6_final.sdc" "$results/6_final.cdl" || fail "write_cdl failed"
echo "flow wall time $(( $(date +%s) - start )) s" >> "$log"

# WIRE CAPACITANCE
# OpenRCX extracts the routed wires with the platform's rules, and each net's total becomes one
# capacitor to vss in the simulated netlist.
caps=$results/6_final_caps.txt
(cd "$work" && FDC_ODB="$results/6_final.odb" FDC_LIBERTY="$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  FDC_RCX_RULES="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" FDC_SPEF="$results/6_final_rcx.spef" \
  FDC_CAPS="$caps" openroad -no_init -exit "$root/flow/isetta_fdc_caps.tcl") >> "$log" 2>&1 \
  || fail "the extraction failed"

# NETLIST
if [ -n "$spice" ]; then
  mkdir -p "$(dirname "$spice")" || exit 1
  python3 "$root/flow/cdl_to_spice.py" "$results/6_final.cdl" "$kit/spice/sky130_fd_sc_hd.spice" \
    "$caps" "$spice" >> "$log" 2>&1 || fail "the routed netlist could not be converted"
fi

# RESULTS
# Timing is the flow's final report over both corners, with the SDC's derates. Antenna
# violations are the nets that check_antennas finds after the last repair.
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF' || fail "a final report is missing or unreadable"
import json
import math
import sys

route_path, final_path = sys.argv[1:]


def metric(path, key, kind):
    with open(path) as handle:
        value = json.load(handle)[key]
    if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value):
        raise ValueError(f"{key} in {path} is {value!r}")
    return value


drc = metric(route_path, "detailedroute__route__drc_errors", int)
antenna = metric(route_path, "detailedroute__antenna__violating__nets", int)
setup = metric(final_path, "finish__timing__setup__ws", (int, float))
hold = metric(final_path, "finish__timing__hold__ws", (int, float))
print(f"route_violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
