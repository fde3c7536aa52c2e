#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=${NUM_CORES:-2}

rm -rf "$work/orfs" "$work/sta"
mkdir -p "$work/sta"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work/orfs" NUM_CORES="$cores" finish > "$work/orfs.log" 2>&1; then
    echo "flow: ORFS failed, see $work/orfs.log" >&2
    exit 1
fi

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! LIBERTY=$liberty RESULTS=$work/orfs/results/sky130hd/dwa/base \
            SDC=$root/flow/constraint.sdc SLACK_FILE=$work/sta/$corner.txt \
            openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" \
            > "$work/sta/$corner.log" 2>&1; then
        echo "flow: timing at $corner failed, see $work/sta/$corner.log" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" "$work"
