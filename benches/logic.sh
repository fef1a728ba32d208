#!/usr/bin/env bash
# The logic bench: the self-checking benches and reset tests of the logic in Icarus Verilog:
# cal_sar (benches/logic/cal_sar_tb.sv) and the window's state logic with the reset test of
# the logic top (benches/logic/window_ctl_tb.sv). Prints failures and unknown_outputs, summed
# over both; exits non-zero when a bench cannot build or run or prints no result.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"
rtl=("$root/rtl/cal_sar.sv" "$root/rtl/window_ctl.sv" "$root/rtl/broadcoil_logic.sv")
fails=0
unknowns=0
for tb in cal_sar_tb window_ctl_tb; do
    iverilog -g2012 -s "$tb" -o "$out/$tb.vvp" "${rtl[@]}" "$root/benches/logic/$tb.sv"
    timeout 300 vvp -n "$out/$tb.vvp" > "$out/$tb.log"
    f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$tb.log")
    u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/$tb.log")
    [ -n "$f" ] && [ -n "$u" ] || { echo "error: $tb printed no result"; exit 1; }
    grep -E '^(FAIL|unknown output)' "$out/$tb.log" | head -20 || true
    echo "${tb}_failures = $f"
    fails=$((fails + f))
    unknowns=$((unknowns + u))
done
echo "failures = $fails"
echo "unknown_outputs = $unknowns"
