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
