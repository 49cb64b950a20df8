#!/bin/sh
# run.sh: the controller's benches, as the sign-off bench 'logic' and make test run them
# --strict also fails on a non-zero figure; CTRL_LOGS=DIR only reads DIR's logs.
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${CTRL_LOGS:-}" ]; then
    OUT=$CTRL_LOGS
else
    OUT=$ROOT/build/ctrl
    [ -s "$OUT/ctrl_syn.v" ] || { echo "run.sh: no gate netlist; run make build" >&2; exit 1; }
    rm -f "$OUT/ctrl_tb_rtl.log" "$OUT/ctrl_tb_gl.log" "$OUT/reset_tb.log" "$OUT/preset_tb.log"
    sh "$ROOT/rtl/build.sh" test >/dev/null 2>&1
fi

# the number on a log's last 'NAME = N' line
fig() {
    line=$(grep "^$2 = " "$OUT/$1.log" 2>/dev/null | tail -1)
    n=${line#"$2 = "}
    case "$n" in ''|*[!0-9]*) echo "run.sh: $1 printed no $2" >&2; exit 1;; esac
    echo "$n"
}
f_rtl=$(fig ctrl_tb_rtl logic.failures) || exit 1
f_gl=$(fig ctrl_tb_gl logic.failures) || exit 1
f_preset=$(fig preset_tb logic.failures) || exit 1
u=$(fig reset_tb logic.unknown_outputs) || exit 1
echo "failures = $((f_rtl + f_gl + f_preset))"
echo "unknown_outputs = $u"
if [ "${1:-}" = "--strict" ] && [ $((f_rtl + f_gl + f_preset + u)) -ne 0 ]; then
    echo "run.sh: the controller's benches found faults" >&2
    exit 1
fi
exit 0
