#!/usr/bin/env bash
# The flow bench: the logic top broadcoil_logic through the stock OpenROAD flow (sky130hd), then OpenSTA at the slow
# and the fast corner, one at a time, with a 5 % derate, on the routed netlist and its
# parasitics, and OpenSTA's power report at tt. Prints violations, slack_slow_ns,
# slack_fast_ns and logic_power_uw; exits non-zero when a step fails or a report lacks its line.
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

# slack LIB NAME ZS0_SETUP: worst setup and hold slack at one corner, ZS0's setup margin given
slack() {
    ZS0_SETUP_NS="$3" CORNER_LIB="$lib/$1" sta -no_init -exit sta_corner.tcl > "sta_$2.log" 2>&1 \
        || { cat "sta_$2.log"; exit 1; }
    "$root/flow/figures.sh" slack "sta_$2.log"
}
# the corners of flow/config.mk: slow ss -40 C 1.44 V (below VCTL's 1.52 V low in the package)
# with ZS0's setup margin of the ss corners, fast ff 100 C 1.95 V with ff_hot's
# (flow/constraint.sdc); the slow corner with ff_hot's margin too, as a figure
slow=$(slack sky130_fd_sc_hd__ss_n40C_1v44.lib slow 3.19)
fast=$(slack sky130_fd_sc_hd__ff_100C_1v95.lib fast 1.65)
slow_ff=$(slack sky130_fd_sc_hd__ss_n40C_1v44.lib slow_zs0_1p65 1.65)
echo "violations = $((drc + ant))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "slack_slow_zs0_1p65_ns = $slow_ff"

# The logic's power from VCTL, which the system bench leaves out (the logic runs in d_cosim and
# draws no current): tt, 1.80 V, 25 C, in service at its real rates. CLK 1 MHz; EPG every
# 500 ns (a vC peak every half period). Inputs, transitions a clock period: ZS0 and zcd_s 1 an
# EPG period; P8B 2 a CLK period (falls at 800 ns, rises at the next edge); TEND 2 a window
# (every 1.5 us); zcd_a and zcd_b 2 a window on their side (every 3 us); EN, TF, TMO, N1 static.
# OpenSTA propagates these through the netlist; the registers' own activity is its estimate.
cat > power.tcl <<TCL
read_liberty $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $res/6_final.v
link_design broadcoil_logic
read_spef $res/6_final.spef
create_clock -name clk -period 1000 [get_ports CLK]
create_clock -name epg -period 500 [get_ports EPG]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
set_power_activity -input_ports {ZS0 CMP[0]} -activity 1 -clock epg
set_power_activity -input_ports P8B -activity 2 -clock clk
set_power_activity -input_ports TEND -activity 1.3333 -clock clk
set_power_activity -input_ports {CMP[1] CMP[2]} -activity 0.6667 -clock clk
report_power -digits 6
TCL
sta -no_init -exit power.tcl > power.log 2>&1 || { cat power.log; exit 1; }
"$root/flow/figures.sh" power power.log
