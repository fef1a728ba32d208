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
