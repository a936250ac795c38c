#!/usr/bin/env bash
# Trim logic testbench
set -euo pipefail

# Build apart from build/logic/trim_sar, which benches may be loading at the same time
build=build/logic/testbench
log="$build/trim_sar_tb.log"
mkdir -p "$build"

# Compile the testbench
echo "compiling tests/trim_sar_tb.sv"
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
