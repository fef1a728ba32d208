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
