#!/usr/bin/env bash
# Runs a block bench (a plain ngspice deck in benches/) at one of the product's corners:
#   benches/run_block.sh BENCH CORNER     e.g. benches/run_block.sh sr_switch ss_hot
# The deck's own .lib corner, .param vdd and .temp lines are replaced by the corner's; the
# run goes to build/blocks/BENCH/CORNER/ and its figures (name = value) are printed. $ROOT in a
# deck (a d_cosim model's path) becomes the project's root.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
bench="$1"; corner="$2"
case "$corner" in
    # The sign-off's four corners, with its passives (signoff/broadcoil.limits.toml). rc is the
    # kit's resistor and capacitor corner: nom (the kit's section for the process), or low or
    # high together.
    tt)      proc=tt; vdd=1.8;  temp=27;  rc=nom ;;
    ss_cold) proc=ss; vdd=1.62; temp=-20; rc=high ;;
    ss_hot)  proc=ss; vdd=1.62; temp=85;  rc=high ;;
    ff_hot)  proc=ff; vdd=1.98; temp=85;  rc=low ;;
    # Crossings of the sign-off's corners, run once outside CI.
    ff_1v62_hot)  proc=ff; vdd=1.62; temp=85;  rc=low ;;   # ff_hot at the lowest vBAT
    ff_1v98_cold) proc=ff; vdd=1.98; temp=-20; rc=low ;;   # ff_hot at the coldest
    sf)           proc=sf; vdd=1.8;  temp=27;  rc=nom ;;
    fs)           proc=fs; vdd=1.8;  temp=27;  rc=nom ;;
    ss_rc_low)    proc=ss; vdd=1.62; temp=85;  rc=low ;;   # ss_hot with fast passives
    ff_rc_high)   proc=ff; vdd=1.98; temp=-20; rc=high ;;  # ff_1v98_cold with slow passives
    *) echo "error: unknown corner $corner (tt ss_cold ss_hot ff_hot; crossings ff_1v62_hot" \
            "ff_1v98_cold sf fs ss_rc_low ff_rc_high)"; exit 2 ;;
esac
deck="$root/benches/$bench.sp"
[ -f "$deck" ] || { echo "error: no bench $deck"; exit 2; }
out="$root/build/blocks/$bench/$corner"
mkdir -p "$out"
# A deck whose .lib names a mismatch section (tt_mm) keeps mismatch on at every corner. With
# rc = nom the .lib line names the kit's section (tt, sf, fs, or tt_mm, sf_mm, fs_mm). With rc = low or high
# there is no such section in sky130.lib.spice (ll and hh are tt only), so the .lib line
# becomes an .include of corner.spice, written here with the lines of a kit section: its
# switches, then parameters_fet_PROC, parameters_res_RC and parameters_cap_RC, the model
# files, corners/PROC and rescap/res_RC__cap_RC (the same files as the sign-off's header).
kit="$PDK_ROOT/sky130A/libs.tech/combined"
libline=".lib $kit/sky130.lib.spice $proc"
if [ -n "${rc:-}" ]; then
    mm=0; grep -qE '^\.lib .*sky130\.lib\.spice +[a-z]+_mm\b' "$deck" && mm=1
    if [ "$rc" = nom ]; then
        if [ "$mm" = 1 ]; then libline="$libline"_mm; fi
    else
        {
            echo "* corner $corner: $proc, res $rc, cap $rc (from the kit's files)"
            echo ".param MC_MM_SWITCH=$mm"
            echo ".param MC_PR_SWITCH=0"
            echo ".param corner_factor=1"
            echo ".param process_mc_factor=1"
            echo ".param mismatch_factor=1"
            for f in continuous/parameters_fet_$proc continuous/parameters_res_$rc \
                     continuous/parameters_cap_$rc continuous/models_global continuous/models_fet \
                     continuous/models_bjt continuous/models_diodes continuous/models_resistors \
                     continuous/models_capacitors corners/$proc corners/$proc/specialized_cells \
                     rescap/res_${rc}__cap_$rc rescap/res_${rc}__cap_${rc}__lin; do
                [ -f "$kit/$f.spice" ] || { echo "error: no kit file $kit/$f.spice"; exit 2; }
                echo ".include $kit/$f.spice"
            done
        } > "$out/corner.spice"
        libline=".include $out/corner.spice"
    fi
fi
# A deck that sets no temperature of its own (one the sign-off also runs) gets the corner's
# after its vdd line.
tline=""
grep -q '^\.temp ' "$deck" || tline="\n.temp $temp"
sed -e "s#^\.lib .*sky130\.lib\.spice.*#$libline#" \
    -e "s#^\.param vdd=.*#.param vdd=$vdd$tline#" -e "s#^\.temp .*#.temp $temp#" \
    -e "s#^\.include \.\./ip/#.include $root/ip/#" -e "s#\$ROOT/#$root/#g" "$deck" > "$out/$bench.sp"
cd "$out"
ngspice -b "$bench.sp" > "$bench.log" 2>&1 || { tail -20 "$bench.log"; echo "error: ngspice failed"; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' "$bench.log" | grep -v ' from=\| at=\|targ=' || true
