#!/usr/bin/env bash
# Trim logic testbenches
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

# Build apart from build/logic, which benches may be loading at the same time
build=build/logic/testbench
mkdir -p "$build"

total_failures=0
total_unknown=0

# Compile and run one testbench, then add up its result lines
# signoff judges every 'name = number' line, so each bench's own result lines are
# printed under its name and only the sums at the end keep the bare form.
run_bench() {
    local bench=$1
    shift
    local log="$build/$bench.log"

    echo "compiling tests/$bench.sv"
    iverilog -g2012 -s "$bench" -o "$build/$bench" "$@" "tests/$bench.sv"

    echo "running $bench"
    local status=0
    vvp -n "$build/$bench" 2>&1 | tee "$log" | sed -u -E "s/^(failures|unknown_outputs) = /$bench: \1 = /" || status=$?

    # Insist on both result lines, which a bench that stopped early may lack
    local name
    for name in failures unknown_outputs; do
        if [ "$(grep -c "^$name = [0-9][0-9]*$" "$log")" != 1 ]; then
            echo "$bench: no single $name line (vvp exit $status)" >&2
            exit 1
        fi
    done

    local failures unknown
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
    total_failures=$((total_failures + failures))
    total_unknown=$((total_unknown + unknown))

    if [ "$failures" = 0 ] && [ "$unknown" = 0 ]; then
        echo "$bench passed"
    else
        echo "$bench FAILED with $failures failures and $unknown unknown outputs"
    fi
}

run_bench trim_sar_tb rtl/trim_sar.sv
run_bench diotra_ctl_tb rtl/trim_sar.sv rtl/diotra_ctl.sv

# Report the sums
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
if [ "$total_failures" != 0 ] || [ "$total_unknown" != 0 ]; then
    [ "$require_pass" = 0 ] || exit 1
fi
