#!/usr/bin/env bash
# The flow bench: the logic top broadcoil_logic through the stock OpenROAD flow (sky130hd), then OpenSTA at the slow
# and the fast corner, one at a time, with a 5 % derate, on the routed netlist and its
# parasitics. Prints violations, slack_slow_ns and slack_fast_ns; exits non-zero when a step
# fails or a report lacks its line.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
export BROADCOIL_ROOT="$root"
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > flow.log 2>&1 || { tail -30 flow.log; echo "error: the flow failed"; exit 1; }

res="$work/results/sky130hd/broadcoil_logic/base"
rep="$work/reports/sky130hd/broadcoil_logic/base"
logs="$work/logs/sky130hd/broadcoil_logic/base"
for f in "$res/6_final.v" "$res/6_final.spef" "$res/6_final.odb"; do
    [ -f "$f" ] || { echo "error: $f is missing"; exit 1; }
done

# Violations: detailed-route DRC count and antenna violations of the final database.
drc=$(grep -Eo 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -Eo '[0-9]+$' || true)
[ -n "$drc" ] || { echo "error: no violation count in the route log"; exit 1; }

lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
cat > sta_corner.tcl <<TCL
read_liberty \$::env(CORNER_LIB)
read_verilog $res/6_final.v
link_design broadcoil_logic
read_sdc $root/flow/constraint.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
cat > antenna.tcl <<TCL
read_db $res/6_final.odb
puts "antenna_violations [check_antennas]"
TCL
ant=$(openroad -no_init -exit antenna.tcl 2>&1 | grep -Eo 'antenna_violations [0-9]+' | grep -Eo '[0-9]+$' || true)
[ -n "$ant" ] || { echo "error: check_antennas gave no count"; exit 1; }

slack() {
    CORNER_LIB="$lib/$1" sta -no_init -exit sta_corner.tcl > "sta_$2.log" 2>&1 || { cat "sta_$2.log"; exit 1; }
    local s h
    s=$(awk '/^worst slack max/ {print $4}' "sta_$2.log")
    h=$(awk '/^worst slack min/ {print $4}' "sta_$2.log")
    [ -n "$s" ] && [ -n "$h" ] || { echo "error: no slack in sta_$2.log"; exit 1; }
    echo "setup_$2_ns = $s"
    echo "hold_$2_ns = $h"
    awk -v a="$s" -v b="$h" 'BEGIN { print (a < b ? a : b) }'
}
slow=$(slack sky130_fd_sc_hd__ss_n40C_1v60.lib slow | tail -1)
fast=$(slack sky130_fd_sc_hd__ff_100C_1v95.lib fast | tail -1)
echo "violations = $((drc + ant))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
