#!/usr/bin/env bash
# Trim and fuse control flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=build/flow
design=diotra_ctl
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME (${FLOW_HOME:-unset})"
[ -d "${PDK_ROOT:-/nonexistent}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT (${PDK_ROOT:-unset})"

# Start from an empty build folder
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

# Copy the kit's DRC deck to run on one thread
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
[ "$(grep -c '^threads(1)$' "$work/sky130hd.lydrc")" = 1 ] || fail "the DRC deck no longer sets its thread count in one line"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" NUM_CORES=1)

# Run synthesis to the routed database
echo "flow: synthesis, floorplan, placement, clock tree, routing (log in $work/flow.log)"
start=$SECONDS
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed"; }
echo "flow: routed in $((SECONDS - start)) s"

# Run the kit's DRC on the final GDS
echo "flow: KLayout DRC (log in $work/drc.log)"
"${flow[@]}" KLAYOUT_DRC_FILE="$root/$work/sky130hd.lydrc" drc > "$work/drc.log" 2>&1 || { tail -n 30 "$work/drc.log" >&2; fail "DRC failed"; }

# Time the routed design at both corners and count antenna violations
echo "flow: timing at slow and fast corners (log in $work/report.log)"
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" > "$work/report.log" 2>&1 || fail "the timing report failed"
[ -f "$results/6_final.odb" ] || fail "no routed database"

# Print the figures once every report has been read
python3 flow/figures.py "$work/report.log" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"
