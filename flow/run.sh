#!/bin/bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
    echo "usage: bash flow/run.sh RUN_FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Set up the flow's environment
# yosys-abc needs a terminal type, which a batch job may lack.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
export NUM_CORES=${NUM_CORES:-$(nproc)}
export AZO_ROOT=$root

# Start from an empty run folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/timing"
cp "$root/flow/config.mk" "$work/config.mk"
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work")

# Run each stage up to the routed design
for stage in synth floorplan place cts route; do
    echo "flow: $stage"
    if ! "${flow[@]}" "$stage" > "$work/$stage.log" 2>&1; then
        tail -n 30 "$work/$stage.log" >&2
        echo "flow: $stage failed, see $work/$stage.log" >&2
        exit 1
    fi
done

results=$work/results/ihp-sg13g2/azo_seq/base
reports=$work/reports/ihp-sg13g2/azo_seq/base

# Look up the flow's Liberty and parasitics settings
flow_variable() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
platform=$(flow_variable PLATFORM_DIR)
if [ -z "$platform" ]; then
    echo "flow: the flow names no PLATFORM_DIR" >&2
    exit 1
fi

# Time the routed design at each corner, with that corner's Liberty alone
mkdir -p "$work/timing"
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    libraries=$(flow_variable "${corner^^}_LIB_FILES")
    if [ -z "$libraries" ]; then
        echo "flow: the flow names no Liberty for the $corner corner" >&2
        exit 1
    fi
    if ! CORNER_LIBS="$libraries" ROUTED_ODB="$results/5_route.odb" \
        SDC="$root/flow/azo_seq.sdc" SET_RC="$platform/setRC.tcl" \
        REPORT_DIR="$work/timing/$corner" \
        openroad -no_splash -exit "$root/flow/sta.tcl" > "$work/timing/$corner.log" 2>&1; then
        tail -n 30 "$work/timing/$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# Print the figures
python3 "$root/flow/figures.py" --timing "$work/timing" --route "$reports/5_route_drc.rpt"
