# Review table

Each finding of the design review of the plan (Broadcoil design review: P1 and R1 to R11),
each case of the second review of the plan (S1, S2), and each finding of the review of the
first cut (F1 to F5, L1 to L8, in the second table, with the crossings), with the test or run
that covers it, what that run gave, and its status: **absent** (the run shows the fault
absent), **open** (the run is missing or incomplete), or **failing** (the run shows the fault).

Every figure here comes from the schematic, except those of the drawn comparator's own
configuration and of the runs named below as extracted (the *extracted sign-off run* and the
*extracted runs*), which simulate the drawn comparator extracted and the other blocks'
schematics. In the first table the circuit (`ip/`, `rtl/`) is the first cut's,
the same in every run named just below, except where a row names the clean-clone sign-off run
of e79b903 (reltol 1e-4 and untrimmed timers; its figures are in the README of that
commit), whose circuit has the window's state logic in SystemVerilog. Runs:

- *sign-off run*: `signoff run signoff/broadcoil.toml` (what `make test` runs) on a clean
  clone of commit 6102817, 2026-12-21: the offset bench (20 mismatch samples a corner) and
  the system bench (gear, reltol 1e-4, itl4 50, 50 us from a dead tank) at tt, ss_cold,
  ss_hot and ff_hot.
- *EN runs*: `make review-en-vcpeak` and `make review-en-ipeak` (the system bench at ff_hot,
  commit c5ff254, 2026-12-21): after 30 us, EN falls at the first rising edge of zcd_s (a vC
  peak), or 15 ns after the first window opens (the current peak), and rises 5 us later.
- *zcd_s offset run*: `make review-zcd-s-offset` (commit c5ff254, tt): the system bench with
  the + input of zcd_s 2 mV above the LA sense line (`tests/cases/zcd_s_offset_2mv.patch`,
  applied to a copy; calibration does not remove it).
- *N = 1 run*: `make review-n1` (tt) did not finish within the sign-off's 110 minutes; its deck
  (commit c5ff254) was run outside signoff to 36 us with the sign-off's ngspice settings.
- *glitch run*, *no-EMF run*: the system deck at tt on 2026-12-20 with iglitch = 30 mA (22 us)
  and with emf = 0 (50 us), outside signoff (`make review-glitch`, `make review-no-emf`).
- *block benches*: `make bench B=NAME CORNER=...` (plain ngspice decks) on 2026-12-20; the
  window bench again at tt and ss_cold on 2026-12-21.

| # | Finding | Test or run | Result | Status |
|---|---|---|---|---|
| P1 | S_R opened at each vC peak delivers nothing | The error model running both laws; the system bench running the chosen law (a window centred on every third current peak) | Clean-clone sign-off run of e79b903: eff_pct 76.5 / 75.3 / 74.1 / 71.8 % (tt / ss_cold / ss_hot / ff_hot), 23 windows in each 50 us run, none missed. The model is not built, so the two laws are not compared | open (model) |
| R1 | The power budget does not close at N = 1 | System bench at N = 3 (sign-off run) and at N = 1 (N = 1 run); sr_switch with sr_driver at each corner (`make bench B=sr_switch`) | N = 3: eff_pct 76.5 % at tt. N = 1: the power never settled in 36 us (mean into vBAT 769, -84 and 852 uW over 18-24, 24-30 and 30-36 us); 29 windows at uneven spacing, centred up to 238 ns early; the tank current fell to 17.6 mA peak; the worst cycle returned 80 % of its charge (median 1.2 %). sr_switch bench, tt / ss_cold / ss_hot / ff_hot: R_on LA-LB 0.207 / 0.210 / 0.301 / 0.211 ohm; charge from VCTL per open-close cycle 35.3 / 30.3 / 31.3 / 42.8 pC (1.10 / 1.04 / 1.08 / 1.21 x C_G V); G edges 0.45 to 0.94 ns | absent at N = 3 (the design); at N = 1 the fault shows, as the review expects |
| R2 | A pfet and S_R conduct together | System bench per window: overlap, both dead times, charge out of VBAT; a planted fault that drops the S_R-off sense must fail reverse_charge | Sign-off run: overlap at most 0.11 / 0.20 / 0.17 / 0.07 ns a window (tt / ss_cold / ss_hot / ff_hot); dead time S_R off to pfet on 0.27 to 0.63 ns; pfet off to S_R on -0.19 to -0.07 ns. Bridge bench (bench-timed windows), every corner: no overlap with gates as the measure (S_R: G > 0.35 V; pfet: VBAT - PG > 0.45 V); opening dead time 0.71 to 0.79 ns, closing 0.27 to 0.54 ns. The system bench's measure also counts a pfet conducting as a channel diode (pin above max(PIN, VBAT) - PG > 0.4 V with the gate at VBAT): by it S_R and a pfet overlap about 0.1 ns at each closing, while the pin commutes to S_R. The planted fault is not built | failing (a 0.1 ns commutation overlap at closing, by the stricter measure; reverse charge within its row) |
| R3 | S_R's turn-off charge pulls the pins below VSS and turns it back on | Bridge bench (`make bench B=bridge`): lowest pin voltage per window, S_R current 2 ns after its gate is off; system bench: lowest pin, time below -0.2 V a window | Bridge bench, tt / ss_cold / ss_hot / ff_hot: lowest pin -0.30 / -0.33 / -0.22 / -0.30 V, below -0.2 V for 0.15 / 0.19 / 0.21 / 0.13 ns a window (at the window start, while the ground nfet takes the current); S_R current 2 ns after gate off 0.009 / 0.013 / 0.019 / 0.039 mA (no turn-back-on). Sign-off run: lowest pin -0.35 / -0.29 / -0.29 V (ss_cold / ss_hot / ff_hot), below -0.2 V for at most 0.16 ns a window | failing (pins below -0.2 V for up to about 0.2 ns a window) |
| R4 | Windows at small current reverse the charge during ring-up; a glitch at the end of calibration | Reverse charge of every switching cycle from a dead tank at every corner (the sign-off run's reverse_pct takes the worst); a 50 ns, 30 mA glitch into LA as calibration ends (glitch run) | Clean-clone sign-off run of e79b903: worst cycle 0.40 / 0.37 / 0.33 / 0.52 % (tt / ss_cold / ss_hot / ff_hot). Glitch run (tt): the pulse made two zcd_s edges 24 and 78 ns after CAL_DONE; the hold-off and the period check held windows off until 18.73 us, when the tank carried 42 mA; worst reverse charge of its 3 cycles 0.22 %. The glitch was not run at the other corners | absent at tt (glitch); reverse charge within its row at every corner |
| R5 | Opening S_R to disable makes the pins fly | At ff_hot: EN falls at a vC peak and in a window at a current peak, rises 5 us later (EN runs); highest pin voltage | EN runs at ff_hot. At a vC peak: EN fell at 30.028 us, between windows, with S_R already closed; pins within -3.7 to +3.8 mV until EN rose; calibration again done 11.47 us after EN rose. In a window at the current peak: EN fell at 30.231 us with OPEN high; S_R's gate was back on 2.18 ns later; the pins, at 2.95 V in the window when EN fell, stayed at or below 0.38 V from 2 ns after S_R closed, lowest -0.016 V; calibration again done 11.27 us after EN rose. Neither run reached a window after re-enable within its 50 us (calibration and the 8-edge hold-off take about 16 us). The window bench shows RUN falling inside a window: OPEN fell within 0.38 to 0.58 ns | absent (S_R closes on disable; no run shows a window after re-enable) |
| R6 | Body-diode current goes to the substrate | nwell = max(PIN, VBAT) selector; drain-to-nwell junction charge per cycle (device model's junction current, forward part) | Sign-off run: at most 3e-8 / 5e-8 / 1.1e-6 / 2e-7 pC a cycle (tt / ss_cold / ss_hot / ff_hot). EN runs (ff_hot): at most 1.96e-7 pC a cycle; zcd_s offset run (tt): 2.97e-8 pC. Bridge bench: 2e-8 / 5e-8 / 7e-7 / 8e-8 pC (tt / ss_cold / ss_hot / ff_hot) | absent |
| R7 | Trimmed at one common mode, used at another | Offset bench: cal_sar's search through d_cosim, trip point at CM 0, +15, +30 mV, 20 samples a corner; system bench: pin CM at the vC peaks | Sign-off run: worst trimmed offset 0.72 / 0.65 / 0.69 / 0.57 mV (tt / ss_cold / ss_hot / ff_hot, 20 samples each), 0.76 mV worst at +15 and +30 mV; untrimmed sigma 2.2 mV. System bench, pin CM at the vC peaks: 0.32 / 0.34 / 0.46 / 0.34 mV (tt / ss_cold / ss_hot / ff_hot). Bridge bench: pin CM with S_R closed under 0.07 mV at every corner | absent |
| R8 | A fixed tau is a constant 75 mV load | Model sweep of EMF 50 to 300 mV (model not built); transistor runs at 100 and 250 mV; a run with no EMF (`make review-no-emf`) printing i_ctrl | No-EMF run (tt, 50 us): calibration done 11.5 us after EN, no window opened, highest pin 0.35 mV, control current 17.3 uA (mean of the last 12 us; comparators, window and drivers idle). The EMF runs at 100 and 250 mV were not run | open (model; EMF runs missing) |
| R9 | CI time | Each bench's measured time in the README; CI wall time | README, section Results: bench times. Clean-clone `.ci/run` of da7f16c (the drawn comparator extracted in the receiver): 30.9 minutes (the system bench 23.7 to 25.8 CPU-minutes a corner); of a6a3176: 31 minutes (the system bench 23.6 to 26.4 CPU-minutes a corner, four at once, the offset and bridge benches beside them); of 124dca0: 29.8 minutes; of e79b903: 47; the sign-off run of 6102817 took 100. Clean-clone `.ci/run` of 3d99c80 (the package in the system bench, the floor bench and its fault; about 155 CPU-minutes): 28.3 minutes. The plan aims at 30 minutes | absent: at the 30-minute aim (the system bench itself still over F1's 20 CPU-minutes) |
| R10 | The model cannot agree from offset, delay and R_on alone | The model with three inputs and with all | Model not built | open (model) |
| R11 | pfet off-leakage at ff_hot | diode_leak bench at ff_hot; the system bench's reverse_pct at ff_hot | diode_leak at ff_hot: 323 nA from VBAT, 0.065 % of the delivered charge (budget 0.5 %); sign-off run, reverse_pct at ff_hot: 0.52 % worst cycle (median 0.49 %) | absent |
| S1 | A hold-off on half-period length stops power at offsets the 2 mV row accepts | The window judges whole periods (rising edge to rising edge, 800 to 1200 ns), where a comparator offset cancels; a system run with 2 mV on zcd_s (zcd_s offset run) | zcd_s offset run (tt): eff_pct 75.8 % (679 uW), settled within 1.2 %, start-up 15.8 us, reverse charge 0.40 % worst, 22 windows in 50 us. The marks moved about 95 ns: windows came 1.41 and 1.60 us apart by turns, centred 35 ns after the current peak on average (63 ns worst). One window was missing at 27 us; its cause was the simulator, not the circuit (failure log, entry 38). Window bench, tt and ss_cold: a 700 ns period restarts the hold-off (10 edges), the side alternation is kept. T_q is a fixed delay, not ratiometric | absent at tt |
| S2 | cal_sar can miss a short EN low and finish with a wrong trim | EN low clears cal_sar at once (DONE, CAL, codes, search state); only the release is synchronised; the logic bench applies a 0.9 us EN low pulse between two clock edges during the search, with false comparator readings while they restart | Logic bench: failures = 0, unknown_outputs = 0; the planted fault (search turned the wrong way) makes it fail with 183 failures | absent |

## Review of the first cut (F1 to F5, L1 to L8) and the crossings

Runs named below, besides those above:

- *clean-clone sign-off run*: `.ci/run` (`make test`: `signoff run` on `signoff/broadcoil.toml`
  and `signoff/zcd.toml`) on a clean clone of commit a6a3176, 2026-12-21, schematic but for
  the drawn comparator's own configuration (extracted). System bench: gear, reltol 1e-3,
  bypass, 5 ns step cap, 50 us from a dead tank, the timers trimmed against CLK, the pads' ESD
  in the top, the board's supplies at the chip's pins; bridge bench with the package and the
  ESD; offset bench: 20 samples a corner. (Until commit a6a3176 the rows below cited the
  clean-clone run of e79b903: reltol 1e-4, untrimmed timers, no ESD.)
- *extracted sign-off run*: `.ci/run` on a clean clone of commit da7f16c, 2026-12-21, as the
  clean-clone sign-off run but with the drawn comparator extracted in every bench of
  `signoff/broadcoil.toml` (zcd's layout key), T_q 163 ns and the edge pulse 2 ns later.
- *extracted runs*: `signoff sim signoff/broadcoil.toml system --corner C` with zcd's layout key
  at the four corners, on copies of the working tree of 2026-12-21: with T_q 200 ns (commit
  c3750ac's circuit), with T_q 165 ns, and with T_q 163 ns and the edge pulse 2 ns later (the
  circuit of da7f16c); one run a corner, four at once.
- *step-control runs*: the system deck at tt with ngspice's step tolerance raised (`set
  xtrtol`), to 18.4 us with every node saved and to 50 us, on a copy of commit c3750ac with
  the edge pulse 2 ns later, 2026-12-21 (failure log 95 to 101).
- *speed runs*: the system deck at tt, first 14 us or 21 us or 50 us, as named in the failure
  log (entries 43 to 45), 2026-12-21.
- *range runs*: `make zcd-range`, `zcd-range-ss`, `zcd-range-ff` (20 samples each; search at
  one temperature and supply, offset measured with the held code at -20, 27, 85 C x 1.62,
  1.8, 1.98 V), `make zcd-edges` (80 samples), `make zcd-noise`, on the working tree of
  2026-12-21 (schematic).
- *bridge runs*: `make bench B=bridge` with the package and the pads' ESD, and a copy without
  the package, on the blocks as committed (schematic).
- *crossing runs*: `bash benches/run_block.sh BENCH CORNER` at ff_1v62_hot (ff, 1.62 V,
  85 C, passives low), ff_1v98_cold (ff, 1.98 V, -20 C, low), sf and fs (1.8 V, 27 C),
  ss_rc_low (ss, 1.62 V, 85 C, low) and ff_rc_high (ff, 1.98 V, -20 C, high), on the blocks
  of commit e79b903 (the window bench's failing crossings rerun on e79b903 itself).
- *tolerance runs*: the system deck of commit 3226a13 to 22 us at tt with its options varied,
  and to 50 us at the four corners with reltol 1e-3 (failure log 75 to 77), 2026-12-21.
- *trim runs*: the window bench with the timers trimmed against CLK (`bash
  benches/run_block.sh window CORNER`) at the four corners and the six crossings, on the
  working tree of 2026-12-21 that became commit a6a3176 (schematic).
- *interlock runs*: the bridge bench at tt, ss_cold and ff_hot on copies of commit 3226a13's
  blocks with the S_R-off sense (GOFF) dropped from the diodes' turn-on, with the diodes'
  gate-off sense (PGOFF) dropped from S_R's closing, and with CUT dropped from the diode's
  enable (the planted fault diode_cut_dropped), 2026-12-21 (failure log 78).
- *package runs*: the system deck with the package (1 nH, 0.1 ohm on VBAT, VCTL and VSS;
  `tests/cases/system_package.patch`, what `make review-package CORNER=...` runs) at the four
  corners, on the working tree of 2026-12-21 that became commit a6a3176 (the pads' ESD in
  the top, the timers trimmed; schematic).

| # | Finding | Test or run | Result | Status |
|---|---|---|---|---|
| F1 | One whole-receiver run costs 84 to 91 CPU-minutes a corner | The window's state logic as SystemVerilog in the one d_cosim instance (`rtl/window_ctl.sv`), the same deck timed before and after; the tolerances tried on the same deck (tolerance runs); each bench's time in the README | Speed runs at tt: the first 14 us took 523 s before and 227 s after the logic moved (8,204 and 7,311 points). Tolerance runs to 22 us at tt: 751 s at reltol 1e-4, 492 s at 1e-3 (29,316 and 15,166 points), the four windows' figures within a few tenths of a percent; trtol changed nothing; chgtol 1e-13 with reltol 1e-3 opened no window; a 20 ns cap read the power 2 to 3 % low (failure log 75 to 77). reltol 1e-3 over 50 us at the four corners: every row within 0.2 points of reltol 1e-4, the same 23 windows. Clean-clone sign-off run (reltol 1e-3, the timers trimmed, the pads' ESD in the top): the system bench took 23.6 to 26.4 minutes a corner (one core each, four at once beside the offset bench); CI wall time 31 minutes (47 before). Most points now sit at the edges of zcd_s and of the edge pulse (about 440 points in 30 ns around one edge). Step-control runs: ngspice holds trtol at 1 in any deck with XSPICE devices (the logic's bridges), so `.options trtol` never acted; at that bound the points are the truncation error of ordinary gate edges (about 170 at each zcd_s edge, 480 at each window, 30 at each zcd_a or zcd_b edge and CLK edge, and the 5 ns cap between), not a chattering node; raised with `set xtrtol` 2, 3 or 7, single steps of 0.6 to 2 ns jumped across S_R's closing and moved the reverse charge from 0.50 to 0.57 to 0.62 % at 18 to 22 CPU-minutes (failure log 96 to 99); the same 50 us run at tt took 25.2 and 19.2 CPU-minutes with equal points as the machine's load changed (101). With the drawn comparator extracted in the receiver and the edge pulse 2 ns later: 26.3 to 28.4 CPU-minutes a corner in the extracted runs (four at once; 42,390 to 45,347 points), 23.7 to 25.8 in the extracted sign-off run (CI wall time 30.9 minutes), against 23.6 to 26.4 in the clean-clone sign-off run (42,400 points at tt) | failing: over the 20 CPU-minute aim; the looser step controls that would reach it step over S_R's closing |
| F2 | ss_cold lost its windows; a row once met parked in pending | The window's flip-flops out of the matrix (they flipped in cut steps); one short period costs one window, two in a row restart the hold-off; the system bench prints missed windows and hold-off restarts after the first window | Extracted sign-off run: missed windows 0 / 0 / 0 / 0, hold-off restarts 0 / 0 / 0 / 0, efficiency 76.0 / 75.4 / 74.3 / 70.9 %. Clean-clone sign-off run: missed windows 0 / 0 / 0 / 0, hold-off restarts 0 / 0 / 0 / 0 (tt / ss_cold / ss_hot / ff_hot); efficiency 76.2 / 76.2 / 74.2 / 71.2 %. Logic bench: one short period keeps the hold-off and costs one window, two restart it (window_ctl_tb, cases 2 and 3) | absent: every row met at every corner |
| F3 | The pin devices are driven past their rating | System bench prints each pin device's largest VDS, VGS, VGD and its ns a window above 1.95 V and 2.2 V; the bridge bench the same, with the package | Extracted sign-off run, largest across the pin devices (tt / ss_cold / ss_hot / ff_hot): 2.81 / 2.74 / 2.52 / 2.85 V, above 2.2 V for at most 0.78 / 1.18 / 1.01 / 0.66 ns a window. Clean-clone sign-off run, largest across the pin devices (tt / ss_cold / ss_hot / ff_hot): 2.81 / 2.73 / 2.52 / 2.85 V (a ground-pair nfet's VGD; S_R and the clamp near it), above 2.2 V for at most 0.78 / 1.18 / 1.02 / 0.65 ns a window; pins -0.34 to 2.79, -0.36 to 2.71, -0.29 to 2.48, -0.30 to 2.83 V, lower than the 3.05 V of the run of e79b903 (two system runs at tt with the package on commit 3226a13 at reltol 1e-3: adding the pads' ESD alone took the pins' peak from 3.08 to 2.92 V). With the package (package runs) the pins reach 2.97 / 2.95 / 2.71 / 3.04 V. A hold level on the armed pfet's gate brought the pins to 2.28 V (tt) and 2.37 V (ff_hot) in the bridge bench, but broke the bridge at ss_cold (33 %) and cost 3 points at ff_hot: reverted (failure log 49 to 53). The cause stands: the pin rises at about 4 V/ns (24 mA into about 6 pF) and the pfet's gate is on 0.3 to 0.8 ns after S_R opens; at ff_hot vBAT is 1.98 V, so every device across the supply sits above 1.95 V all the time | failing |
| F4 | The benches feed the chip from ideal supplies | The bridge bench with a package model (1 nH, 0.1 ohm on VBAT, VCTL, VSS) and the pads' ESD on LA and LB (`ip/esd.spice`), now a sign-off bench with the project's row bridge_reverse_charge at every corner; the pads' ESD in the receiver's top; the system bench with the package (package runs); the system bench prints VCTL's droop, vBAT at the chip and the chip's ground bounce | Clean-clone sign-off run: bridge_reverse_charge 0.55 / 0.53 / 0.48 / 0.62 % (at most 2; tt / ss_cold / ss_hot / ff_hot); the system bench (ESD in the top, no package) efficiency 76.2 / 76.2 / 74.2 / 71.2 %. Package runs: efficiency 75.8 / 75.7 / 73.9 / 70.7 %, reverse charge 0.58 / 0.54 / 0.49 / 0.66 %, 23 windows, none missed; VCTL droops 145 / 98 / 103 / 199 mV below vBAT, vBAT at the chip swings 1.18-2.28 / 1.15-2.13 / 1.13-1.96 / 1.33-2.35 V, the chip's ground moves 266 / 191 / 200 / 303 mV; about 45 CPU-minutes a corner against about 26 without the package, so the sign-off's system deck keeps the board's supplies at the chip's pins. 108 pF of MIM on VBAT held vBAT at the chip within 1.72 to 1.89 V in the bridge bench but read 3.8 % reverse charge: not taken | absent in the package runs (every row met); since commit 3d99c80 the sign-off's system bench has the package (G1 below) |
| F5 | The trim is found at one temperature and supply and used across the range | Range runs; and recalibration in service: cal_sar searches again every 8,192 clocks (8.2 ms) | Range runs, worst held-code residual over 20 samples: search at tt 27 C 1.22 mV; at -20 C 1.92 mV; at 85 C 1.22 mV; at 1.62 V 1.37 mV; at 1.98 V 1.22 mV; ss search at -20 C 2.03 mV (one sample, at 85 C and 1.98 V); ss at 85 C 1.17 mV; ff at 85 C 1.22 mV. Supply moves the residual by at most 0.15 mV. Logic bench: the search runs again 8,192 clocks after DONE and finds the moved offsets (cal_sar_tb). The receiver was not simulated through a recalibration (over 8 ms) | absent by design in the logic; not simulated in the receiver |
| L1 | S_R and a pfet overlap 0.07 to 0.19 ns at each closing; the interlock fault is unbuilt | System bench's dead times by the channel-diode measure; the interlock slips in the bridge bench (interlock runs); a planted fault | Clean-clone sign-off run, pfet off to S_R on: -0.11 / -0.20 / -0.16 / -0.07 ns (negative: overlap of a pfet still conducting as a channel diode). Interlock runs: the slip the review names (GOFF dropped from the diodes' turn-on) moved nothing (80.57 against 80.55 %, reverse 0.548 against 0.547 % at tt; 0.530 and 0.686 % at ss_cold and ff_hot): the pin-high sense already waits for S_R to be off. PGOFF dropped from S_R's closing moved nothing either (0.522 / 0.516 / 0.668 %). CUT dropped from the diode's enable read 3301 % at tt: planted as diode_cut_dropped, which fails bridge_reverse_charge at every corner (1784 to 17567 %) | the named slip cannot fail a row here (runs); the planted fault is caught |
| L2 | No noise estimate of the comparator | `.noise` at the trip point (`benches/zcd_noise.sp`), input-referred, 1 kHz to 23 MHz (the decision time on a 40 uV/ns ramp); an estimate: ngspice has no periodic noise analysis | 262 / 230 / 307 / 303 uV rms (tt / ss_cold / ss_hot / ff_hot); half a code plus three sigma 1.43 / 1.26 / 1.63 / 1.64 mV, within 2 mV. With a 100 MHz band (the 20 mV step's delay) 572 to 685 uV, and 2.76 mV at ss_hot | estimate within budget at the slow-ramp band, over it at 100 MHz |
| L3 | zcd_a and zcd_b are enabled later than the search assumes | All three comparators are enabled by EN together; the offset bench enables its comparator with cal_sar's EN | Design: `ip/broadcoil.spice`; the offset bench represents all three | absent |
| L4 | The control current leaves out the pfet gate drive from VBAT | Efficiency is net of it; i_ctrl is VCTL alone; the bridge bench (in the sign-off) prints the diodes' gate drive from VBAT, the mean channel current of both last-stage pull-ups | Bridge bench, `signoff sim signoff/broadcoil.toml bridge` on the working tree of 2026-12-21 (commit 3adcce8 plus that print), tt / ff_hot: 5.9 / 6.5 uA, 1.39 / 1.66 % of the current delivered into vBAT; with it the control draws about 53 uA at tt (47.1 uA from VCTL in the clean-clone sign-off run), within the 230 uA row | absent: measured, within the row with it, and net in the efficiency |
| L5 | Pins below -0.2 V forward-bias the n+ drains | System and bridge benches: lowest pin and its time below -0.2 V; guard rings asked for in the blocks' comments | Clean-clone sign-off run: lowest pin -0.34 / -0.36 / -0.29 / -0.30 V, below -0.2 V for at most 0.15 / 0.18 / 0.15 / 0.15 ns a window. Guard rings are noted beside the ground pair, S_R, the clamp and the ESD; only the comparator is drawn | failing |
| L6 | cal_time at ss_cold is a valid figure | Clean-clone sign-off run | t_cal_us 11.5 us at every corner, ss_cold included (a valid run: every row met there) | absent |
| L7 | The clamp loop oscillated once near its trip point | Output edges per slow crossing (1.2 uV/ns) in the offset bench, 80 samples (`make zcd-edges`) | crossing_edges = 1 in all 80 samples; trimmed offset worst 0.717 / 0.643 / 0.719 / 0.605 mV | absent |
| L8 | Windows centre 14 to 28 ns after the current peak | System bench's window centre, now against the free current peak (fitted over the 400 ns before each window: the largest \|i\| sat at the opening of every early window, so the earlier measure read about half the window, failure log 93); T_q set for the drawn comparator's delays | Clean-clone sign-off run (schematic comparator), the new measure on its waveforms: -0.3 / +13.9 / -3.8 / -11.7 ns (tt / ss_cold / ss_hot / ff_hot; the earlier measure read 14.6 / 17.5 / 14.2 / 14.5). Extracted runs, T_q 200 ns: +36.4 / +60.1 / +34.4 / +20.9 ns, efficiency 73.8 / 71.6 / 72.3 / 69.7 %; T_q 165 ns: -0.1 ns at tt, 76.0 %. Extracted sign-off run (T_q 163 ns): -0.4 / +25.4 / -1.2 / -16.4 ns, efficiency 76.0 / 75.4 / 74.3 / 70.9 %. The spread over the corners is the comparator's delay over process and temperature (zcd step delay 5.3 to 8.5 ns against 3 ns on the schematic; its slow crossing about 35 ns later extracted, failure log 92 and 94) | centred at tt; ss_cold late and ff_hot early by the comparator's spread (open) |
| X1 | Crossings (each block's shortest bench outside the sign-off's corners) | Crossing runs; trim runs | Met at every crossing: sr_switch (R_on 0.153 to 0.301 ohm, drive 1.08 to 1.15 C_G V, edges within 0.86 ns), ground_pair (0.50 to 0.98 ohm), diode_leak (at most 0.040 % of delivered charge), sr_latch (no truth-table error), zcd_trim (LSB 1.17 to 1.39 mV, monotonic), zcd_mismatch (sigma 2.05 to 3.14 mV), the bridge's reverse charge (0.41 to 0.59 %). The window, mended by its timers trimmed against CLK (trim runs, failure log 85 to 88): every window opens at the four corners and six crossings (trim code 4 to 26), T_q within -0.6 to +2.7 % of 200 ns, tau within -7.7 to +9.5 % of its law, P8B tripping at 814 to 828 ns and TMO at 1209 to 1234 ns after a rising edge. Still failing: the comparator's rising delay on 40 uV/ns is 47.3 ns at sf (40; failure log 66); the bridge's largest terminal voltage is 3.16 V at ff_1v98_cold (F3) | failing (zcd at sf, F3): listed, not mended; the window mended |

## Review of the closed corners (G1 to G5, M1 to M7, D1)

Runs named below:

- *merged runs*: `signoff sim signoff/broadcoil.toml BENCH --corner C` on the working tree of
  commit 3d99c80, 2026-12-22 (the drawn comparator extracted, the other blocks'
  schematics): the system bench (now with the package) at the four corners and at tt with CLK
  high for 30 and 70 % of its period, the bridge and floor benches at the four corners, the
  flow and logic benches. Each system run 22 to 24 CPU-minutes, six at once. The clean-clone
  `.ci/run` of 3d99c80 (28.3 minutes, green) gave the same figures for every row, and caught the
  three planted faults (window_floor_dropped: 2.39 to 19.8 % at the four corners).
- *package design runs*: the bridge bench and `make review-package` (the system bench with the
  package, then a review case) at the four corners, on the power path's working trees of
  2026-12-22 (commit 028f9c4 for the package runs), before the window's floor and the
  whole-period calibration ramp were merged.
- *duty runs*: the window bench (`bash benches/run_block.sh window CORNER`, with clk_duty set)
  and the system bench at tt, on the clock's working trees of 2026-12-22 (commits 40640e6 to
  ce39c02), before the package and the floor were merged.
- *floor runs*: the floor bench and the system bench at tt with the carrier removed from 25 to
  45 us (run to 80 us) and at EMF 50, 80 and 100 mV (`make review-low-current`), on the floor's
  working tree of 2026-12-22 (commit b7e45e8), before the package and the damped decoupling
  were merged: the system bench then had the board's supplies at the chip's pins.
- *sweep runs*: `make -j2 sweep-coil-clock` (the system bench at tt, coil 3.0 to 4.5 ohm, CLK
  high 45 to 55 %, eight runs) on commit 028f9c4's circuit, without the package.

| # | Finding | Test or run | Result | Status |
|---|---|---|---|---|
| G1 | In its package vBAT at the chip swings by half a volt; undamped decoupling rang the battery current below zero | Damped decoupling in its own block (`ip/supply_decap.spice`): VBAT 1.0 nF of stacked MIM through 2 ohm; VCTL 108 pF direct and 432 pF through 3 ohm (about 0.36 mm2 of MIM); the bridge bench (package, ESD, the decoupling) at the four corners; the system bench with the package at the four corners, now the sign-off's system bench | Merged runs, tt / ss_cold / ss_hot / ff_hot: bridge_reverse_charge 0.030 / 0.025 / 0.023 / 0.358 % (0.55 / 0.53 / 0.48 / 0.62 % before, without VBAT decoupling); system bench with the package: efficiency 75.6 / 74.6 / 73.6 / 70.5 %, reverse charge 0.37 / 0.16 / 0.13 / 1.45 % worst cycle, every row met, 23 windows, none missed; vBAT at the chip 1.75-1.96 / 1.57-1.80 / 1.56-1.76 / 1.93-2.10 V, at most 143 / 158 / 118 / 105 mV from the board's rail (aim 0.1 V: not reached), VCTL at most 81 / 53 / 58 / 107 mV from it, the chip's ground 87 / 61 / 67 / 111 mV. At ff_hot the worst cycle's 1.45 % is charge drawn back through the VBAT pin for about 40 ns after S_R closes, while VCTL draws 10.6 mA from the same rail (failure log 108; not mended, within the row). Cost (package design runs): 13.1 / 14.9 / 12.3 / 12.5 CPU-minutes with the package against 12.3 without at tt, 53,299 against 44,454 time points (1.20 times): the package bench replaced the bench without it in the sign-off | absent (the 0.1 V aim for the supplies at the chip not reached) |
| G2 | A clock whose duty cycle is off 50 % stops every window | The calibration ramp timed over a whole CLK period (rising edge to rising edge, 596 fF); window bench at the four corners and at 10 to 90 % high time; system bench at tt with CLK high for 30 and 70 % (`make review-duty`, `make review-window-duty`) | Duty runs, window bench: trim code 12 / 9 / 9 / 15, T_q 200.3 / 209.8 / 203.4 / 196.9 ns, tau 31.5 / 34.1 / 32.4 / 30.9 ns (tt / ss_cold / ss_hot / ff_hot), every window open; at 10, 30, 70 and 90 % high time (tt, ss_cold) and 30 and 70 % (ff_hot) the same code, T_q and tau within 0.1 ns of the 50 % run; before the change, 30 % searched to code 31 and no window opened. Merged runs, system bench at tt: at 30 % and 70 % every row met, 23 windows, none missed, centres -2.9 and -2.7 ns against -2.6 ns at 50 % (T_q within 0.3 ns of the 50 % run), efficiency 75.63 and 75.62 % against 75.59 %, reverse charge 0.37 % each. cal_time 11.5 us at every corner. At ff_hot the timers run one code step shorter than with the half-period ramp (T_q -1.8 %; failure log 111) | absent |
| G3 | Windows at small tank current drive charge back from the battery | The window's current floor: zcd_a and zcd_b across S_R with their trip two codes up once calibrated; a window opens only if the armed side's comparator reads the current's direction when T_q ends, and a refused window stays refused until its arm clears; the floor bench (decaying tank, no carrier) with the project's row floor_reverse_charge at every corner and the planted fault window_floor_dropped; the system bench with the carrier removed and at low EMF (`make review-low-current`) | Merged runs, floor bench: worst window 0.28 / 0.23 / 0.27 / 0.37 % (tt / ss_cold / ss_hot / ff_hot). Floor runs: floor bench windows refused at 4.9 to 11.9 mA and opened at 11.7 mA and above (the four corners); the fault at tt opened windows at 21.0, 11.7 and 4.7 mA, returning 0.59, 1.37 and 10.75 %. System bench at tt: carrier removed 25 to 45 us, run to 80 us: 27 windows, one in the gap (at 22.1 mA, 0.7 us after the carrier went), none below 22.1 mA, worst 0.56 %, windows back 5.74 us after the carrier returned (one hold-off restart), every run finished; EMF 100 mV: 17 windows at 15.8 to 27.7 mA, worst 0.89 %, 302 uW into the battery (75.8 % of its own P_O'; 156 uW in the review's run without the floor); EMF 80 mV: 12 windows at 15.1 to 22.2 mA, worst 0.96 %, 158 uW (the review's run: -15 uW); EMF 50 mV: one window (14.7 mA, 1.01 %), and the battery gives 37 uW net, the receiver's own 20.8 uA with no windows to cover it. Every window in these runs delivered more than it returned and drew (at least 307 pC net). Merged runs (the same four cases at tt on the working tree of 3d99c80, with the package and the damped decoupling; *G3 merged runs*): carrier gap: 27 windows (6 before, 1 in the gap, 20 after), none opening below 22.3 mA, worst 0.54 %, each leaving at least 538 pC, windows back 5.74 us after the carrier returned (one hold-off restart), efficiency 75.2 % over the last 12 us, the run finished; EMF 100 mV: 16 windows at 16.1 mA and above, worst 1.46 %, at least 344 pC each, 341 uW from the first window on (75.2 % of its own P_O'); EMF 80 mV: 12 windows at 14.8 mA and above, worst 1.78 %, at least 301 pC each, 58.1 % of its own P_O'; EMF 50 mV: one window at 14.7 mA, 1.81 %, 299 pC, and the battery gives 37 uW net (its idle 20.8 uA). With the package the weak-EMF windows return more (1.46 to 1.81 % against 0.89 to 1.01 %), within the 2 % row; not traced. Not built: the pfet's release by its own zero-current sense inside a window (zcd_a and zcd_b now sense across S_R, which the window opens); CUT releases it at tau, and the floor keeps every opened window above the 5.7 mA a window takes | absent for the windows; open: net battery drain at EMF 50 mV (the receiver's idle current with no carrier worth taking: the plan's sleep without a carrier), and the release by the pfet's own sense |
| G4 | The pin-high sense node follows the pin to 2.8 V | A 20 um lvt nfet in series with the sense pfet, its gate on VCTL (active_diode); every device with a terminal on a pin, a sense line or SN printed by the bridge and system benches (sense pfet, SN limiter and load, XA1, nwell selector, main pfets, ground pair, S_R, clamp, ESD, the comparators' input switches) | Merged runs, system bench: XA1's gate (SN) at most 1.17 / 0.93 / 1.02 / 1.43 V (2.73 V before); the SN limiter at most 1.80 V (ss_cold); the sense pfet 2.18 / 2.07 / 1.96 / 2.32 V; the comparators' input switches 2.18 / 2.02 / 1.96 / 2.33 V (above 2.2 V for at most 0.22 ns a window at ff_hot). The limit cost turn-on time: opening dead time 0.42-0.78 / 0.37-0.71 / 0.37-0.70 / 0.47-0.88 ns in the system bench (0.77 to 1.13 ns in the bridge bench; plan 0.2 to 0.8; failure log 105) | absent for SN; the opening dead time over 0.8 ns at ff_hot |
| G5 | The ground pair is not the specification's device | nfet_01v8 at 1.2 mm; the ground_pair bench at the four corners; the bridge and system benches | ground_pair bench: R_on 0.64 / 0.68 / 0.91 / 0.71 ohm (tt / ss_cold / ss_hot / ff_hot; 1.08 mm gave 1.0075 ohm at ss_hot, failure log 102); off-leakage at ff_hot 6 nA (6.9 uA for the lvt pair). Rows: merged runs above | absent |
| F3 | (first review, continued) Pins and pin devices above 2.2 V | Three attempts, each with bridge runs at the four corners (failure log 106): the damped decoupling (kept), an nfet-follower soft turn-off of the main pfet (reverted), a 1 mm lvt pfet clamp from each pin to VBAT (reverted: its leakage read 100 % reverse charge at ff_hot) | Merged runs, system bench: largest device voltage 2.84 / 2.76 / 2.55 / 2.88 V (a ground-pair nfet's VGD), above 2.2 V for at most 0.83 / 1.27 / 1.10 / 0.71 ns a window; pins -0.38 to 2.82, -0.40 to 2.74, -0.33 to 2.52, -0.34 to 2.86 V. The pin is caught at both window edges by the off pfet's channel, at its gate plus \|Vtp\| plus the overdrive for about 20 mA, about 0.9 V above vBAT; a clamp under 2.2 V at ff_hot (vBAT 1.98 V) would have to pass 24 mA within 0.2 V of vBAT and not leak | failing, after three recorded attempts |
| M1 | The logic's supply is left out of i_ctrl and the efficiency | The flow bench prints OpenSTA's power of the routed logic at tt at its real rates (CLK 1 MHz, EPG every 500 ns; activities in `flow/run.sh`) | Merged runs, flow bench: 10.99 uW, 6.1 uA, 1.23 % of P_O'. With it, at tt: control current 50.9 + 6.1 = 57.0 uA (row: 230), efficiency about 75.6 - 1.2 = 74.4 % | absent (measured and stated) |
| M2 | The pads' pin-to-VBAT diode is forward biased at every window start | The bridge and system benches print its forward charge per window of its own side (the bridge bench had halved it: failure log 107); a layout note in `ip/esd.spice` | Merged runs, system bench: at most 12.7 / 22.5 / 27.3 / 9.3 pC a window (tt / ss_cold / ss_hot / ff_hot), against about 600 pC delivered. The layout is not drawn | absent as a figure; the layout note stands unbuilt |
| M3 | The flow's constraints assume 3 ns of ZS0 setup and a 1.60 V slow corner | Slow corner ss, -40 C, 1.44 V (below VCTL's 1.52 V low in the package); each corner takes the ZS0 setup measured at its analog corners (3.19 ns slow, ss_cold; 1.65 ns fast, ff_hot); P8B's hold budget 1.0 ns from the window bench | Merged runs, flow bench: 0 violations, slack 0.1135 ns slow, 0.1322 ns fast; with 1.65 ns at the slow corner too, -0.2038 ns (printed as slack_slow_zs0_1p65_ns; six variants tried, failure log 113). Merged system runs: ZS0 setup at least 2.11 / 3.20 / 3.37 / 1.64 ns | absent with each corner's own margin; 1.65 ns at the slow corner not closed |
| M4 | The layout tests skip without klayout.db | `tests/test_layout.py` fails at collection without the module | A copy without klayout.db: 1 error (before: 1 skipped) | absent |
| M5 | The system deck stopped at a pad diode's internal node at nearby bench values | Sweep runs (coil 3.0 to 4.5 ohm, CLK 45 to 55 %); the step size printed (step_min_ps, steps_under_1ps) | Sweep runs: all eight finished, 23 windows each, reverse charge 0.10 to 0.39 %; the smallest steps 0.02 to 0.51 ps. The circuit of 11ff92b at CLK 55 % also finished here. But a duty run (tt, CLK 70 %, commit 40640e6) stopped at 30.2 us at xdut.xesb.xdn.a1, and the floor bench without its floor stopped at the same node at a window opening below 1 mA (failure log 112, 118). No run shows the cause; not mended. Merged runs (working tree of 3d99c80, with the package): the 70 % run finished, and the sweep's two far corners, coil 4.5 ohm with CLK at 45 % and 3.0 ohm with 55 %, finished with every row met (23 windows each, reverse charge 1.07 and 0.31 %, efficiency 72.3 and 75.8 % of each coil's own P_O'; smallest steps 0.13 and 0.006 ps) | failing (open: the cause is not shown) |
| M6 | The netlists' comments are long narratives | Style pass, with the error model | Not done | open |
| M7 | The drawn comparator is wire-dominated | Shorter D2, X and Y nodes in `layout/zcd.py` | Not done: the floor (G3) does not need zcd_a and zcd_b within tau | open |
| D1 | Pin table: EN at power-up, the IBIAS source, the pins' low end | Read: EN is the logic's only reset; IBIAS sits at VSS while EN is low; the pin figures in the README's Results | The pin table states each | open (no run with capacitance on IBIAS) |
