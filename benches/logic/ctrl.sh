#!/bin/bash
# hake_ctrl testbench and reset test in Icarus, from source
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for top in hake_ctrl_tb hake_ctrl_reset_tb; do
  iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" \
    rtl/hake_ctrl.sv benches/logic/hake_channel_model.sv "benches/logic/$top.sv"
  vvp -n "$out/$top.vvp" | tee "$out/$top.log"
done

# A figure that is missing or printed twice fails the bench rather than read as 0
check_figure() {
  local count
  count=$(grep -cE "^$2 = [0-9]+$" "$out/$1.log" || true)
  if [ "$count" != 1 ]; then
    echo "$1 printed $2 $count times" >&2
    exit 1
  fi
}
check_figure hake_ctrl_tb failures
check_figure hake_ctrl_reset_tb unknown_outputs
