#!/bin/sh
# Reset test on the RTL beside its netlist of sky130_fd_sc_hd cells

set -eu

out="${SIGNOFF_DIR:-/tmp/kindle_test_reset}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
mkdir -p "$out"

# Map the controller to the cells under its own module name
echo "logic_reset: mapping to sky130_fd_sc_hd"
yosys -q -l "$out/yosys.log" -p "read_slang rtl/kindle_test.sv; synth -top kindle_test; \
    dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; rename kindle_test kindle_test_cells; \
    write_verilog -noattr $out/kindle_test_cells.v"

# Simulate both from reset
echo "logic_reset: simulating"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/logic_reset.vvp" -I "$cells/verilog" \
    "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$out/kindle_test_cells.v" \
    rtl/kindle_test.sv benches/logic_reset.sv
vvp -n "$out/logic_reset.vvp"
