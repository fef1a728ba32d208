# Design failures

Each failure met while designing Broadcoil: what failed, its cause, the fix. Newest last.

## Power path

1. **The lvt switch at its full width found no model.** ngspice bins the kit's models on the
   total width, so `W=7000 nf=1400` matched no bin. Fix: 2-finger units of 2 x 5 um with m=.
2. **pfet_01v8_lvt at L = 0.15 um has no model.** The kit's shortest lvt pfet is 0.35 um.
   Fix: the pin-high sense pfet is drawn at L = 0.35 um.
3. **S_R stayed weakly on after opening.** With G pulled only to M, the 32 pC of gate charge
   lifted the floating common source M, and G with it, to about 0.45 V; the lvt pair then
   conducted from the low pin and GOFF came about 1 ns late. Fix: an nfet ties M to VSS
   while S_R is open, on the same gate as the pull-down.
4. **GOFF tripped at about 0.1 V, 0.5 ns late.** The sense nfet was too strong for its pfet.
   Fix: a minimum lvt nfet against a pfet of L = 0.5 um.
5. **Closing dead time 0.9 ns.** Break-before-make waited for the pull-down to release only
   after PGA and PGB. Fix: IN alone releases the pull-down; G stays low on its own 18 pF
   until both pfet gates are sensed off. Closing dead time 0.42 ns at tt (bridge bench).
6. **The diode pfet's off-leakage goal was first set 1000 times too tight** (nA instead of
   uA: 0.5 % of 744 pC per 1.5 us is 2.5 uA). It led to an hvt pfet, whose larger |Vtp| let
   the pin fly to 3.0 V in the dead times, and then to a pfet_01v8 at L = 0.15 um that leaked
   80 uA at ff_hot. Fix: pfet_01v8 at L = 0.18 um, 2 mm: 0.32 uA at ff_hot, 0.065 % of the
   delivered charge (diode_leak bench).
7. **Bench: .param values are not readable inside .control, and a .meas on G caught the
   bounce just after gate-off.** Fix: vdd read from v(vctl); measurements start later.

8. **Reverse charge read 2.6 to 10.4 % per cycle at ff_hot in the bridge bench.** The
   trapezoidal integrator rang from step to step after each pin edge (about a 4 ns period,
   +-0.2 mA in VBAT, +-6 mA in S_R, the coil current smooth), and the rectified integral of
   the outgoing part read as reverse charge. Fix: gear integration in the benches; the same
   netlist then read 0.52 % at ff_hot.
9. **Opening dead time 0.86 to 0.89 ns at the ss corners.** The L = 0.5 pfet of the GOFF
   sense charged its node slowly, so GOFF came 0.5 ns after G fell. Fix: a faster GOFF sense,
   the pin sense acting on the pre-driver directly, an lvt nfet on the sense input.
10. **S_R driver idle current 3.6 uA at ff_hot.** The L = 0.15 pull-down (160 um) and the
    buffer pfets that are off while S_R is closed leaked. Fix: L = 0.18 on those; 0.53 uA.
11. **Closing dead time grew from 0.59 to 0.70 ns at ss_cold after that fix.** The closing
    nfet had gone to L = 0.18 too. Fix: separate nfet and pfet lengths, a shorter pull-up
    chain.
12. **A subcircuit parameter named `ln` broke parsing** (it is ngspice's logarithm). Renamed.
13. **A replica-biased (lower-threshold) pin sense was tried and dropped:** no dead-time gain
    at ff_hot, reverse charge up 0.4 %, and its L = 20 nfet has no model at ss, -20 C.

## Comparator (zcd)

14. **The bias switch would not conduct.** A pfet switch between IB and the diode had 0.68 V
    across it against a pfet |Vth| near 1 V. Fix: an nfet switch gated by EN.
15. **Off-current read 1 uA.** The bench's own 1 uA reference was drawn from VCTL. Fix: a
    separate supply for it in the bench.
16. **Off-current 11 nA at tt.** The L = 0.15 um IB switch leaked with 1.8 V across it.
    Fix: L = 1 um; 0.86 nA.
17. **Step delay 25 to 41 ns in the first cut.** The high-gain node X had a large
    capacitance, a rail-to-rail swing and about 0.3 uA of imbalance current. Partial fix:
    cascodes, a clamp and bootstrap capacitors (13 to 18 ns); open (see the pending list).
18. **Offset sigma 6.4 to 7 mV.** Bias mirrors in moderate inversion, a small signal mirror.
    Fix: strong-inversion bias mirrors (L = 8 um) and a 4 um2 mirror diode with a gain of 4:
    sigma 4.4 mV over 20 samples, but the delay grew again to 33 to 44 ns.
19. **Cascode gate bias wrong both ways.** One nfet diode gives 0.73 V (too low), two stacked
    1.4 V (too high). Open in the first cut.
20. **Bench: the excursion pin current read 7.5 mA.** That was the bench's 3 pF pin capacitor
    being charged. Fix: a 0 V source in series with the comparator's pin alone.

21. **Mirror ratios off by 1.4 times, and a model bin that stops ngspice.** pfet mirrors of
    unequal total width came out about 1.4 times the intended ratio; W = 4 to 5 um at
    L = 4 um selects a bin whose Vsat is negative. Fix: identical W = 2 / L = 4 um units as
    separate instances throughout the pfet bias line.
22. **Output stalled near the trip point** (X hung at 1.0 V for over 200 ns at -2 mV).
    Follower leakage absorbed the small overdrive current. Fix: the output device's
    threshold placed inside X's dead band.
23. **Oscillation at ff_hot** (a 22 ns period near the trip point, 20 uA). X's low clamp sat
    near the output device's threshold. Fix: a standard pfet follower and an output device
    copied from the gain device (1.5 ns slower on rising edges).
24. **Slow recovery (100 to 190 ns) after large negative steps.** The L = 2 um input device's
    channel charge moved VG by about 100 mV. Fix: L = 1 um, 1 uA a branch, no bootstrap
    capacitor.
25. **Too slow at 0.5 uA a branch** (6 to 10 ns at 20 mV). Fix: 1 uA a branch; the pin
    current is then 0.95 uA an input, over its 0.5 uA aim (open).
26. **Step delay still 5.8 to 8.5 ns at 20 mV** against the block budget of 3 ns (second
    round). Open. In the system bench at tt (gear, reltol 1e-4, second-round comparator) every
    window's pfet turned on 0.35 to 0.60 ns after S_R turned off: the diode comparator had
    tripped before the window, as S_R's drop puts the falling pin about 2.5 mV below VSS at
    the current peak.

27. **Trimmed offset up to 1.79 mV at tt** (offset bench, 20 samples; limit 2 mV). The
    search ends on the largest code whose trip point is below zero, so the residual lies in
    [-1, 0] LSB, and the step is widest at the major carry (code 15 to 16). Fix: a half-unit
    trim cell steered by CAL (to VG while calibrating, to M2's drain in use) moves the
    residual to [-0.5, +0.5] LSB: 0.72 mV at tt, 0.57 mV at ff_hot, 0.65 mV at ss_cold.
28. **A wider and longer DAC unit (W = 0.84, L = 24) has no model in the kit.** Fix: the half
    cell is two L = 12 units in series (0.51 of a unit at tt).
29. **The trim DAC settles about 5 us after EN (67 % at 3.9 us), but the search decided its
    MSB 4 us after EN**, and the offset bench never showed it (it enabled the comparator 21 us
    before the search). Fix: cal_sar holds CAL for 4 clocks before the first decision (DONE
    12 us after EN), and the offset bench enables the comparator and the search together.
30. **Bench: the trim bench's transient stop points stayed active in the later dc sweeps, and
    its pass check assumed the search sees the in-use trip points.** Fix: `delete all` and
    `setplot const` before the dc loop; the bench runs the search itself with CAL = 1.

## Window timer, latch, bias

31. **Node names collided.** ngspice is case-insensitive, so internal `ck`/`q` were the ports
    `CK`/`Q` and `run`/`open` were `RUN`/`OPEN`; the clock inverter drove the clock input and
    no pulse got through. Fix: internal nodes renamed (`cki`, `qi`, `runi`, `openi`).
32. **Flip-flops changed state with no clock edge** under trapezoidal integration on large
    steps, and under gear at the default tolerance the window's start flop flipped about
    30 ns into each window (a false tau, windows ended early, double windows at ss_cold).
    Fix in the window bench: gear with trtol = 1 and reltol = 1e-4, checked against a
    0.5 ns maximum step; the tau capacitor was then set again.
33. **The period ramp's current was 0.43 uA, not 0.25 uA** (W = 0.5, L = 4: narrow-width
    effect), so the timeout fired at 730 ns and no window ever opened. Fix: L = 8 um and
    capacitors set from simulation.
34. **The first rising edge after RUN was judged a short period** (the ramps had not charged).
    Fix: ramps held in reset while RUN is low; a flop enables the check after the first
    rising edge.
35. **That enable flop was clocked on the same edge as the check flop**, so its reset released
    just after the clock. Fix: it is clocked at the end of the edge pulse.

## Whole receiver

36. **No window opened in the system bench** (three 50 us runs at tt: trapezoidal, gear at
    reltol 1e-3, gear at reltol 3e-4). The window's flip-flops (both the transmission-gate
    flop and a static six-NAND flop tried in its place) changed state within one large time
    step with no clock edge: the whole-period check's flag set itself, which cleared the
    hold-off again at every period. Fix for now: the system bench runs gear at reltol 1e-4
    (windows open; 62 minutes a run at tt). Open: a window whose flops hold their state at
    the looser tolerance, so the bench can run faster.
37. **The system deck's `.meas` in `.control` compared with `{vdd/2}`**, which ngspice does not
    evaluate there: the measure failed (seen in a 4 us copy of the deck). Fix: t_cal_us is
    measured by the post script from the saved waveforms.

38. **At ss_cold the system's power never settled** (clean-clone sign-off run of f3dbc97: 14
    windows in 50 us against 25 at tt, the four 3 us pattern means spread 124 %; reverse
    charge 0.33 %, dead times 0.27 to 0.55 ns). The CI run of the next commit, same circuit,
    met every row at all four corners. Cause: a simulator artifact, not the circuit. The
    same deck rerun with the window's internal nodes saved and with the sign-off's ngspice
    settings (compatibility mode hsa) gave the same waveforms to the last digit, and showed
    it: at 33.2483 us a 5 ns step onto the T_q timer's threshold crossing was cut twice (the
    next point came 0.31 ns later), and in that one cut step two flip-flops of the hold-off
    counter took the other state with no clock edge, RUN and the supplies steady. hd fell,
    the window under way was cleared, and the hold-off counted 8 edges again: 5.5 us without
    windows, three times in the run. The 2 mV zcd_s review run at tt showed the same thing:
    one window missing at 27 us, because the divider's first flip-flop changed state in a
    0.19 ns cut step (after a 2.9 ns step) with its clock low. Runs are repeatable: the same
    deck gives the same result; a change of stop time, options or compatibility mode gives
    another path, which is why one run failed and others did not. Fix for now: the system
    bench allows 50 Newton iterations a step (itl4, 10 by default), so that such a step can
    converge rather than be cut; whether that removes every such flip is not shown (a run
    that does not show the flip proves little). It does not: the sign-off run of 6102817
    (with itl4 50) shows the same signature at ss_cold (no windows from 16.75 to 20.75 us and
    from 35.74 to 41.26 us; 15 windows in 50 us), so efficiency, startup, reverse charge and calibration
    time at ss_cold stand in signoff/pending. Open: a window whose flip-flops hold their
    state through a cut step, or simulator settings that stop it.

## Calibration logic and flow

39. **The flow's slack read 0.0000 ns at both corners.** `sta::worst_slack_cmd` returned 0
   in the flow script's OpenSTA session. Fix: `report_worst_slack -max/-min`, parsed, with
   an error when the line is missing; slow 0.889 ns, fast 0.146 ns (flow bench).
40. **The logic bench's reset test counted 560 unknown outputs that were all known.** Icarus 13
   returns 1 for `$isunknown` of a concatenation of known signals. Fix: each output is
   tested on its own.

## Review runs and benches

41. **The N = 1 review run did not finish within the sign-off's 110 minutes** (`make
    review-n1`, tt): with a window at every vC peak the run has three times as many switching
    events. Fix: the N = 1 figures come from the same deck run outside signoff to 36 us.
42. **`make bench B=window` found no include files**: some block decks included `../ip/`,
    others an absolute path, and the runner copies a deck to `build/blocks/`. Fix: every block
    deck includes `../ip/` (runnable from `benches/`), and the runner rewrites that to the
    project's `ip/`.

## Window logic through d_cosim, the run's speed (design review of the first cut, F1, F2)

43. **The whole-receiver run cost 84 to 91 CPU-minutes a corner** (sign-off run of 6102817):
    the window's 485 transistors of flip-flop logic were in the matrix and needed reltol 1e-4.
    Fix, first step: the window's state logic (hold-off, divider, side flops, period flags)
    moved into SystemVerilog (`rtl/window_ctl.sv`) under one logic top with cal_sar, in one
    d_cosim instance; the edge pulse, blanking, ramps and timers stay transistors. The receiver
    went from about 1,020 to about 770 devices. The first 14 us at tt, same deck settings
    (gear, reltol 1e-4, itl4 50): 523 s and 8,204 points before, 227 s and 7,311 points after.
    Not enough: the same settings took 60 CPU-minutes for the whole 50 us at tt (74,550
    points): the three comparators (408 devices) dominate the matrix, and each vC peak costs
    about 200 points, each window about 570 (run to 21 us with the window's nodes saved).
44. **Looser tolerance broke the run.** reltol 1e-3 with a 20 ns step cap (tt, 50 us, 2003 s):
    from the first window on the diode's gate stayed half on; windows came 1.36 to 2.7 us
    apart; the hold-off restarted at 31.8 us; power into vBAT went negative. Kept: reltol 1e-4.
    Tried and measured at tt to 21 us: itl4 10 against 50 gave the same points to the last one
    (26,186; 88,000 iterations), so the itl4 of entry 38 is dropped; bypass (devices whose
    terminal voltages did not move are not evaluated again) gave the same windows, dead times
    within 6 ps and reverse charge within 0.03 points in 17 % less time: kept.
45. **A diode's gate stuck half on at the end of the first window** (system bench at tt, reltol
    1e-4, and at reltol 1e-3): when CUT rose, pfet B's gate rose to 0.66 V and stayed there
    for 200 ns with no current drawn from VCTL; the pfet kept conducting, S_R stayed open (its
    gate rises only once both pfet gates are sensed off), the tank lost its phase and the
    worst cycle returned 47 times its charge. The same decks stopped at 21 us, and the deck
    with the stop command and more nodes saved, did not show it, so no run shows its cause.
    What differed from the first cut at that instant: the armed side was cleared one gate after
    CUT through the logic in d_cosim (an event of the digital side exactly while the bridge
    commutates). Fix: the logic clears the armed side 50 ns later, once the blanking after CUT
    has ended (TEND = td and not blanking); CUT stays high meanwhile, so the diode stays off.
    After it, two clean-clone sign-off runs (e79b903 and c3ce868) gave 23 windows at each of
    the four corners with none missed and all four gate edges (S_R off, pfet on, pfet off, S_R
    on) found in every window; since
    no run pinned down the cause, that shows the symptom absent there, not the cause removed.
46. **The pads' ESD stopped the system run at its first window** (time step too small at LA):
    with the diodes on the pad side, their junction capacitance and the 20 mohm strap made a
    10 fs time constant; moved to the strap's inner end, the run stopped again at the ESD
    diode's internal series node at every corner. Fix for now: the ESD stays out of the
    system top (the bridge bench has it); open. Mended later: at the strap's inner end with the
    system bench at reltol 1e-3 the run went through at every corner (the clean-clone sign-off
    run of a6a3176 has the ESD in the top).
47. **The window bench's N1 = 1 run opened no window** once the logic ran in d_cosim: Icarus
    cannot go back in time for a second `tran` in one deck. Fix: the logic bench runs N1 = 1
    (window_ctl_tb, case 5); the window bench runs N = 3.
48. **Bench: the logic bench's first draft hung** (a wait for a window whose edges came from
    the same initial block), and its reset test read unknown outputs at the first clock edge
    (a level low from time 0 gives Icarus no edge for an asynchronous clear). Fix: case 6 runs
    the edges and the wait in parallel; RUN and EN start unknown and go low at 1 ns; the test
    reads the outputs 1 ns after each edge.

## Pin devices and the package (design review of the first cut, F3, F4)

49. **Pins flew to 2.86 to 3.05 V at each window edge** (bridge bench): the pin rises at about
    4 V/ns (24 mA into about 6 pF); from the pin crossing VBAT to the pfet's gate being on took
    0.4 ns at tt, and until then only the channel, at VBAT + |Vtp|, caught the pin. Tried: a
    hold level on the armed pfet's gate (entries 50 to 53). Not kept; open.
50. **A first hold (a pfet follower fed by a replica) acted late and shallow**: 0.2 ns after the
    pin passed VBAT, its gate node kicked by about 0.2 V; pins 2.27 V (tt) and 2.46 V (ff).
    Replaced by a transmission gate to a decoupled hold level.
51. **The replica's current, drawn from VBAT, counted as reverse charge** (6.5 uA, 1.7 to
    2.8 %). Fed from VCTL with a diode-connected sink instead (0.1 to 1.1 uA).
52. **S_R never closed with the hold**: the hold switch was still on when the pull-down turned
    the gate on, which dragged the hold level from 0.97 to 0.73 V; PGOFF read the held gate as
    on: closing dead time 63 ns, reverse charge 213 %. Enabling the switch from the first
    driver stage and a 4 um PGOFF nfet mended it.
53. **Reverse conduction at the hold level after S_R closed**: 6 to 9 pC a window at ff_hot,
    2.0 to 4.4 % reverse charge; a release pfet driven by GOFF, a wider GOFF chain and 54 pF
    on the hold level brought it to 1.7 % (9 us probe). With all of it the pins peaked at
    2.28 V (tt) and 2.37 V (ff_hot), but at ss_cold the pfet did not stay fully on (33 %
    efficiency in the bridge bench, 11 mA of tank current, a closing dead time near 25 ns;
    cause not traced) and efficiency at ff_hot fell from 78.7 to 75.4 %. Reverted.
54. **With the package (1 nH and 0.1 ohm on VBAT, VCTL and VSS) the bridge bench read 2.6 to
    4.6 % reverse charge** (tt, ss_cold, ss_hot, ff_hot), VBAT at the chip swinging 1.72 to
    1.89 V at tt and VCTL dipping 98 to 163 mV. Those runs had 50 pF of MOS decoupling on VBAT in
    each diode, tried against the package's ringing and then taken out again. On the blocks as
    committed the same bench with the package reads 0.55 / 0.53 / 0.48 / 0.69 % (crossing runs
    below), within the row; VBAT at the chip still swings 1.34 to 2.14 V at tt and VCTL droops
    149 mV (44 mV without the package). Which element made the difference is not shown by a run
    of its own. The package is not yet in the system bench (F4 open).
55. **Bench: the package stopped the bridge bench** (time step too small): without capacitance
    from the chip and the floating tank to the board, the VSS inductance rang at the time step,
    and 1 nH against the pins' pF rang at 2 to 5 GHz. Fix: 1 pF from each pin to the board and
    10 ohm across each inductor (the package's loss at GHz). A variant with 1 fH and 1 uohm in
    place of the package was too stiff; a run without the package uses 0 V sources instead.
56. **The kit's plain junction diodes stopped the bridge bench at ss_cold and ss_hot** (almost
    no series resistance). Fix: the kit's `_esd` forms, with 1.1 ohm.

## Offset bench (design review of the first cut, F5, L2, L7)

57. **The offset bench's PWL times ran backwards at the phase joins** (57.0 us, then 56.8 us):
    ngspice warned and the CM +15 and +30 mV ramps were not straight. Fix: those trip points
    are DC sweeps now; a test requires strictly rising times.
58. **A second analysis after the d_cosim transient hung ngspice** (waiting on a lock, no CPU)
    in one sample of two. Fix: two ngspice runs a sample; the second has no co-simulation and
    holds the code through bridges.
59. **cal_sar stayed unknown when EN rose before the first clock edge**: its clear needs a
    clock edge with EN low, or EN falling. Fix: the bench enables at 1 us.
60. **DC sweeps under the sign-off's compatibility mode (hsa) were ten times slower**, with gmin
    stepping at 106 of 161 points; with any XSPICE element in the circuit they were not. Cause
    not found. The second run holds its pins through dac bridges. Outside signoff the same
    seed drew another sample, so runs outside it set the same initialisation.
61. **The identity check of the two runs' mismatch sample failed in 5 of 8 samples**:
    trapezoidal ringing of about 0.6 mV on IB at 20 ns steps. Fix: the mean of the last 0.4 us.
62. **The ramp trip points of the old bench were biased** by the comparator's unequal rise and
    fall delays: 8 to 35 uV at 1.2 uV/ns, up to 88 uV untrimmed. The figures are DC now.
63. **The trim found at -20 C left one sample of 20 at 2.03 mV at 85 C and 1.98 V** (process
    ss; offset range runs, `make zcd-range-ss`): the trim step grows 1.13 to 1.30 times from -20
    to 85 C, the offset by another share. Fix: cal_sar searches again every 8,192 clocks
    (8.2 ms) in service.

## Crossings (each block's shortest bench at the corners the sign-off does not run)

64. **The window opened no window at ff, 1.62 V, 85 C with low passives** (window bench,
    ff_1v62_hot: one window in 20 us, 23 hold-off edges). A probe run showed the cause: the
    carrier-lost ramp, meant to trip 1200 ns after a rising edge, tripped 964 ns after it, inside
    the 1000 ns period; the too-short ramp tripped at 648 ns for 800. Every timer of the block
    scales as C VCTL / I, and here the MIM capacitance and VCTL are both at their lowest. With
    nominal passives at the same process, supply and temperature all 10 windows open. Mended:
    the timer current trimmed against CLK during calibration (entries 85 to 88); the window
    bench at ff_1v62_hot then opened every window, P8B tripping at 816 ns and TMO at 1216 ns.
65. **T_q and tau leave their budgets wherever process and passives do not offset each other**
    (window bench): T_q -21 / -17.5 / +19.9 % at ff_1v62_hot / ss_rc_low / ff_rc_high against
    +-15 %; tau -34 / -30 / +34 % off its law against +-20 %. The sign-off's corners pair ss
    with high capacitors and ff with low ones, which cancels the VCTL term: there T_q is 214.1,
    220.7 and 187.7 ns and tau 32.7, 36.7 and 27.0 ns (ss_hot, ss_cold, ff_hot). Mended by the
    trim against CLK (entries 85 to 88): T_q within -0.6 to +2.7 % and tau within -7.7 to
    +9.5 % of its law at the four corners and six crossings; tau no longer follows 1/vBAT.
66. **The comparator's rising delay on a 40 uV/ns ramp is 47.3 ns at sf** (budget 40; 28.0 at
    tt; 55.3 ns on 30 uV/ns). A probe of the inner nodes showed the cause: with X low, D2 sits at
    0.871 V at sf (0.783 V at tt) and must fall to about 0.68 V before X rises, about 190 mV of
    slew against 50 mV at tt: the clamp that holds D2 while X is low is a pfet, MN2's threshold
    an nfet's, and the gap opens at sf. Open: a clamp referred to an nfet.
67. **Bench: the window deck's glitches sit at fixed times set from tt's T_q**, so at ff_rc_high,
    fs, ss_rc_low and ss_cold with high passives a glitch lands before OPEN or after the blanking
    and the block, rightly, counts it as an edge and loses 2 or 3 windows; with the glitches
    moved, all 10 windows open. RUN falls at 20.216 us, between windows, so the fall inside a
    window is not measured there. With the timers trimmed (entries 85 to 88) the bench, its
    glitches at the same times, opened the same windows at the four corners and six crossings;
    it now also drops EN inside a window (OPEN falls 0.2 to 0.4 ns after RUN).
68. **Tooling: `benches/run_block.sh` at its four main corners ran `tt_mm` as plain `tt`** (the
    mismatch bench gave 20 equal offsets) and kept nominal passives where the sign-off's corners
    take high (ss) and low (ff). So the README's block figures at ss_cold, ss_hot and ff_hot are
    not at the sign-off's passives for the window, the zcd and the decap. Mended in the runner:
    the four main corners now take the sign-off's passives (ss high, ff low) and keep a deck's
    mismatch section, as the crossings do (sr_switch at ss_hot run through it). The README's
    block figures at ss_cold, ss_hot and ff_hot were made before and keep nominal passives.

## The drawn comparator (layout/zcd.py)

69. **Magic's DRC failed the first drawing**: tap contacts at the ring ends had under 0.12 um of
    tap (licon.7); pfet poly contacts sat 0.19 um from p+ diffusion where 0.235 um is needed
    (licon.9 with psdm.5a); a ring pin's mcon merged with a ring mcon (ct.1_b). Fix: 0.12 um of
    tap, poly contacts 0.24 um away, no mcon on ring pins.
70. **The first extracted comparator miscalibrated with no mismatch**: code 13, trimmed
    2.69 mV, 11 output edges on one slow crossing (schematic: code 15, 0.107 mV, one edge). The
    extraction showed the cause: a met4 spine in alphabetical order put X beside VG and Y over
    about 100 um; X carried 116 fF, 35 fF of it to Y and 33 fF to VG, and the clamp loop rang
    during the search. Fix: columns near their pins, 1.6 um apart, signal tracks separated:
    code 15, 0.103 mV, one edge.
71. **Metal-3 minimum area**: once the columns moved near their pins, a track holding a single
    via was 0.17 um2 against 0.24 um2. Fix: tracks at least 0.9 um long.
72. **The offset bench's identity check refused the extracted comparator** (9 to 20 samples of
    20 on successive layouts): after CAL falls at 12.5 us each output edge kicks IB, a
    high-impedance bias node, by about 15 mV through a few fF of wiring, for about 100 ns, and
    the check averaged IB over exactly that span. Fixes: the bias lines shielded by supply
    tracks (IB's mismatch between the runs from up to 2.6 mV to 22 to 54 uV); the check averages
    IB from 12.0 to 12.45 us, before CAL falls (`signoff run signoff/zcd.toml`: 20 of 20).
73. **The extracted comparator is 3.5 to 4 times slower than the schematic** (open): a 20 mV
    step takes 32 / 36 ns against 8.2 / 10.4 ns (copies of the delay bench, extracted against
    schematic). Shown on the same extracted netlist: with every wiring capacitance removed the
    delays equal the schematic's; removing only D2's 19 fF brings them to 15.1 / 19.4 ns. D2,
    the first gain node, has about 8 fF of its own. Moving the signal path into one band, the
    critical nets onto the lowest tracks and the long mirror devices upright brought it from
    64 / 68 ns to 32 / 36 ns. Open: D2 kept within a few fF by a hand-placed cluster, or a
    schematic that tolerates the load. Until then the receiver is simulated with the schematic.

## Logic through the flow

74. **Detailed placement failed after clock-tree synthesis** once the window's logic and the
    recalibration counter joined cal_sar (80 um by 80 um die). Fix: a 130 um by 130 um die;
    no violation, slack 0.421 ns slow and 0.135 ns fast (flow bench).

## The whole-receiver run's cost (design review of the first cut, F1), continued

75. **Which tolerance bounds the step** (system bench to 22 us at tt, commit 3226a13, four
    windows; each variant one run, six at once on the machine). As committed (gear, reltol
    1e-4, bypass, 5 ns cap): 29,316 points, 751 s. trtol 25: the same points to the last one
    (ngspice holds trtol at 1 in a deck with XSPICE devices: entry 96). reltol 3e-4: 21,090 points, 623 s. chgtol 1e-13 at
    reltol 1e-4: 15,644 points, 534 s. reltol 1e-3: 15,166 points, 492 s. Over the four windows
    every variant gave the same figures within a few tenths of a percent (reverse charge
    0.273 / 0.277 %, dead times within 10 ps, pins 3.026 / 3.023 V, power per 1.5 us within
    0.8 %). Most points sit at the edges of zcd_s and of the edge pulse EPG: about 440 points
    in the 30 ns around one zcd_s edge, at steps near 5 ps (a non-window microsecond has about
    1,200 points, one with a window about 2,500). Kept: reltol 1e-3, after the whole 50 us at
    the four corners (commit 3226a13 with that one option changed, four runs at once beside
    other work): efficiency 76.50 / 75.44 / 74.11 / 71.94 % against 76.52 / 75.31 / 74.14 /
    71.79 % at reltol 1e-4 (tt / ss_cold / ss_hot / ff_hot), reverse charge 0.404 / 0.369 /
    0.330 / 0.523 % against 0.398 / 0.365 / 0.327 / 0.520 %, start-up and calibration the same,
    23 windows, none missed, no hold-off restart; 1,450 to 1,570 s of analysis a corner (24 to
    26 CPU-minutes) against 37 to 40. The aim of 20 is still not met.
76. **Looser charge tolerance stopped the windows**: reltol 1e-3 with chgtol 1e-13 (and with
    1e-12, and with vntol 1e-5 and abstol 1e-10 added) opened no window in 22 us at tt: the
    edge pulses came and the hold-off ended (HD high), but OPEN never rose; the cause was not
    traced. Not used.
77. **A 20 ns step cap lost tank energy**: reltol 1e-3 with a 20 ns cap (316 s to 22 us) read
    the power into vBAT 2 to 3 % low against the 5 ns cap (1266 against 1293 uW over the first
    window's 1.5 us, 926 against 954 uW three windows later); the cause was not traced.
    Kept: the 5 ns cap.

## Planted faults

78. **The interlock slip that the design review names moved nothing**: with the S_R-off sense
    (GOFF) dropped from the active diode's turn-on, the bridge bench read 80.57 % and 0.548 %
    reverse charge at tt (as committed: 80.55 %, 0.547 %), 0.530 % at ss_cold and 0.686 % at
    ff_hot (0.53 and 0.69 % as committed). Cause: the diode turns on only once its pin is
    sensed above vBAT, and the pin cannot rise while S_R conducts, so the pin-high sense
    already carries the S_R-off condition. The opposite interlock, the diodes' gate-off sense
    (PGOFF) dropped from S_R's closing, moved nothing either (0.522 / 0.516 / 0.668 % at tt /
    ss_cold / ff_hot; the closing dead time fell from 0.38 to 0.19 ns at tt): the diode's
    pfet turns off two gates after CUT, well before S_R's large driver closes it. Planted
    instead: CUT left off the diode's enable gate, so the pfet stays on after its window until
    the armed side clears; the bridge bench read 3301 % reverse charge at tt.

## The drawn comparator, continued (the extracted core's speed)

79. **nwell.2a at a 1.5 um ring gap**: two pfet rings' nwells were 1.14 um apart, against
    1.27 um needed. Fix: a 1.7 um gap.
80. **Supply shields on both sides of D2 and X** raised D2's wiring from 17.0 to 27.4 fF and
    cut the D2-X coupling only to 1.9 fF: the rest of the coupling came from D2 and X pins
    0.5 um apart on MN2, MFN and MFP. Fix: the gate pins moved 0.5 um towards the quiet
    terminal, minimum-width risers, and the quiet nets M2D and VG between the two tracks; the
    shields dropped.
81. **MVGOFF moved into the input-switch block** gave VG a column beside INN and INP (INN-VG
    2.7 fF, VG 29.6 fF). Reverted.
82. **Layout alone cannot bring the extracted comparator near its schematic** (entry 73, open):
    with the track order, pins and rings above, D2's wiring fell from 17.0 to 13.9 fF (D2-X
    from 2.88 to 1.05 fF) and the 20 mV step from 36.4 / 32.3 to 29.6 / 23.9 ns at tt (copies
    of the delay bench on the extracted netlist; 10.4 / 8.2 ns on the schematic in the same
    copies). On the earlier extracted netlist, with every wiring capacitance of D2, X and Y
    removed, the step still took 13.5 / 11.0 ns and the 40 uV/ns ramp 66.8 ns (2.4 times the
    schematic); D2's length is set by the common-centroid I0 row and the cascode group. A
    schematic with four times the current in every mirror and MN2 and MN3 four times wider
    came within 1.12 to 1.50 times the schematic's delays on the extracted netlist (tt and
    ss_hot), at 21.9 against 5.4 uA a comparator (about 50 uA for three, some 10 points of
    efficiency): not taken.
83. **Four times the current alone failed at ss_hot**: D2 rose from 0.77 to 0.98 V at tt and
    the I0 pfets lost headroom at 1.62 V. In the trial above MN2 and MN3 were four times wider
    (D2 at 0.82 V).
84. **Doubling the stage-2 and stage-3 bias alone** left the step at 32.4 / 31.8 ns (against
    36.4 / 32.3): the charging of D2 by the input stage dominates.

## The window's timers trimmed against CLK (crossings, entries 64 to 67)

85. **The first trimmed diode was not monotonic** (DC sweep of the diode's copy current, tt):
    it mixed widths and lengths; the copy current rose from 414 to 462 nA from code 7 to 8, a
    W = 0.5 bit weighed about three times its share against the W = 5.25 fixed part, and a
    W = 12 copy gave 2.65 to 2.96 times a W = 3 one instead of 4, moving with the code. In the
    window bench tau (sized for 31 ns) came out at 24.3 ns at tt; the blanking shortened with
    it, so the 250 ns glitch counted as an edge and a window came an edge early. Sized for the
    old copy, the period ramps then tripped at 1652 ns, so every period read as short and no
    window opened. Shown by the sweep: the pfet's narrow-width effect at W = 0.5. Fix: every
    mirror device of the block made of one unit (W = 0.5, L = 4; m= copies; the half and
    quarter bits as 2 and 4 units in series), the capacitors sized again from tt runs.
86. **Bench: with EN rising before the first CLK edge cal_sar stayed unknown** (no CLK edge
    while EN was low, so CAL never rose and no window opened). Fix: the window bench's EN
    rises at 1.5 us, after a CLK edge with EN low.
87. **Tooling: in an ngspice control block `let x = (a > b)` reads as an output redirect**
    ("ambiguous output redirect"). Fix: `gt`.
88. **tau from a series-switched copy did not hold its calibration**: 28.98 ns at ff_1v62_hot
    to 34.73 ns at ss_cold, -16.5 to +14.5 % off its law, while T_q held within 3 % (window
    bench, 8 of the 10 corners). When the series switch closes, the 24-unit copy's drain
    charge is dumped onto the capacitor and the copy's step into saturation kicks the shared
    gate line; together about a quarter of tau, not scaled by the trimmed current. Without the
    switch the spread between ff_rc_high and ff_1v62_hot fell from 12 to 2 %. Fix: tau's copy
    always on, its reset switch taking the copy's current while idle (1.3 to 1.9 uA more);
    tau 30.95 to 33.97 ns, -7.7 to +9.5 % off its law at every corner and crossing.
89. **d_cosim reported time reversals at ss_hot once the window took CLK**: with the pin CLK
    feeding both the logic's bridge and the window's calibration-ramp gate, the system bench
    at ss_hot printed "time reversal ... in Icarus Shim VPI" at the CLK edges at 0.50 and
    3.50 us (ngspice stepping back about 30 ps after the logic had advanced), which voids the
    run; the other three corners printed none. Fix: a two-inverter clock input buffer in the
    top, whose output feeds both; the first 4.2 us at ss_hot then printed none.
90. **Bench: the sign-off refused the bridge bench at ss_cold, ss_hot and ff_hot** ("the deck
    ran at 27 C, not -20 C"): the deck set its own `.temp 27` for runs by hand. Fix: the deck
    sets no temperature; `benches/run_block.sh` adds the corner's after the vdd line to a deck
    that has none.
91. **108 pF of MIM on VBAT broke the bridge's reverse charge** (bridge bench with the package,
    tt): vBAT at the chip held within 1.72 to 1.89 V (1.34 to 2.14 V without), pins peaked at
    2.74 V (2.88), but the worst window read 3.77 % reverse charge (0.55 % without); as with the
    MOS decoupling of entry 54, the cause was not traced. Not taken.

## The drawn comparator in the receiver; the window's centre; the run's step control

92. **The drawn comparator in the receiver put the windows 36 ns late** (the system bench with
    zcd's layout key, extracted, T_q = 200 ns; working tree of 2026-12-21 on c3750ac, one run
    a corner): efficiency 73.8 / 71.6 / 72.3 / 69.7 % at tt / ss_cold / ss_hot / ff_hot
    against 76.2 / 76.2 / 74.2 / 71.2 % with the schematic; the windows centred 36.4 / 60.1 /
    34.4 / 20.9 ns after the free current peak, against -0.3 / +13.9 / -3.8 / -11.7 ns with
    the schematic (the measure of entry 93 on the clean-clone sign-off run's waveforms). Every
    row was still met. Cause, from the delay bench on the extracted netlist at tt: zcd_s trips
    a 30 uV/ns crossing in 67.9 / 69.1 ns (rise / fall) against 32.8 / 35.4 ns on the
    schematic, and T_q = T/4 - tau/2 - delays had been set for the schematic's delays. Fix:
    T_q 165 ns in the top: centre -0.1 ns and efficiency 76.0 % at tt; 163 ns after entry 95.
93. **Measure: the window centre read half the window for every early window.** Taken
    against the largest |i| near the window, it read 14.6 / 17.5 / 14.2 / 14.5 ns late at the
    four corners (the review's L8). But once S_R opens, the bridge puts about vBAT across the
    coil and the current falls at once, so the largest |i| sits at the opening of any window
    that opens before the free peak. Fix: the free peak from a fit of the ringing before the
    window (`free_peak_offset`, with a test on a windowed sinusoid that the old measure reads
    as 15.5 ns late); on the same waveforms -0.3 / +13.9 / -3.8 / -11.7 ns.
94. **What slows the extracted comparator: its wiring capacitance, not its devices** (entry
    82; copies of the delay bench at tt on the extracted netlist, Magic's coupling capacitors
    removed net by net, 2026-12-21). With every wiring capacitor removed: 11.1 / 8.6 ns for the
    20 mV step and 29.4 / 33.5 ns on 40 uV/ns (schematic 10.4 / 8.2 and 28.0 / 32.9; extracted
    as drawn 29.6 / 23.9 and 77.8 / 65.9). Rising step and ramp with only D2's removed 19.4 and
    48.4 ns; only X's 20.4 and 62.3; D2's, X's and Y's 12.7 and 48.0; every other net's but
    those three 25.8 and 72.2. The pair and the cascodes as two fingers each, as drawn (binned
    as W = 3 and W = 1), change nothing on the schematic (10.4 and 28.4 ns). Not mended in the
    layout: the window's T_q takes the delay (entry 92).
95. **The window's side select had a setup margin of five gate delays**: ZS0, which the logic
    samples at the edge pulse EPG's rising edge, settled 0.29 to 0.32 ns before it (tt; a short
    deck to 18.4 us with all nodes saved), below the standard cells' slow-corner setup time
    (up to 0.35 ns for the reset flip-flop at ss, -40 C, 1.60 V). A run at ngspice's analog
    step tolerance (`set xtrtol=7`) switched zcd_s, ZS0 and EPG within one 0.22 ns step: the
    logic took every edge for the other side, judged every period short and armed no window
    after the hold-off. Fix: the edge pulse starts two delay stages after zs2 (margin 2.11 /
    3.19 / 3.37 / 1.64 ns at tt / ss_cold / ss_hot / ff_hot, schematic), T_q 2 ns shorter;
    with xtrtol 7 the windows then opened. Entry 76 (chgtol 1e-13: the hold-off ended, OPEN
    never rose) has the same symptom; it was not rerun.
96. **`.options trtol` does nothing in the system deck**: ngspice lowers trtol to 1 in any deck
    with XSPICE devices (the log says "Reducing trtol to 1 for xspice 'A' devices"); trtol 25
    gave the same points and iterations to the last one (short deck). That is why trtol 25
    changed nothing in entry 75. Only `set xtrtol=N` changes it.
97. **xtrtol 7 stepped over S_R's closing** (short deck, entry 95's fix in place): one accepted
    step of 2.03 ns at 16.763 us carried CUT 1.7 V, the S_R gate 1.6 V and LB 1.3 V; the pin's
    overshoot to 2.4 V, resolved at trtol 1 in 122 points, was not seen. Cause: the step's
    truncation tolerance scales with the step's own capacitor current, so after 5 ns steps a
    jump that fits into about 2 ns (xtrtol 7), 1.2 ns (3) or 0.9 ns (2) passes; seen: 2.03,
    1.16 and 0.90 ns. Not used.
98. **xtrtol 2 and 3 moved the reverse charge** (full 50 us at tt, schematic): xtrtol 3, 28,921
    points, 18.2 CPU-minutes, one closing in a 1.16 ns step, reverse charge 0.574 % against
    0.503 %; xtrtol 2, 34,164 points, 21.7 CPU-minutes, a closing in a 0.90 ns step, 0.573 %,
    efficiency 76.73 against 76.13 %. Not used.
99. **A 1.5 ns cap with xtrtol 7** (full 50 us at tt): 41,911 points but 173,800 iterations
    against 259,488, 18.4 CPU-minutes; 0.61 ns steps still carried over 1 V of the S_R gate
    nine times; reverse charge 0.619 %, overlap 0.152 against 0.111 ns. Not used.
100. **abstol 1e-10 and itl4 25 changed nothing** (short deck, trtol 1): 12,900 and 12,861
    attempted points against 12,804, iterations within 1 %. Not used.
101. **Tooling: CPU time of equal work moves by up to half with the machine's load**: the same
    short deck took 254 and 376 s; the full 50 us at tt took 25.2 and 19.2 CPU-minutes with the
    same 43,925 points. Point and iteration counts compare runs; seconds do not.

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

## CLK's duty cycle, the logic's power, the flow's constraints, the layout tests (design review of the closed corners, G2, M1, M3, M4)

110. **A clock off 50 % duty stopped every window** (window bench at tt, CLK high for 300 of each
   1000 ns, on 11ff92b). The calibration ramp charged only in CLK's low half, 700 ns here: every
   trial code read fast, the search ended on T_W = 31, and the timers were still 37 % slow: P8B
   tripped 1118.7 ns (816.5 ns at 50 %) and TMO 1650.9 ns after a rising edge, so every 1000 ns
   period read as short and no window opened (none from 13 to 24.3 us). Fix: the ramp charges
   over a whole CLK period, from a reset pulse of five delay stages after one rising edge to the
   next rising edge, into 596 fF (300 fF for the half period). Window bench at tt: T_W 12, T_q
   200.26 ns, tau 31.50 ns at 30, 50 and 70 % high time alike.
111. **The whole-period ramp ends one code lower at ff_hot** (window bench, the four corners, on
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
112. **The system bench at 70 % high time stopped at 30.2 us** (tt, `--at clk_duty=0.7`, on
   40640e6): "timestep too small" at xdut.xesb.xdn.a1, the pad diode's internal node that
   stopped two review runs before (a coil off its nominal resistance; CLK at 55 %). Until then:
   calibrated in 11.5 us, 10 windows, none missed, reverse charge 0.45 % worst. The same deck at
   clk_duty 0.701 ran to 50 us: every row met (efficiency 76.02 %, 23 windows).
113. **The flow at a slow corner below the package's VCTL low, with ZS0's 1.65 ns setup at both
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
114. **In the receiver the timers run about one code step shorter than before at tt and ss_hot**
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
115. **The layout tests skipped without klayout.db** (`pytest.importorskip`): a check that could
   not run passed. They now fail at collection (a copy without the module: 1 error, where the
   old file gave "1 skipped").

## The window's current floor (design review of the closed corners, G3)

Runs on the working tree of 2026-12-22 on
11ff92b, the drawn comparator extracted (signoff sim), unless they say otherwise.

116. **A floor on one pin against VSS refused every window.** zcd_a as it was (VSS against LB)
   with its trip one code up in service; floor bench, tt: no window opened. zcd_a rose 343 ns
   after the current's zero at 23 mA, after T_q had ended (235 ns). The run showed the pins'
   common mode moving with the current: at the current peak LB = -0.058 i and LA = +0.148 i
   (ideally -0.10 and +0.10 i, R_on/2 each; +1.0 mV of common mode at 23 mA, with 1 pF from the
   coil's EMF end to the board in the bench); the cause of that common mode was not traced. A
   1.3 mV trip on 1.35 mV of peak signal left the comparator nearly no overdrive. A single pin
   also cannot hold the floor over the residual offset: +-0.7 mV is +-12 mA at 0.058 ohm.
   Fix: zcd_a and zcd_b across S_R (LA against LB and LB against LA, i R_on, 0.207 ohm at tt),
   the trip two codes up in service.
117. **A latch that held a refused window took its other state.** The window's floor had a NOR
   latch of minimum gates (set while T_q had ended and the comparator read 0, cleared while no
   side was armed), so that a refused window could not open later. Floor bench, tt, two runs:
   in every window the latch's output went from 0 to 1.7 V within one 0.74 ns time step, about
   4 ns before T_q ended, with its set and clear inputs steady; windows that the floor passed
   were refused. The tool notes record latches taking their other state in a cut step. Fix:
   first no memory (entry 120), then a dynamic node that is only pulled down while armed.
118. **Without the floor the bench's last window stopped the run.** Floor bench, tt, the floor's
   comparator inputs tied to VCTL (the planted fault): windows opened at 21.0, 11.7 and 4.7 mA
   with 0.59, 1.36 and 10.5 % of their charge returned; the next, below 1 mA, stopped the run
   at 21.74 us ("timestep too small" at xesb.xdn.a1, a pad diode's internal node). Fix (bench):
   the run ends at 21.5 us, before that window, so the fault fails the row by its figure
   (10.5 %) rather than by a void run.
119. **Every window returns about 3 pC, whatever its current.** Floor bench: 3.3 pC out of 555 pC
   at 21 mA (tt), 3.2 of 272 pC at 11.7 mA (ss_hot, 1.18 %), 5.6 of 53 pC at 4.7 mA (tt, no
   floor). At 2 % per cycle that alone needs about 160 pC a window, about 8 mA at the opening:
   the floor's lowest point must stay above that, not only above the 5.7 mA that a window
   takes. Not traced to its parts.
120. **With no memory, the floor let short windows through.** System bench, tt, EMF 50 mV
   (working tree of 0e82169, the floor's enable with no memory): 5 windows at 13.6 to 13.9 mA,
   their centres 35 ns after the free current peak on average (against -0.5 ns at 150 mV), each
   delivering 52 to 155 pC against about 3.5 pC out (a whole window at that current delivers
   about 400 pC): reverse charge 6.7 % worst, 2.2 to 2.7 % the others; the battery gave 16 uW
   net from the first window on. Late and short is what an enable with no memory allows when
   the comparator rises after T_q has ended; the waveforms were not kept to show it. Fix: a
   window refused when T_q ends stays refused until its arm clears (the window's dynamic node
   held).

## Review cases

121. **The zcd_s offset review case no longer applied** (`patch --dry-run` on commit 11ff92b:
     the hunk's context still named an earlier zcd_a line, `xza VSS lb_s za zen`, and matched
     only with fuzz 2 at an offset of 17 lines; on the tree with the window's floor it failed).
     Fix: the patch made again against the current top, same change (2 mV in series with zcd_s's
     + input).
