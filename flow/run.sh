#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_control/base

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_RESULTS=$results
export FLOW_WORK=$work

# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  exit 1
}

# stock flow from scratch
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  finish > "$work/flow.log" 2>&1 || fail "the flow stopped, see build/flow/flow.log"

grep -q '^ *sg13g2_lgcp_1 comparator_gate ' "$results/6_final.v" \
  || fail "the routed netlist has no comparator_gate (sg13g2_lgcp_1)"

# timing, checks and power of the routed layout
openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || fail "the timing and layout checks stopped, see build/flow/report.log"
openroad -no_init -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
  || fail "the power report stopped, see build/flow/power.log"

# Every figure must appear once as a finite number. Signoff reads them from stdout,
# so the tools' own output stays in the logs.
figures=$(cat "$work/report.figures" "$work/power.figures") || fail "a figure file is missing"
for name in worst_slack_ns violations leakage_nw logic_power_uw cells area_um2; do
  count=$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" <<< "$figures" || true)
  [[ $count == 1 ]] || fail "no readable figure $name"
done
echo "$figures"
