#!/usr/bin/env bash
# The rtl bench: the self-checking bench and the reset test of cal_ctrl in Icarus.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"

# COMPILE AND RUN
for bench in cal_ctrl_tb cal_ctrl_reset_tb; do
    iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" \
        "$root/benches/logic/$bench.sv" "$root/rtl/cal_ctrl.sv"
    vvp -n "$out/$bench.vvp" > "$out/$bench.log"
done

# FIGURES
# A line that is missing or not a count stops the bench.
figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log")
    [ -n "$value" ] || { echo "rtl: $1 printed no $2" >&2; exit 1; }
    echo "$value"
}
self_failures=$(figure cal_ctrl_tb failures)
cases=$(figure cal_ctrl_tb cases)
not_reset=$(figure cal_ctrl_reset_tb not_reset)
unknowns=$(figure cal_ctrl_reset_tb reset_unknowns)

grep -h "fails:\|not the reset value\|unknown output" "$out/cal_ctrl_tb.log" "$out/cal_ctrl_reset_tb.log" || true
echo "cases = $cases"
echo "failures = $((self_failures + not_reset))"
echo "reset_unknowns = $unknowns"
