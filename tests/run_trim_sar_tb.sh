#!/usr/bin/env bash
# Trim logic testbench
set -euo pipefail

build=build/logic
log="$build/trim_sar_tb.log"
mkdir -p "$build"

# Compile the logic for d_cosim and the testbench
echo "compiling rtl/trim_sar.sv"
iverilog -g2012 -o "$build/trim_sar" rtl/trim_sar.sv
iverilog -g2012 -o "$build/trim_sar_tb" rtl/trim_sar.sv tests/trim_sar_tb.sv

# Run, then insist on both result lines
echo "running trim_sar_tb"
vvp -n "$build/trim_sar_tb" | tee "$log"
for name in failures unknown_outputs; do
    if ! grep -q "^$name = [0-9]" "$log"; then
        echo "trim_sar_tb: no $name line" >&2
        exit 1
    fi
done
echo "trim_sar_tb passed"
