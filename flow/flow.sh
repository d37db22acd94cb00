#!/usr/bin/env bash
# --------------------------------------------------------------------------
# flow.sh
# Stock ORFS run and routed timing of rearm_ctrl
# --------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=$root/build/flow
platform=ihp-sg13g2

: "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# --------------------------------------------------------------------------
# Stock flow
# --------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log" >&2
    echo "flow: ORFS stopped, see $work/make.log" >&2
    exit 1
}

results=$work/results/$platform/rearm_ctrl/base
logs=$work/logs/$platform/rearm_ctrl/base
[ -f "$results/6_final.odb" ] || { echo "flow: no 6_final.odb" >&2; exit 1; }

# --------------------------------------------------------------------------
# Routed timing, one corner a session
# --------------------------------------------------------------------------

lib_dir=$FLOW_HOME/platforms/$platform/lib
declare -A libs=(
    [slow]=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)

figures=()
for corner in slow fast; do
    TIMING_CORNER=$corner TIMING_RESULTS=$results TIMING_LIBS=${libs[$corner]} \
    TIMING_SDC=$flow_dir/rearm_ctrl.sdc \
    RCX_RULES=$FLOW_HOME/platforms/$platform/rcx_patterns.rules \
        openroad -no_init -no_splash -threads "$NUM_CORES" -exit "$flow_dir/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    }
    for name in setup hold; do
        line=$(grep -E "^${name}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/timing_$corner.log") || {
            echo "flow: no $name slack at the $corner corner" >&2
            exit 1
        }
        figures+=("$line")
    done
done

# --------------------------------------------------------------------------
# Detailed routing
# --------------------------------------------------------------------------

# The router's own count after its last iteration, from the stage metrics.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow: no violation count in 5_2_route.json" >&2; exit 1; }
figures+=("route_violations = $violations")

printf '%s\n' "${figures[@]}"
