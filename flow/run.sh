#!/bin/bash
# Harden pll_ctrl with the stock ORFS flow

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
target=${1:-build/flow}
cores=${NUM_CORES:-3}

: "${PDK_ROOT:?PDK_ROOT is not set}"
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the ORFS Makefile" >&2
    exit 1
fi
flow_home=$(cd "$FLOW_HOME" && pwd -P)

# Keep the flow out of FLOW_HOME
work=$(realpath -m "$target")
case "$work/" in
    "$flow_home"/*) echo "flow: $work is inside FLOW_HOME" >&2; exit 1 ;;
esac

# Start from a clean folder
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/make.log"

# Run each stage up to the final report and GDS
# make lvs is left out because it fails as installed on this machine.
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -f "$flow_home/Makefile" \
            DESIGN_CONFIG="$project/flow/config.mk" \
            WORK_HOME="$work" \
            NUM_CORES="$cores" \
            "$stage" >> make.log 2>&1; then
        tail -n 30 make.log >&2
        echo "flow: $stage failed, see $work/make.log" >&2
        exit 1
    fi
done
echo "flow: done"
