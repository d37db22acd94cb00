#!/usr/bin/env bash
# --------------------------------------------------------------------------
# run_logic.sh
# Build and run one Icarus testbench of rearm_ctrl
# --------------------------------------------------------------------------
set -euo pipefail

bench=${1:-}
build=build/logic

case $bench in
    logic)
        top=rearm_ctrl_tb
        sources=(rtl/rearm_ctrl.sv tb/channel_model.sv tb/rearm_ctrl_tb.sv)
        figures=(failures checks)
        ;;
    reset)
        top=rearm_ctrl_reset_tb
        sources=(rtl/rearm_ctrl.sv tb/rearm_ctrl_reset_tb.sv)
        figures=(unknown_outputs)
        ;;
    *)
        echo "usage: tb/run_logic.sh logic|reset" >&2
        exit 2
        ;;
esac

# compile and run
mkdir -p "$build"
rm -f "$build/$top.vvp" "$build/$top.log"
iverilog -g2012 -Wall -s "$top" -o "$build/$top.vvp" "${sources[@]}"
vvp -n "$build/$top.vvp" | tee "$build/$top.log"

# A run that stops before its last line must not read as zero failures.
for figure in "${figures[@]}"; do
    if ! grep -q "^$figure = [0-9][0-9]*$" "$build/$top.log"; then
        echo "run_logic.sh: $top printed no $figure" >&2
        exit 1
    fi
done
