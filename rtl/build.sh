#!/bin/sh
# rtl/build.sh - build and test the phase controller (rtl/ctrl.sv).
#
#   rtl/build.sh          synth + vvp + test (default)
#   rtl/build.sh synth    Yosys: build/ctrl/ctrl_syn.v (flow/synth.tcl)
#   rtl/build.sh vvp      Icarus: build/ctrl/ctrl.vvp for ngspice d_cosim
#   rtl/build.sh test     ctrl_tb on RTL and gates, reset_tb on gates
#
# Runs from any folder; needs PDK_ROOT. Outputs go to build/ctrl/ only.
# Exit status non-zero on any build error or test failure.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/ctrl
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_SRC="$CELLS/sg13g2_udp.v $CELLS/sg13g2_stdcell.v"
mkdir -p "$OUT"

# The kit's models draw "sorry: ifnone with an edge-sensitive path" from
# Icarus for every specify block; specify is ignored (no -gspecify), so the
# warning is filtered. Any other message is shown.
ivl() {
    iverilog "$@" 2>&1 | { grep -v 'ifnone with an edge-sensitive path' || true; }
    # iverilog's own status is lost in the pipe: check its product
}

synth() {
    ( cd "$ROOT" && TMPDIR=${TMPDIR:-/tmp} yosys -q -l "$OUT/synth.log" -c flow/synth.tcl )
    # d_cosim binds ports by position: the netlist must keep this order.
    want='module ctrl(clk, vfb1, vfb2, rstn, tm1, tm0, en_p, en_n, s_ovp, fp_req, test);'
    got=$(grep '^module ctrl(' "$OUT/ctrl_syn.v")
    if [ "$got" != "$want" ]; then
        echo "build.sh: port order of ctrl_syn.v changed: $got" >&2
        exit 1
    fi
    echo "synth: $OUT/ctrl_syn.v ($(grep -c 'sg13g2_' "$OUT/ctrl_syn.v") cells)"
}

vvp_build() {
    # The netlist has no timescale of its own: it is compiled under
    # `timescale 1ps/1ps (the kit's cells are 1ns/10ps). ivlng derives its
    # tick from the time unit and reads Icarus's time in the precision, so
    # the top's unit is made equal to the finest precision. (A 1ns/1ps build
    # gave the same results in a probe; 1ps/1ps keeps the two equal anyway.)
    printf '`timescale 1ps/1ps\n' > "$OUT/timescale_ps.v"
    rm -f "$OUT/ctrl.vvp"
    ivl -g2012 -s ctrl -o "$OUT/ctrl.vvp" "$OUT/timescale_ps.v" "$OUT/ctrl_syn.v" $CELL_SRC
    [ -s "$OUT/ctrl.vvp" ] || { echo "build.sh: iverilog failed" >&2; exit 1; }
    echo "vvp: $OUT/ctrl.vvp"
}

run_tb() {  # name vvp-file, then the figure that must read 0
    log=$OUT/$1.log
    vvp -n "$2" > "$log" 2>&1 || true
    line=$(grep "^$3 = " "$log" | tail -1)
    echo "$1: $line"
    [ "$line" = "$3 = 0" ]
}

test_all() {
    rc=0
    rm -f "$OUT/ctrl_tb_rtl.vvp" "$OUT/ctrl_tb_gl.vvp" "$OUT/reset_tb.vvp"
    ivl -g2012 -Wall -o "$OUT/ctrl_tb_rtl.vvp" "$ROOT/rtl/ctrl.sv" "$ROOT/rtl/tb/ctrl_tb.sv"
    printf '`timescale 1ns/1ps\n' > "$OUT/timescale_ns.v"
    ivl -g2012 -o "$OUT/ctrl_tb_gl.vvp" "$OUT/timescale_ns.v" "$OUT/ctrl_syn.v" $CELL_SRC "$ROOT/rtl/tb/ctrl_tb.sv"
    ivl -g2012 -o "$OUT/reset_tb.vvp" "$OUT/timescale_ns.v" "$OUT/ctrl_syn.v" $CELL_SRC "$ROOT/rtl/tb/reset_tb.sv"
    for f in ctrl_tb_rtl ctrl_tb_gl reset_tb; do
        [ -s "$OUT/$f.vvp" ] || { echo "build.sh: iverilog failed for $f" >&2; exit 1; }
    done
    run_tb ctrl_tb_rtl "$OUT/ctrl_tb_rtl.vvp" logic.failures || rc=1
    run_tb ctrl_tb_gl "$OUT/ctrl_tb_gl.vvp" logic.failures || rc=1
    run_tb reset_tb "$OUT/reset_tb.vvp" logic.unknown_outputs || rc=1
    return $rc
}

case "${1:-all}" in
    synth) synth ;;
    vvp)   vvp_build ;;
    test)  test_all ;;
    all)   synth; vvp_build; test_all ;;
    *)     echo "usage: $0 [synth|vvp|test|all]" >&2; exit 2 ;;
esac
