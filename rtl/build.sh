#!/bin/sh
# build.sh: the phase controller's netlist, d_cosim images and benches
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/ctrl
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_SRC="$CELLS/sg13g2_udp.v $CELLS/sg13g2_stdcell.v"
mkdir -p "$OUT"

# The kit's cell models draw "sorry: ifnone with an edge-sensitive path" from
# Icarus for every specify block, which is ignored here, so that warning is
# filtered. Icarus's own status is lost in the pipe: callers check its product.
ivl() {
    iverilog "$@" 2>&1 | { grep -v 'ifnone with an edge-sensitive path' || true; }
}

synth() {
    ( cd "$ROOT" && TMPDIR=${TMPDIR:-/tmp} yosys -q -l "$OUT/synth.log" -c flow/synth.tcl )
    # d_cosim binds ports by position
    want='module ctrl(clk, vfb1, vfb2, rstn, tm1, tm0, en_p, hold4, hold3, hold2, hold1, hold0, s_ovp, fp_req, test);'
    got=$(grep '^module ctrl(' "$OUT/ctrl_syn.v")
    if [ "$got" != "$want" ]; then
        echo "build.sh: port order of ctrl_syn.v changed: $got" >&2
        exit 1
    fi
    echo "synth: $OUT/ctrl_syn.v ($(grep -c 'sg13g2_' "$OUT/ctrl_syn.v") cells)"
}

# The netlist has no timescale of its own and is compiled under 1ps/1ps:
# ivlng derives its tick from the top's time unit and reads Icarus's time in
# the precision, so the two are kept equal.
vvp_build() {
    printf '`timescale 1ps/1ps\n' > "$OUT/timescale_ps.v"
    rm -f "$OUT/ctrl.vvp" "$OUT/ctrl_bench.vvp"
    ivl -g2012 -s ctrl -o "$OUT/ctrl.vvp" "$OUT/timescale_ps.v" "$OUT/ctrl_syn.v" $CELL_SRC
    ivl -g2012 -s ctrl_preset -o "$OUT/ctrl_bench.vvp" "$OUT/timescale_ps.v" "$OUT/ctrl_syn.v" \
        $CELL_SRC "$ROOT/rtl/tb/ctrl_preset.sv"
    for f in ctrl ctrl_bench; do
        [ -s "$OUT/$f.vvp" ] || { echo "build.sh: iverilog failed for $f" >&2; exit 1; }
        echo "vvp: $OUT/$f.vvp"
    done
}

run_tb() {  # name, vvp file, the figure that must read 0, then plusargs
    name=$1 image=$2 figure=$3
    shift 3
    vvp -n "$image" "$@" > "$OUT/$name.log" 2>&1 || true
    line=$(grep "^$figure = " "$OUT/$name.log" | tail -1)
    echo "$name: $line"
    [ "$line" = "$figure = 0" ]
}

# The hold preset: two codes (the real clock high, then low, at the
# switch-over), the pass-through, and garbled codes, which must stop the run.
preset_all() {
    log=$OUT/preset_tb.log
    failures=0
    : > "$log"
    for args in "+hold=5 +clk_high" "+hold=23" "+hold=0" "+hold=31 +clk_high" ""; do
        # shellcheck disable=SC2086
        run_tb preset_case "$OUT/preset_tb.vvp" logic.failures $args || failures=$((failures + 1))
        sed "s/^logic\./case '$args': /" "$OUT/preset_case.log" >> "$log"
    done
    for bad in "+hold=32" "+hold=x7" "+hold=" "+hold=-1" "+hold"; do
        status=0
        vvp -n "$OUT/preset_tb.vvp" "$bad" > "$OUT/preset_case.log" 2>&1 || status=$?
        sed "s/^logic\./case '$bad': /" "$OUT/preset_case.log" >> "$log"
        if [ "$status" -eq 0 ] || ! grep -q '^ctrl_preset: ERROR' "$OUT/preset_case.log" \
            || grep -q '^logic.failures' "$OUT/preset_case.log"; then
            echo "preset_tb: '$bad' did not stop the run" | tee -a "$log"
            failures=$((failures + 1))
        fi
    done
    echo "logic.failures = $failures" >> "$log"
    echo "preset_tb: logic.failures = $failures"
    [ "$failures" -eq 0 ]
}

test_all() {
    rc=0
    rm -f "$OUT/ctrl_tb_rtl.vvp" "$OUT/ctrl_tb_gl.vvp" "$OUT/reset_tb.vvp" "$OUT/preset_tb.vvp"
    ivl -g2012 -Wall -o "$OUT/ctrl_tb_rtl.vvp" "$ROOT/rtl/ctrl.sv" "$ROOT/rtl/tb/ctrl_tb.sv"
    printf '`timescale 1ns/1ps\n' > "$OUT/timescale_ns.v"
    ivl -g2012 -o "$OUT/ctrl_tb_gl.vvp" "$OUT/timescale_ns.v" "$OUT/ctrl_syn.v" $CELL_SRC "$ROOT/rtl/tb/ctrl_tb.sv"
    ivl -g2012 -o "$OUT/reset_tb.vvp" "$OUT/timescale_ns.v" "$OUT/ctrl_syn.v" $CELL_SRC "$ROOT/rtl/tb/reset_tb.sv"
    ivl -g2012 -s preset_tb -o "$OUT/preset_tb.vvp" "$OUT/timescale_ps.v" "$OUT/ctrl_syn.v" $CELL_SRC \
        "$ROOT/rtl/tb/ctrl_preset.sv" "$ROOT/rtl/tb/preset_tb.sv"
    for f in ctrl_tb_rtl ctrl_tb_gl reset_tb preset_tb; do
        [ -s "$OUT/$f.vvp" ] || { echo "build.sh: iverilog failed for $f" >&2; exit 1; }
    done
    run_tb ctrl_tb_rtl "$OUT/ctrl_tb_rtl.vvp" logic.failures || rc=1
    run_tb ctrl_tb_gl "$OUT/ctrl_tb_gl.vvp" logic.failures || rc=1
    run_tb reset_tb "$OUT/reset_tb.vvp" logic.unknown_outputs || rc=1
    preset_all || rc=1
    return $rc
}

case "${1:-all}" in
    synth) synth ;;
    vvp)   vvp_build ;;
    test)  test_all ;;
    all)   synth; vvp_build; test_all ;;
    *)     echo "usage: $0 [synth|vvp|test|all]" >&2; exit 2 ;;
esac
