#!/usr/bin/env bash
# Figures from OpenSTA's reports, for flow/run.sh:
#   flow/figures.sh slack STA_LOG    the worse of "worst slack max" and "worst slack min" (ns)
#   flow/figures.sh power POWER_LOG  logic_power_uw, logic_current_ua (at 1.8 V) and
#                                    logic_power_pct_po (share of P_O' = 896 uW) from the Total row
# Exits non-zero, with an error line, when a report lacks its line or its number.
set -euo pipefail
num='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
case "${1:-}" in
    slack)
        [ -f "${2:-}" ] || { echo "error: no STA report ${2:-}" >&2; exit 1; }
        s=$(awk '/^worst slack max/ {print $4}' "$2" | tail -1)
        h=$(awk '/^worst slack min/ {print $4}' "$2" | tail -1)
        [[ "$s" =~ $num && "$h" =~ $num ]] || { echo "error: no setup and hold slack in $2" >&2; exit 1; }
        awk -v a="$s" -v b="$h" 'BEGIN { print (a + 0 < b + 0 ? a : b) }' ;;
    power)
        [ -f "${2:-}" ] || { echo "error: no power report ${2:-}" >&2; exit 1; }
        p=$(awk '$1 == "Total" && NF >= 5 {print $5; exit}' "$2")
        [[ "$p" =~ $num ]] || { echo "error: no total in the power report $2" >&2; exit 1; }
        awk -v p="$p" 'BEGIN { printf "logic_power_uw = %.3f\nlogic_current_ua = %.3f\nlogic_power_pct_po = %.3f\n", p * 1e6, p * 1e6 / 1.8, p * 1e6 / 896 * 100 }' ;;
    *)
        echo "error: usage: flow/figures.sh slack|power REPORT" >&2; exit 2 ;;
esac
