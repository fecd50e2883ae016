#!/usr/bin/env bash
# Trim decoder bench

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/decoder}"
kit="${PDK_ROOT:-/opt/pdk}"
if [ ! -d "$kit/libs.ref/sg13g2_stdcell" ]; then
    kit="$kit/ihp-sg13g2"
fi
cells="$kit/libs.ref/sg13g2_stdcell/verilog"

fail() {
    echo "decoder: $*" >&2
    exit 1
}

# Check the tools and cell models
for tool in iverilog vvp yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
for model in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    [ -f "$model" ] || fail "missing $model"
done
mkdir -p "$work"

# Read one count from a bench log
count() {
    local name="$1" log="$2" lines
    lines="$(grep -E "^$name = [0-9]+$" "$log" || true)"
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $log"
    printf '%s\n' "${lines##* = }"
}

# Compile and run one view of the decoder
run_view() {
    local view="$1"
    shift
    echo "compiling the $view view"
    iverilog -g2012 -o "$work/$view.vvp" "$@" "$root/rtl/trim_decoder_tb.sv" \
        >"$work/$view.compile.log" 2>&1 || { cat "$work/$view.compile.log" >&2; fail "$view compile failed"; }
    echo "running the $view view"
    vvp -n "$work/$view.vvp" >"$work/$view.log" 2>&1 || { cat "$work/$view.log" >&2; fail "$view run failed"; }
    grep -E '^(mismatch|power-down)' "$work/$view.log" || true
}

run_view rtl "$root/rtl/trim_decoder.sv"
rtl_failures="$(count failures "$work/rtl.log")"
rtl_unknown="$(count unknown_outputs "$work/rtl.log")"
echo "rtl view: $rtl_failures failures, $rtl_unknown unknown outputs"

# Synthesise again and compare with the committed netlist
echo "synthesising the gate view"
python3 "$root/scripts/synth_decoder.py" --spice "$work/trim_decoder.spice" --verilog "$work/trim_decoder_gates.v" \
    >"$work/synth.log" 2>&1 || { cat "$work/synth.log" >&2; fail "synthesis failed"; }
stale=0
if ! cmp -s "$work/trim_decoder.spice" "$root/spice/trim_decoder.spice"; then
    echo "spice/trim_decoder.spice differs from a fresh synthesis, counted as one failure"
    stale=1
fi

run_view gate "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$work/trim_decoder_gates.v"
gate_failures="$(count failures "$work/gate.log")"
gate_unknown="$(count unknown_outputs "$work/gate.log")"
echo "gate view: $gate_failures failures, $gate_unknown unknown outputs"

echo "failures = $((rtl_failures + gate_failures + stale))"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"
