## CLK's duty cycle, the logic's power, the flow's constraints, the layout tests

1. **A clock off 50 % duty stopped every window** (window bench at tt, CLK high for 300 of each
   1000 ns, on 11ff92b). The calibration ramp charged only in CLK's low half, 700 ns here: every
   trial code read fast, the search ended on T_W = 31, and the timers were still 37 % slow: P8B
   tripped 1118.7 ns (816.5 ns at 50 %) and TMO 1650.9 ns after a rising edge, so every 1000 ns
   period read as short and no window opened (none from 13 to 24.3 us). Fix: the ramp charges
   over a whole CLK period, from a reset pulse of five delay stages after one rising edge to the
   next rising edge, into 596 fF (300 fF for the half period). Window bench at tt: T_W 12, T_q
   200.26 ns, tau 31.50 ns at 30, 50 and 70 % high time alike.
2. **The whole-period ramp ends one code lower at ff_hot** (window bench, the four corners, on
   the tree of 40640e6 against 11ff92b): T_W 12 / 9 / 9 / 15, T_q 200.26 / 209.79 / 203.35 /
   196.93 ns (tt / ss_cold / ss_hot / ff_hot), against T_q 200.3 / 209.8 / 203.3 / 200.48 ns and
   T_W 16 at ff_hot before. The half-period ramp passed code 16 at ff_hot 1.4 ns inside its 500
   ns half (0.27 %); the whole-period ramp does not pass it within its period (code 15 at 993
   ns), so against the timers it stands at least 0.3 % slower at ff_hot than the old ramp did
   (at tt 0.2 %: code 12 crossed at 98.2 % of the half, now at 98.4 % of the period). Cause not
   traced. Tried: 601 fF (ff_hot T_W 14, T_q 193.25 ns, further off); the capacitor as two 296
   fF MIMs shaped like the old 300 fF one, so that the MIM's edge share stays as before (ff_hot
   still T_W 15, T_q 196.94 ns). Kept: one 596 fF MIM; at ff_hot T_q 1.8 % and tau 1.6 % (30.87
   against 31.38 ns) shorter than before.
3. **The system bench at 70 % high time stopped at 30.2 us** (tt, `--at clk_duty=0.7`, on
   40640e6): "timestep too small" at xdut.xesb.xdn.a1, the pad diode's internal node that
   stopped two review runs before (a coil off its nominal resistance; CLK at 55 %). Until then:
   calibrated in 11.5 us, 10 windows, none missed, reverse charge 0.45 % worst. The same deck at
   clk_duty 0.701 ran to 50 us: every row met (efficiency 76.02 %, 23 windows).
4. **The flow at a slow corner below the package's VCTL low, with ZS0's 1.65 ns setup at both
   corners, does not close** (flow bench, slow ss -40 C 1.44 V, working tree): slack_slow
   -0.2225 ns. Setup: ZS0 through the port buffer, a placement buffer and an or2_4 into pv
   arrives 0.22 ns late; hold: P8B into ARM_A 0.017 ns short with 0.5 ns of hold budget. Tried
   on copies: no port buffers (setup -0.002, hold -0.191 on P8B into ARM_A, which the flow's
   hold repair left: "Unable to repair all hold checks"); SETUP_SLACK_MARGIN 0.3 with port
   buffers (setup -0.217) and without (-0.045); no port buffers with ABC at 1000 ps and
   TNS_END_PERCENT 100 (setup +0.0015, hold -0.198), and the same with P8B's hold budget at 1.0
   ns (hold -0.168, now ZS0 into ARM_B with its 0.5 ns). Fix: each timing corner takes the ZS0
   margin measured at its own analog corners (the edge pulse's delay stages run on VCTL beside
   the logic): 3.19 ns at slow (ss_cold), 1.65 ns at fast (ff_hot); P8B's hold budget 1.0 ns
   from the window bench (P8B rises 1.02 ns after EPG at ff_hot); port buffers as before. Flow
   bench: violations 0, slack_slow 0.2355 ns, slack_fast 0.135 ns; the slow corner with 1.65 ns
   stays printed, slack_slow_zs0_1p65_ns -0.2136 ns.
5. **In the receiver the timers run about one code step shorter than before at tt and ss_hot**
   (system bench at 50 %, on a2636b4 to ce39c02 against a copy of 11ff92b run here, T_q taken
   from the zcd_s edge to OPEN): tt T_q 163.85 against 166.92 ns, tau 31.47 against 32.05 ns
   (both 1.8 %, about one code step), windows centred -3.68 against -0.46 ns from the free
   current peak, efficiency 76.10 against 75.97 %; ss_hot T_q 167.27 against 170.46 ns, centre
   -4.63 against -1.27 ns, efficiency 73.96 against 74.24 %; ss_cold unchanged (T_q 173.46
   against 173.48 ns, efficiency 75.29 against 75.32 %). Reverse charge within 0.01 points at
   each. The window bench finds the same code with either ramp at tt and ss_hot; why the
   receiver differs is not traced (the system deck does not save T_W). Kept: every row met; at
   ff_hot the windows come -19.5 ns (mean) against -16.4 ns in the last sign-off, efficiency
   71.07 against 70.9 %.
6. **The layout tests skipped without klayout.db** (`pytest.importorskip`): a check that could
   not run passed. They now fail at collection (a copy without the module: 1 error, where the
   old file gave "1 skipped").

# Failure log: the window's current floor (design review of the closed corners, G3)

Entries to be numbered on from the failure log. Runs on the working tree of 2026-12-22 on
11ff92b, the drawn comparator extracted (signoff sim), unless they say otherwise.

1. **A floor on one pin against VSS refused every window.** zcd_a as it was (VSS against LB)
   with its trip one code up in service; floor bench, tt: no window opened. zcd_a rose 343 ns
   after the current's zero at 23 mA, after T_q had ended (235 ns). The run showed the pins'
   common mode moving with the current: at the current peak LB = -0.058 i and LA = +0.148 i
   (ideally -0.10 and +0.10 i, R_on/2 each; +1.0 mV of common mode at 23 mA, with 1 pF from the
   coil's EMF end to the board in the bench); the cause of that common mode was not traced. A
   1.3 mV trip on 1.35 mV of peak signal left the comparator nearly no overdrive. A single pin
   also cannot hold the floor over the residual offset: +-0.7 mV is +-12 mA at 0.058 ohm.
   Fix: zcd_a and zcd_b across S_R (LA against LB and LB against LA, i R_on, 0.207 ohm at tt),
   the trip two codes up in service.
2. **A latch that held a refused window took its other state.** The window's floor had a NOR
   latch of minimum gates (set while T_q had ended and the comparator read 0, cleared while no
   side was armed), so that a refused window could not open later. Floor bench, tt, two runs:
   in every window the latch's output went from 0 to 1.7 V within one 0.74 ns time step, about
   4 ns before T_q ended, with its set and clear inputs steady; windows that the floor passed
   were refused. The tool notes record latches taking their other state in a cut step. Fix:
   first no memory (entry 5), then a dynamic node that is only pulled down while armed.
3. **Without the floor the bench's last window stopped the run.** Floor bench, tt, the floor's
   comparator inputs tied to VCTL (the planted fault): windows opened at 21.0, 11.7 and 4.7 mA
   with 0.59, 1.36 and 10.5 % of their charge returned; the next, below 1 mA, stopped the run
   at 21.74 us ("timestep too small" at xesb.xdn.a1, a pad diode's internal node). Fix (bench):
   the run ends at 21.5 us, before that window, so the fault fails the row by its figure
   (10.5 %) rather than by a void run.
4. **Every window returns about 3 pC, whatever its current.** Floor bench: 3.3 pC out of 555 pC
   at 21 mA (tt), 3.2 of 272 pC at 11.7 mA (ss_hot, 1.18 %), 5.6 of 53 pC at 4.7 mA (tt, no
   floor). At 2 % per cycle that alone needs about 160 pC a window, about 8 mA at the opening:
   the floor's lowest point must stay above that, not only above the 5.7 mA that a window
   takes. Not traced to its parts.
5. **With no memory, the floor let short windows through.** System bench, tt, EMF 50 mV
   (working tree of 0e82169, the floor's enable with no memory): 5 windows at 13.6 to 13.9 mA,
   their centres 35 ns after the free current peak on average (against -0.5 ns at 150 mV), each
   delivering 52 to 155 pC against about 3.5 pC out (a whole window at that current delivers
   about 400 pC): reverse charge 6.7 % worst, 2.2 to 2.7 % the others; the battery gave 16 uW
   net from the first window on. Late and short is what an enable with no memory allows when
   the comparator rises after T_q has ended; the waveforms were not kept to show it. Fix: a
   window refused when T_q ends stays refused until its arm clears (the window's dynamic node
   held).

# Design failures (new entries, to be merged into the failure log)

## The power path in its package: decoupling, ratings, the specification's devices

102. **The ground pair as nfet_01v8 at the old width missed its R_on** (ground_pair bench):
    1.08 mm gave 1.0075 ohm at ss_hot (0.72 / 0.75 / 0.79 ohm at tt / ss_cold / ff_hot).
    Fix: 1.2 mm, 0.64 / 0.68 / 0.91 / 0.71 ohm; its off-leakage at ff_hot fell from 6.9 uA
    (lvt) to 6 nA. Bridge bench at tt with the package, no VBAT decoupling: 0.56 % worst window
    (0.55 % with the lvt pair).
103. **Damping VBAT's decoupling alone left 0.9 to 2.0 % reverse charge** (bridge bench, tt,
    package, VCTL's 108 pF undamped; scratch copies of the deck with a MIM bank in series with a
    resistor on VBAT): 108 pF with 3 / 6 / 9 ohm 1.99 / 1.32 / 0.97 %; 216 pF with 3 / 5 ohm
    1.79 / 1.28 %; 324 pF with 2 / 4 ohm 1.90 / 1.27 %; 432 pF with 2 / 3.5 ohm 1.65 / 1.18 %.
    What the runs show (battery current saved, 432 pF and 3.5 ohm): at each window's end the
    battery current fell through zero to -5.4 mA for 1.8 ns and rang on at about a 3.6 ns
    period, while the chip's VCTL current reached 22 mA at S_R's closing; VCTL's loop (108 pF,
    undamped) shares the VSS inductance with the battery's. Fix: VCTL's bank damped as well (a
    second bank through a resistor beside the 108 pF). With VCTL's damping bank of 216 pF
    through 4 ohm: 400 pF / 5 ohm on VBAT 0.42 % (0.92 % undamped VCTL), 400 pF / 3 ohm 0.89 %,
    800 pF / 2.5 ohm 0.24 %; a bare 108 pF beside a damped 432 pF / 4 ohm
    held vBAT at the chip within 1.77 to 1.85 V but read 0.95 %. With VCTL's bank of 432 pF
    through 3 ohm: 400 pF / 5 ohm 0.29 %, 800 pF / 2 ohm 0.28 %, 800 pF / 2.5 ohm 0.07 %, 1.0 nF /
    2 ohm 0.015 % (vBAT at the chip 1.75 to 1.92 V), 0.13 % with 216 pF through 3 ohm on VCTL. Taken: 1.0 nF through 2 ohm on VBAT, 432 pF
    through 3 ohm beside VCTL's 108 pF (block supply_decap).
104. **ff_hot read 0.78 to 0.88 % with the first choice** (VCTL's damping bank at 216 pF): the
    battery current went to -2.3 mA for 3 ns after each window. Two causes each moved it, in
    scratch runs: the main pfet's gate, pulled off from VBAT (about 7 pC a window), moved to
    VCTL: 0.88 to 0.81 %; VCTL's damping bank at 432 pF: 0.81 to 0.47 %. 3 ohm rather than 2 on
    VBAT gave 0.48 % but let vBAT at the chip swing 1.91 to 2.08 V. Taken: both the gate drive
    from VCTL and the 432 pF bank; 0.36 % at ff_hot in the bridge bench.
105. **Limiting the sense node cost turn-on time** (bridge bench): with a 20 um lvt nfet in
    series (gate on VCTL), SN stopped at 1.16 V at tt (2.5 V before) and XA1's weaker drive put
    the pfet's turn-on 0.08 ns later at tt (dead time S_R off to pfet on 0.89 to 1.01 ns against
    0.81 to 0.92) and 0.12 to 0.26 ns later at ss_cold (1.00 to 1.24 ns). XA7 (the pull-up pfet
    on SN) replaced by a weak keeper: no change. XA1 at 16 um: 0.88 to 0.97 ns at tt; the whole
    three-high stack at 16 um: 0.84 to 0.95 (tt), 1.00 to 1.12 (ss_cold), 0.77 to 0.88 ns
    (ff_hot). Kept. The opening dead time was already above the plan's 0.8 ns in the bench with
    the package before this change (0.79 to 0.89 ns at tt, lvt ground pair, decoupled).
106. **Three attempts at the pins' excursions (F3)**, bridge bench: (1) the damped decoupling:
    pins 2.88 to 2.75 V at tt (vBAT at the chip no longer rises to 2.14 V). (2) The main pfet's
    gate pulled off through an nfet follower from VCTL (to about VCTL - Vtn), a 10 um pfet
    finishing to VCTL: pins unchanged (2.74 V at tt), the pin's edge coupling the gate up through
    the pfet's gate-drain capacitance; after S_R closed the gate sat at 0.99 V with the pins at
    0.6 V (the pfet on from VBAT), 0.49 % reverse charge at ff_hot. Reverted. (3) A 1 mm lvt
    pfet from each pin to VBAT, gate on VBAT, as a lower clamp: pins 2.63 V at tt, but its
    off-leakage from VBAT at ff_hot read 100 % reverse charge and -8.7 % efficiency. Reverted.
    What stays (bridge bench, four corners): pins up to 2.46 to 2.80 V; a ground-pair nfet sees
    2.46 to 2.80 V, above 2.2 V for 0.67 to 1.22 ns a window, S_R and the clamp 0.34 to 0.61 ns;
    at ff_hot the main pfet sees 2.33 V (vBAT at the chip against a pin below VSS). At both window edges the
    off pfet's channel is what catches the pin, at its gate (VCTL) plus |Vtp| plus the overdrive
    for 19 to 24 mA, about 0.9 V; a clamp under 2.2 V at ff_hot (vBAT 1.98 V) must pass 24 mA at
    under 0.2 V above vBAT and not leak.
107. **Bench: the bridge bench halved the pin-to-VBAT ESD diode's charge per window**: it divided
    each diode's charge over both sides' windows, where it conducts only at its own side's.
    Fixed (it also prints the worst cycle's charge and its share of the window's charge).
108. **With the package, ff_hot's reverse charge rose to 1.46 %** (system bench with the package,
    `make review-package`, four corners at once, the circuit of commit 028f9c4; the
    earlier package run without VBAT decoupling read 0.66 %; tt / ss_cold / ss_hot 0.39 / 0.15 /
    0.13 %). The run's currents (ff_hot, windows at 46.7 and 48.2 us): at S_R's closing the
    chip's VCTL pin drew 10.6 mA and vBAT at the chip fell to 1.964 V, below the board's rail
    (1.975 V): the VBAT bank gave charge out through its pin to the board, which feeds VCTL from
    the same rail; after that the VBAT pin drew up to 2.3 mA back for about 40 ns, 7.2 to 7.4 pC
    a window, counted as charge out of the battery. In the bridge bench VCTL has its own source,
    and this is not seen there (0.36 % at ff_hot). Row met (at most 2 %); not mended.
109. **"Timestep too small" at a pad diode's internal node (design review M5) was not met here.**
    The sweep of the system bench at tt (`make -j2 sweep-coil-clock`, the circuit of commit
    028f9c4: coil 3.0, 3.5, 4.0 and 4.5 ohm with CLK at 50 %, 3.14 ohm at 45 and 55 %, 3.0 ohm at
    55 % and 4.5 ohm at 45 %) finished all eight runs, 23 windows each, none missed, reverse
    charge 0.10 to 0.39 %. The smallest time steps after enable (new numerics figures
    step_min_ps, steps_under_1ps) were 0.02 to 0.51 ps; in the runs looked at, the shortest fell
    at logic edges (165 ns before a window, where the edge pulse fires, 85 ns after it, and at
    CLK edges) and, near 0.5 ps, 1.7 ns into a window with the low pin at -0.11 V. No run here
    shows the cause of the stop, and no change was made for it. The circuit before these
    changes (commit 11ff92b) at CLK 55 % ran through here too (reverse charge 0.50 %, every row
    met), where the run made in the design review stopped at 48.2 us.
