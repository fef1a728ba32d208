# Review table

Each finding of the design review of the plan (Broadcoil design review: P1 and R1 to R11)
and each case of the second review of the plan (S1, S2), with the test or run that covers
it, what that run gave, and its status: **absent** (the run shows the fault absent),
**open** (the run is missing or incomplete), or **failing** (the run shows the fault).

Every figure here comes from the schematic (no layout is drawn yet). Runs named:

- *sign-off run*: `signoff run signoff/broadcoil.toml` on a clean clone of commit f3dbc97
  (2026-12-20): its offset bench at every corner. Its system bench at the four corners had
  not finished when this table was written.
- *system deck at tt*: `benches/system.sp` at tt (gear, reltol 1e-4, 50 us from a dead
  tank) run on 2026-12-20 outside signoff, on the design just before f3dbc97 (second-round
  comparator without the half-unit trim cell; search without settling clocks). The glitch
  and EN runs below are the same deck on f3dbc97's blocks, shortened, also outside signoff.
- *block benches*: `benches/run_block.sh BENCH CORNER` (plain ngspice decks), run on
  2026-12-20 on the committed blocks.
- *window bench*, *zcd benches*: the decks `benches/window.sp`, `zcd_delay.sp`,
  `zcd_trim.sp`, `zcd_mismatch.sp`, run on 2026-12-20 at the corners named, on the committed
  blocks.

| # | Finding | Test or run | Result | Status |
|---|---|---|---|---|
| P1 | S_R opened at each vC peak delivers nothing | The error model running both laws; the system bench running the chosen law (a window centred on every third current peak) | System bench, sign-off run: eff_pct 76.2 % at tt (system deck at tt); the other corners not yet run on the system deck. The model is not built, so the two laws are not compared | open (model) |
| R1 | The power budget does not close at N = 1 | System bench at N = 3 (sign-off run) and at N = 1 (`make review-n1`); sr_switch with sr_driver at each corner (`make bench B=sr_switch`) | N = 3: eff_pct 76.2 % (system deck at tt) at tt. N = 1: not run. sr_switch bench, tt / ss_cold / ss_hot / ff_hot: R_on LA-LB 0.207 / 0.210 / 0.301 / 0.211 ohm; charge from VCTL per open-close cycle 35.3 / 30.3 / 31.3 / 42.8 pC (1.10 / 1.04 / 1.08 / 1.21 x C_G V); G edges 0.45 to 0.94 ns | open (N = 1 run missing) |
| R2 | A pfet and S_R conduct together | System bench per window: overlap, both dead times, charge out of VBAT; a planted fault that drops the S_R-off sense must fail reverse_charge | Sign-off run: system deck at tt: dead time S_R off to pfet on 0.35 to 0.60 ns; pfet off to S_R on -0.10 ns (0.11 ns of overlap a window at the closing); reverse charge 0.40 % worst. Bridge bench (bench-timed windows), every corner: no overlap with gates as the measure (S_R: G > 0.35 V; pfet: VBAT - PG > 0.45 V); opening dead time 0.71 to 0.79 ns, closing 0.27 to 0.54 ns. The system bench's measure also counts a pfet conducting as a channel diode (pin above max(PIN, VBAT) - PG > 0.4 V with the gate at VBAT): by it S_R and a pfet overlap about 0.1 ns at each closing, while the pin commutes to S_R. The planted fault is not built | failing (0.1 ns commutation overlap at closing, by the stricter measure; reverse charge stays under 0.6 %) |
| R3 | S_R's turn-off charge pulls the pins below VSS and turns it back on | Bridge bench (`make bench B=bridge`): lowest pin voltage per window, S_R current 2 ns after its gate is off | tt / ss_cold / ss_hot / ff_hot: lowest pin -0.30 / -0.33 / -0.22 / -0.30 V, below -0.2 V for 0.15 / 0.19 / 0.21 / 0.13 ns a window (at the window start, while the ground nfet takes the current); S_R current 2 ns after gate off 0.009 / 0.013 / 0.019 / 0.039 mA (no turn-back-on) | failing (pin below -0.2 V for up to 0.21 ns a window) |
| R4 | Windows at small current reverse the charge during ring-up; a glitch at the end of calibration | Reverse charge of every switching cycle from a dead tank at every corner (sign-off run, reverse_pct takes the worst); a 50 ns, 30 mA glitch into LA as calibration ends (`make review-glitch`) | Sign-off run: system deck at tt: 0.40 % worst of 25 cycles from a dead tank, windows starting after the 8-edge hold-off; the other corners not yet run. Glitch run (the system deck at tt with iglitch = 30 mA, 22 us, run on 2026-12-20 on the committed blocks, outside signoff): the pulse made two zcd_s edges 24 and 78 ns after CAL_DONE; the hold-off and the period check held windows off until 18.73 us, when the tank carried 42 mA; worst reverse charge of its 3 cycles 0.22 %. Not run at the other corners | absent at tt (glitch); reverse charge per the sign-off run |
| R5 | Opening S_R to disable makes the pins fly | At ff_hot: EN falls at a vC peak and in a window at a current peak, rises 5 us later (`make review-en-vcpeak`, `review-en-ipeak`); highest pin voltage, device voltages | At ff_hot: not run (the make targets were started and stopped to leave the cores to the sign-off run). At tt, the system deck with t_off = 30.765 us (37 us, run on 2026-12-20 outside signoff): EN fell 0.5 us after a window (the window times had moved with the calibration's four settling clocks, so the fall did not land in a window); afterwards S_R's gate stayed at 1.8 V and the pins within 3.7 mV of VSS until EN rose again at 35.77 us. The window bench shows RUN falling inside a window: OPEN fell within 0.3 to 0.58 ns | open (ff_hot runs, and a fall inside a window in the system, missing) |
| R6 | Body-diode current goes to the substrate | nwell = max(PIN, VBAT) selector; drain-to-nwell junction charge per window | Bridge bench: forward drain-junction charge per cycle 2e-8 / 5e-8 / 7e-7 / 8e-8 pC (tt / ss_cold / ss_hot / ff_hot). The system bench does not print it yet | open (system figure missing) |
| R7 | Trimmed at one common mode, used at another | Offset bench: cal_sar's search through d_cosim, trip point at CM 0, +15, +30 mV, 20 samples a corner; system bench: pin CM at the vC peaks | Sign-off run: worst trimmed offset 0.72 / 0.65 / 0.69 / 0.57 mV (tt / ss_cold / ss_hot / ff_hot, 20 samples each), 0.76 mV worst at +15 and +30 mV; untrimmed sigma 2.2 mV. System bench, pin CM at the vC peaks: 0.35 mV (system deck at tt). Bridge bench: pin CM with S_R closed under 0.07 mV at every corner | absent |
| R8 | A fixed tau is a constant 75 mV load | Model sweep of EMF 50 to 300 mV (model not built); transistor runs at 100 and 250 mV; a run with no EMF (`make review-no-emf`) printing i_ctrl | No-EMF run (`make review-no-emf`, tt, 50 us): calibration done 11.5 us after EN, no window opened, highest pin 0.35 mV, control current 17.3 uA (mean of the last 12 us; comparators, window and drivers idle) | open (model; EMF runs at 100 and 250 mV not run) |
| R9 | CI time | Each bench's measured time in the README; CI wall time | README, section Results: bench times; sign-off run: over 70 minutes (its system bench alone) | open: the system bench takes about an hour a corner, over the 12 CPU-minute budget |
| R10 | The model cannot agree from offset, delay and R_on alone | The model with three inputs and with all | Model not built | open (model) |
| R11 | pfet off-leakage at ff_hot | diode_leak bench at ff_hot; the system bench's reverse_pct | diode_leak at ff_hot: 323 nA from VBAT, 0.065 % of the delivered charge (budget 0.5 %); sign-off run reverse_pct at ff_hot: not yet run | absent in the leakage bench; system figure at ff_hot open |
| S1 | A hold-off on half-period length stops power at offsets the 2 mV row accepts | The window judges whole periods (rising edge to rising edge, 800 to 1200 ns), where a comparator offset cancels; a system run with about 2 mV on zcd_s | Window bench, every corner: a 700 ns period restarts the hold-off (10 edges), the side alternation is kept. The system run with 2 mV on zcd_s is not built (it needs a copy of the top with a source in the sense line). T_q is a fixed delay, not ratiometric | open (system run missing) |
| S2 | cal_sar can miss a short EN low and finish with a wrong trim | EN low clears cal_sar at once (DONE, CAL, codes, search state); only the release is synchronised; the logic bench applies a 0.9 us EN low pulse between two clock edges during the search, with false comparator readings while they restart | Logic bench: failures = 0, unknown_outputs = 0; the planted fault (search turned the wrong way) makes it fail with 183 failures | absent |
