#!/usr/bin/env bash
# Trim decoder through the stock flow

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
cores="${NUM_CORES:-2}"
kit="${PDK_ROOT:-/opt/pdk}"
if [ ! -d "$kit/libs.ref/sg13g2_stdcell" ]; then
    kit="$kit/ihp-sg13g2"
fi
export STDCELL_LIB_DIR="$kit/libs.ref/sg13g2_stdcell/lib"
slow_lib="$STDCELL_LIB_DIR/sg13g2_stdcell_slow_1p08V_125C.lib"
fast_lib="$STDCELL_LIB_DIR/sg13g2_stdcell_fast_1p32V_m40C.lib"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools, the flow and the kit
for tool in make openroad python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$flow_home/Makefile" "$flow_home/platforms/ihp-sg13g2/config.mk" "$slow_lib" "$fast_lib"; do
    [ -f "$file" ] || fail "missing $file"
done

# Clear the previous run
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
case "$work/" in
    /opt/* | "$root"/flow/* | "$root"/rtl/* | "$root"/signoff/*) fail "will not write into $work" ;;
esac
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$work/steps"
mkdir -p "$work/timing" "$work/steps"
results="$work/results/ihp-sg13g2/trim_decoder/base"
reports="$work/reports/ihp-sg13g2/trim_decoder/base"
logs="$work/logs/ihp-sg13g2/trim_decoder/base"
echo "flow: ihp-sg13g2 run of rtl/trim_decoder.sv in $work on $cores cores"
started=$SECONDS

# Run the stock flow up to the final layout
# Make runs in the work folder because OpenRCX writes a scratch file into the current folder.
cd "$work"
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    step_started=$SECONDS
    if ! make --file="$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" "$step" >"$work/steps/$step.log" 2>&1; then
        tail -n 30 "$work/steps/$step.log" >&2
        fail "$step failed, see $work/steps/$step.log"
    fi
    echo "flow: $step done in $((SECONDS - step_started)) s"
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
    "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# Time the routed block at each corner alone
for corner in slow fast; do
    echo "flow: timing at $corner"
    liberty="$slow_lib"
    [ "$corner" = fast ] && liberty="$fast_lib"
    if ! STA_CORNER="$corner" STA_LIBERTY="$liberty" STA_RESULTS="$results" STA_SDC="$root/flow/constraint.sdc" \
        STA_OUT="$work/timing" openroad -exit -no_init -threads "$cores" "$root/flow/corners.tcl" \
        >"$work/timing/sta_$corner.log" 2>&1; then
        tail -n 30 "$work/timing/sta_$corner.log" >&2
        fail "timing at $corner failed, see $work/timing/sta_$corner.log"
    fi
    grep -E "^\[?(WARNING|ERROR)|^(Warning|Error)" "$work/timing/sta_$corner.log" | sed "s/^/flow: $corner: /" || true

    # Fail on paths left out of the check
    check="$work/timing/check_setup_$corner.rpt"
    [ -f "$check" ] || fail "missing $check"
    if [ -s "$check" ]; then
        cat "$check" >&2
        fail "check_setup at $corner is not clean"
    fi

    # Show limit violations
    limits="$work/timing/limits_$corner.rpt"
    [ -f "$limits" ] || fail "missing $limits"
    if grep -q . "$limits"; then
        echo "flow: warning: slew, capacitance or fanout limits missed at $corner"
        cat "$limits"
    fi
done

# Read the figures
if ! figures="$(python3 "$root/flow/figures.py" \
    --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
    --antenna-log "$work/timing/sta_slow.log" \
    --sta-log "slow=$work/timing/sta_slow.log" --sta-log "fast=$work/timing/sta_fast.log" \
    --setup "slow=$work/timing/setup_slow.rpt" --setup "fast=$work/timing/setup_fast.rpt" \
    --hold "slow=$work/timing/hold_slow.rpt" --hold "fast=$work/timing/hold_fast.rpt")"; then
    fail "the figures could not be read"
fi
echo "flow: finished in $((SECONDS - started)) s"
printf '%s\n' "$figures"
