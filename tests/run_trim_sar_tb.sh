#!/usr/bin/env bash
# Trim logic testbench
set -euo pipefail

# Failures are figures for signoff, so the script passes them on and exits 0.
# With --require-pass it also exits 1 on any failure or unknown output.
require_pass=0
if [ "${1:-}" = "--require-pass" ]; then
    require_pass=1
elif [ $# -gt 0 ]; then
    echo "usage: $0 [--require-pass]" >&2
    exit 2
fi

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
    if ! grep -q "^$name = [0-9][0-9]*$" "$log"; then
        echo "trim_sar_tb: no $name line" >&2
        exit 1
    fi
done

# Report the result
if grep -q '^failures = 0$' "$log" && grep -q '^unknown_outputs = 0$' "$log"; then
    echo "trim_sar_tb passed"
else
    echo "trim_sar_tb FAILED: $(grep -E '^(failures|unknown_outputs) = ' "$log" | paste -sd ' ')"
    [ "$require_pass" = 0 ] || exit 1
fi
