# Review table

Each finding of the design review of the plan (Broadcoil design review: P1 and R1 to R11)
and each case of the second review of the plan (S1, S2), with the test or run that covers
it, what that run gave, and its status: **absent** (the run shows the fault absent),
**open** (the run is missing or incomplete), or **failing** (the run shows the fault).

Every figure here comes from the schematic (no layout is drawn yet). The circuit (`ip/`,
`rtl/`) is the same in every run named below; the benches changed as each run says. Runs:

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
| P1 | S_R opened at each vC peak delivers nothing | The error model running both laws; the system bench running the chosen law (a window centred on every third current peak) | Sign-off run: eff_pct 76.5 % at tt, 74.1 % at ss_hot, 71.2 % at ff_hot; not settled at ss_cold (a simulator artifact, failure log entry 38). The model is not built, so the two laws are not compared | open (model) |
| R1 | The power budget does not close at N = 1 | System bench at N = 3 (sign-off run) and at N = 1 (N = 1 run); sr_switch with sr_driver at each corner (`make bench B=sr_switch`) | N = 3: eff_pct 76.5 % at tt. N = 1: the power never settled in 36 us (mean into vBAT 769, -84 and 852 uW over 18-24, 24-30 and 30-36 us); 29 windows at uneven spacing, centred up to 238 ns early; the tank current fell to 17.6 mA peak; the worst cycle returned 80 % of its charge (median 1.2 %). sr_switch bench, tt / ss_cold / ss_hot / ff_hot: R_on LA-LB 0.207 / 0.210 / 0.301 / 0.211 ohm; charge from VCTL per open-close cycle 35.3 / 30.3 / 31.3 / 42.8 pC (1.10 / 1.04 / 1.08 / 1.21 x C_G V); G edges 0.45 to 0.94 ns | absent at N = 3 (the design); at N = 1 the fault shows, as the review expects |
| R2 | A pfet and S_R conduct together | System bench per window: overlap, both dead times, charge out of VBAT; a planted fault that drops the S_R-off sense must fail reverse_charge | Sign-off run: overlap at most 0.11 / 0.20 / 0.17 / 0.07 ns a window (tt / ss_cold / ss_hot / ff_hot); dead time S_R off to pfet on 0.27 to 0.63 ns; pfet off to S_R on -0.19 to -0.07 ns. Bridge bench (bench-timed windows), every corner: no overlap with gates as the measure (S_R: G > 0.35 V; pfet: VBAT - PG > 0.45 V); opening dead time 0.71 to 0.79 ns, closing 0.27 to 0.54 ns. The system bench's measure also counts a pfet conducting as a channel diode (pin above max(PIN, VBAT) - PG > 0.4 V with the gate at VBAT): by it S_R and a pfet overlap about 0.1 ns at each closing, while the pin commutes to S_R. The planted fault is not built | failing (a 0.1 ns commutation overlap at closing, by the stricter measure; reverse charge within its row) |
| R3 | S_R's turn-off charge pulls the pins below VSS and turns it back on | Bridge bench (`make bench B=bridge`): lowest pin voltage per window, S_R current 2 ns after its gate is off; system bench: lowest pin, time below -0.2 V a window | Bridge bench, tt / ss_cold / ss_hot / ff_hot: lowest pin -0.30 / -0.33 / -0.22 / -0.30 V, below -0.2 V for 0.15 / 0.19 / 0.21 / 0.13 ns a window (at the window start, while the ground nfet takes the current); S_R current 2 ns after gate off 0.009 / 0.013 / 0.019 / 0.039 mA (no turn-back-on). Sign-off run: lowest pin -0.35 / -0.29 / -0.29 V (ss_cold / ss_hot / ff_hot), below -0.2 V for at most 0.16 ns a window | failing (pins below -0.2 V for up to about 0.2 ns a window) |
| R4 | Windows at small current reverse the charge during ring-up; a glitch at the end of calibration | Reverse charge of every switching cycle from a dead tank at every corner (the sign-off run's reverse_pct takes the worst); a 50 ns, 30 mA glitch into LA as calibration ends (glitch run) | Sign-off run: worst cycle 0.40 % (tt), 0.33 % (ss_cold, void with its unsettled power), 0.33 % (ss_hot), 0.52 % (ff_hot). Glitch run (tt): the pulse made two zcd_s edges 24 and 78 ns after CAL_DONE; the hold-off and the period check held windows off until 18.73 us, when the tank carried 42 mA; worst reverse charge of its 3 cycles 0.22 %. The glitch was not run at the other corners | absent at tt (glitch); reverse charge within its row at every corner measured (ss_cold void) |
| R5 | Opening S_R to disable makes the pins fly | At ff_hot: EN falls at a vC peak and in a window at a current peak, rises 5 us later (EN runs); highest pin voltage | EN runs at ff_hot. At a vC peak: EN fell at 30.028 us, between windows, with S_R already closed; pins within -3.7 to +3.8 mV until EN rose; calibration again done 11.47 us after EN rose. In a window at the current peak: EN fell at 30.231 us with OPEN high; S_R's gate was back on 2.18 ns later; the pins, at 2.95 V in the window when EN fell, stayed at or below 0.38 V from 2 ns after S_R closed, lowest -0.016 V; calibration again done 11.27 us after EN rose. Neither run reached a window after re-enable within its 50 us (calibration and the 8-edge hold-off take about 16 us). The window bench shows RUN falling inside a window: OPEN fell within 0.38 to 0.58 ns | absent (S_R closes on disable; no run shows a window after re-enable) |
| R6 | Body-diode current goes to the substrate | nwell = max(PIN, VBAT) selector; drain-to-nwell junction charge per cycle (device model's junction current, forward part) | Sign-off run: at most 3e-8 / 5e-8 / 1.1e-6 / 2e-7 pC a cycle (tt / ss_cold / ss_hot / ff_hot). EN runs (ff_hot): at most 1.96e-7 pC a cycle; zcd_s offset run (tt): 2.97e-8 pC. Bridge bench: 2e-8 / 5e-8 / 7e-7 / 8e-8 pC (tt / ss_cold / ss_hot / ff_hot) | absent |
| R7 | Trimmed at one common mode, used at another | Offset bench: cal_sar's search through d_cosim, trip point at CM 0, +15, +30 mV, 20 samples a corner; system bench: pin CM at the vC peaks | Sign-off run: worst trimmed offset 0.72 / 0.65 / 0.69 / 0.57 mV (tt / ss_cold / ss_hot / ff_hot, 20 samples each), 0.76 mV worst at +15 and +30 mV; untrimmed sigma 2.2 mV. System bench, pin CM at the vC peaks: 0.32 / 0.34 / 0.46 / 0.34 mV (tt / ss_cold / ss_hot / ff_hot). Bridge bench: pin CM with S_R closed under 0.07 mV at every corner | absent |
| R8 | A fixed tau is a constant 75 mV load | Model sweep of EMF 50 to 300 mV (model not built); transistor runs at 100 and 250 mV; a run with no EMF (`make review-no-emf`) printing i_ctrl | No-EMF run (tt, 50 us): calibration done 11.5 us after EN, no window opened, highest pin 0.35 mV, control current 17.3 uA (mean of the last 12 us; comparators, window and drivers idle). The EMF runs at 100 and 250 mV were not run | open (model; EMF runs missing) |
| R9 | CI time | Each bench's measured time in the README; CI wall time | README, section Results: bench times. Sign-off run: the sign-off run of 6102817 took 100 minutes (the system bench 84 to 91 minutes a corner, four at once); the plan aims at 30 minutes | open: the system bench takes over an hour a corner |
| R10 | The model cannot agree from offset, delay and R_on alone | The model with three inputs and with all | Model not built | open (model) |
| R11 | pfet off-leakage at ff_hot | diode_leak bench at ff_hot; the system bench's reverse_pct at ff_hot | diode_leak at ff_hot: 323 nA from VBAT, 0.065 % of the delivered charge (budget 0.5 %); sign-off run, reverse_pct at ff_hot: 0.52 % worst cycle (median 0.49 %) | absent |
| S1 | A hold-off on half-period length stops power at offsets the 2 mV row accepts | The window judges whole periods (rising edge to rising edge, 800 to 1200 ns), where a comparator offset cancels; a system run with 2 mV on zcd_s (zcd_s offset run) | zcd_s offset run (tt): eff_pct 75.8 % (679 uW), settled within 1.2 %, start-up 15.8 us, reverse charge 0.40 % worst, 22 windows in 50 us. The marks moved about 95 ns: windows came 1.41 and 1.60 us apart by turns, centred 35 ns after the current peak on average (63 ns worst). One window was missing at 27 us; its cause was the simulator, not the circuit (failure log, entry 38). Window bench, tt and ss_cold: a 700 ns period restarts the hold-off (10 edges), the side alternation is kept. T_q is a fixed delay, not ratiometric | absent at tt |
| S2 | cal_sar can miss a short EN low and finish with a wrong trim | EN low clears cal_sar at once (DONE, CAL, codes, search state); only the release is synchronised; the logic bench applies a 0.9 us EN low pulse between two clock edges during the search, with false comparator readings while they restart | Logic bench: failures = 0, unknown_outputs = 0; the planted fault (search turned the wrong way) makes it fail with 183 failures | absent |
