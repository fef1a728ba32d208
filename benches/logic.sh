#!/usr/bin/env bash
# The logic bench: cal_sar's self-checking bench and reset test in Icarus Verilog.
# Prints failures and unknown_outputs; exits non-zero when it cannot build or run.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/cal_sar_tb.vvp" "$root/rtl/cal_sar.sv" "$root/benches/logic/cal_sar_tb.sv"
vvp -n "$out/cal_sar_tb.vvp" > "$out/logic.log"
grep -q '^failures = ' "$out/logic.log" || { echo "error: the bench printed no result"; exit 1; }
grep -E '^(FAIL|unknown output)' "$out/logic.log" | head -20 || true
grep -E '^(failures|unknown_outputs) = ' "$out/logic.log"
