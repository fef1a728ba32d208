#!/usr/bin/env bash
# Runs a block bench (a plain ngspice deck in benches/) at one of the product's corners:
#   benches/run_block.sh BENCH CORNER     e.g. benches/run_block.sh sr_switch ss_hot
# The deck's own .lib corner, .param vdd and .temp lines are replaced by the corner's; the
# run goes to build/blocks/BENCH/CORNER/ and its figures (name = value) are printed.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
bench="$1"; corner="$2"
case "$corner" in
    tt)      proc=tt; vdd=1.8;  temp=27 ;;
    ss_cold) proc=ss; vdd=1.62; temp=-20 ;;
    ss_hot)  proc=ss; vdd=1.62; temp=85 ;;
    ff_hot)  proc=ff; vdd=1.98; temp=85 ;;
    *) echo "error: unknown corner $corner (tt ss_cold ss_hot ff_hot)"; exit 2 ;;
esac
deck="$root/benches/$bench.sp"
[ -f "$deck" ] || { echo "error: no bench $deck"; exit 2; }
out="$root/build/blocks/$bench/$corner"
mkdir -p "$out"
sed -e "s#^\.lib .*sky130\.lib\.spice.*#.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $proc#" \
    -e "s#^\.param vdd=.*#.param vdd=$vdd#" -e "s#^\.temp .*#.temp $temp#" \
    -e "s#^\.include \.\./ip/#.include $root/ip/#" "$deck" > "$out/$bench.sp"
cd "$out"
ngspice -b "$bench.sp" > "$bench.log" 2>&1 || { tail -20 "$bench.log"; echo "error: ngspice failed"; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' "$bench.log" | grep -v ' from=\| at=\|targ=' || true
