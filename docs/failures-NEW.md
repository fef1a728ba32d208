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
