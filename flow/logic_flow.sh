#!/bin/sh
# Test controller through the stock flow

set -eu

root=$(pwd)
run="${SIGNOFF_DIR:-/tmp/kindle_test_flow}/flow"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
design=sky130hd/kindle_test/base

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"

# Synthesise, place, build the clock tree and route on two cores
echo "logic_flow: stock flow in $run"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/kindle_test.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$run" NUM_CORES=2 > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log"
    echo "logic_flow: the flow failed"
    exit 1
fi
echo "logic_flow: flow done"

# Time the routed block at each library of the tester supply's extremes
# Both temperatures of each voltage are timed, since neither library lies at the macro's 0 C or 70 C.
set --
for corner in slow:ss_n40C_1v60 slow:ss_100C_1v60 fast:ff_n40C_1v95 fast:ff_100C_1v95; do
    side=${corner%%:*}
    name=${corner#*:}
    echo "logic_flow: timing at $name"
    if ! TIMING_ODB="$run/results/$design/6_final.odb" TIMING_SPEF="$run/results/$design/6_final.spef" \
            TIMING_SDC="$root/flow/kindle_test.sdc" TIMING_LIB="$lib/sky130_fd_sc_hd__$name.lib" \
            TIMING_CORNER="$name" openroad -no_init -exit "$root/flow/timing.tcl" > "$run/timing_$name.log" 2>&1; then
        tail -20 "$run/timing_$name.log"
        echo "logic_flow: timing at $name failed"
        exit 1
    fi
    set -- "$@" --timing "$side=$run/timing_$name.log"
done

# Print the figures
python3 -m measure.flow_report "$@" \
    --route-json "$run/logs/$design/5_2_route.json" \
    --route-report "$run/reports/$design/5_route_drc.rpt" \
    --final-json "$run/logs/$design/6_report.json"
