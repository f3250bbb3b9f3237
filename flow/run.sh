#!/usr/bin/env bash
# hake_ctrl through the stock sky130hd flow, then its routing checks and timing
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/flow"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad sta; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
test -f "$FLOW_HOME/Makefile" || fail "no OpenROAD flow in $FLOW_HOME"

# The machine is shared with other jobs, so the flow takes two cores at most.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then
    cores=2
fi

rm -rf "$out"
mkdir -p "$out"
cd "$out"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores")

# synthesis to the routed and filled block
# The run stops at finish because the flow's own make lvs fails as installed.
started=$SECONDS
if ! "${orfs[@]}" finish > flow.log 2>&1; then
    tail -30 flow.log >&2
    fail "the OpenROAD flow stopped, see $out/flow.log"
fi
echo "flow: hake_ctrl routed in $((SECONDS - started)) s on $cores cores"

settings=$("${orfs[@]}" print-RESULTS_DIR print-REPORTS_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES)
setting() {
    local value
    value=$(sed -n "s/^$1: //p" <<< "$settings")
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}
export RESULTS_DIR REPORTS_DIR
RESULTS_DIR=$(setting RESULTS_DIR)
REPORTS_DIR=$(setting REPORTS_DIR)
export SDC_FILE="$root/flow/constraint.sdc"

# one figure from a tool's log, exactly once and numeric
figure() {
    awk -v key="$1" '$1 == key && NF == 2 && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { value = $2; found++ }
        END { if (found != 1) exit 1; print value }' "$2" || fail "no single figure $1 in $2"
}

# routing checks
openroad -no_init -no_splash -exit "$root/flow/routed.tcl" > routed.log 2>&1 || fail "routing checks stopped, see $out/routed.log"
drc=$(figure drc_violations routed.log)
antenna=$(figure antenna_violations routed.log)
unrouted=$(figure unrouted_nets routed.log)
cells=$(figure cells routed.log)

# timing, one corner at a time
setup=
hold=
electrical=0
for corner in slow fast; do
    LIBERTY=$(setting "$(tr a-z A-Z <<< "$corner")_LIB_FILES")
    export LIBERTY
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $out/timing_$corner.log"
    corner_setup=$(figure setup_slack_ns "timing_$corner.log")
    corner_hold=$(figure hold_slack_ns "timing_$corner.log")
    corner_electrical=$(figure electrical_violations "timing_$corner.log")
    electrical=$((electrical + corner_electrical))
    printf 'setup_slack_%s_ns = %.3f\nhold_slack_%s_ns = %.3f\n' "$corner" "$corner_setup" "$corner" "$corner_hold"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

printf 'setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n' "$setup" "$hold"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + antenna + unrouted))"
echo "electrical_violations = $electrical"
echo "cells = $cells"
