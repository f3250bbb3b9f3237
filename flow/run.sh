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

# two cores at most, to leave room for the simulations beside it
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

# Slacks are rounded down to whole picoseconds, so that a small negative
# slack never prints as zero.
picoseconds() {
    awk -v slack="$1" 'BEGIN { ps = int(slack * 1000); if (ps > slack * 1000) ps--; printf "%.3f", ps / 1000 }'
}

# the platform's KLayout deck on the final GDS
"${orfs[@]}" drc > drc.log 2>&1 || fail "the flow's KLayout DRC stopped, see $out/drc.log"
klayout_drc=$(python3 - "$REPORTS_DIR/6_drc.lyrdb" <<'END'
import sys
import xml.etree.ElementTree as tree

report = tree.parse(sys.argv[1]).getroot()
categories = report.find("categories")
items = report.find("items")
if categories is None or len(categories) == 0 or items is None:
    sys.exit(f"{sys.argv[1]} names no rules")
print(len(items))
END
) || fail "no marker count in the KLayout DRC report"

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
corners=
for corner in slow fast; do
    LIBERTY=$(setting "$(tr a-z A-Z <<< "$corner")_LIB_FILES")
    export LIBERTY
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $out/timing_$corner.log"
    corner_setup=$(figure setup_slack_ns "timing_$corner.log")
    corner_hold=$(figure hold_slack_ns "timing_$corner.log")
    corner_electrical=$(figure electrical_violations "timing_$corner.log")
    electrical=$((electrical + corner_electrical))
    corners+="setup_slack_${corner}_ns = $(picoseconds "$corner_setup")"$'\n'
    corners+="hold_slack_${corner}_ns = $(picoseconds "$corner_hold")"$'\n'
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

# figures, once every step has run
printf '%s' "$corners"
echo "setup_slack_ns = $(picoseconds "$setup")"
echo "hold_slack_ns = $(picoseconds "$hold")"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + antenna + unrouted))"
echo "klayout_drc_violations = $klayout_drc"
echo "electrical_violations = $electrical"
echo "cells = $cells"
