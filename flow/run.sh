#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}

# TOOLS AND FILES
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "no $tool on the PATH"
done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$FLOW_HOME/Makefile" "$root/rtl/dwa.sv" "$root/flow/config.mk" \
        "$root/flow/constraint.sdc" "$root/flow/slack.tcl" "$root/flow/figures.py" \
        "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
    [[ -f $file ]] || fail "missing $file"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/orfs/results/sky130hd/dwa/base
rm -rf "$work/orfs" "$work/sta"
mkdir -p "$work/sta"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_VARIANT=base \
        WORK_HOME="$work/orfs" NUM_CORES="$cores" finish > "$work/orfs.log" 2>&1 \
    || fail "ORFS failed, see $work/orfs.log"
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [[ -f $file ]] || fail "ORFS left no $file"
done

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
        SLACK_FILE=$work/sta/$corner.txt \
        openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" \
        > "$work/sta/$corner.log" 2>&1 \
        || fail "timing at $corner failed, see $work/sta/$corner.log"
done

python3 "$root/flow/figures.py" "$work"
