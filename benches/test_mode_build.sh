#!/bin/sh
# Test controller build for the test_mode bench

# Compile the project's RTL into the run folder
root=$1
rtl=$root/rtl/kindle_test.sv
echo "building kindle_test.vvp from $rtl"
rm -f kindle_test.vvp
if ! iverilog -g2012 -o kindle_test.vvp "$root/benches/kindle_test_cosim.sv" "$rtl"; then
    echo "Error: the test controller did not compile for d_cosim"
    exit 1
fi
