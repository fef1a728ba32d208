# Broadcoil

Broadcoil is an inductive power receiver IP on SKY130 (sky130A, 1.8 V devices). It charges a
storage rail vBAT (1.62 to 1.98 V) from a 10 uH coil a few centimetres from its transmitter,
through a switched resonant bridge: the coil and an off-chip 2.53 nF capacitor resonate at
1 MHz through an on-chip switch S_R, and a window centred on every third current peak opens
S_R and lets the bridge (two active pfet diodes and a cross-coupled ground pair) apply vBAT
against the tank current. Three zero-current comparators time the bridge; their offsets, and
the current of the window's timers against the 1 MHz clock, are trimmed at start-up by
successive-approximation searches (SystemVerilog, run inside ngspice through d_cosim). Its main figure is the share of the coil's deliverable power
P_O' = vEMF^2 / (8 R_SER) (896 uW at 150 mV and 3.14 ohm) that reaches vBAT, net of all its
own supply current.

## Block diagram

```
          coil 10 uH, 3.14 ohm               on chip
  EMF ---/\/\/---UUUU----o LA --+------------+-------------+----------------+
  150 mV                        |            |             |                |
  1 MHz                    sr_switch     ground_pair   active_diode A    cm_clamp
                          (S_R: 2 x lvt,  (MGA, MGB,    (pfet LA->VBAT)   (pins to VSS
                           source M)       nfet_01v8)   active_diode B     while S_R
    +----||--------------o LB --+------------+-------------+----------------+ is closed)
       2.53 nF                  | G                         | ARM ZC GOFF CUT
                           sr_driver <--- sr_latch <------ window (edge pulse, blanking,
                            | PGA PGB      SET=CUT          period ramps, T_q, tau,  ^ ZS
                            | GOFF         RST=OPEN         current floor, calibration
                                                            ramp over a CLK period)  ^ ARM
                                                              | EPG ZS0 P8B TMO TEND TF ^ T_W
              zcd_s (LA vs LB) -----------------------------------+---------+
              zcd_a (LA vs LB), zcd_b (LB vs LA) ---> window's floor, ZC of  |
                                                      the diodes             |
                                                                   v         |
              logic top (rtl/broadcoil_logic.sv, one d_cosim instance):      |
                cal_sar: TRIM_S/A/B[4:0], T_W[4:0], CAL, CAL_DONE <--- CLK, EN
                         (four searches at once: three offsets, the timers;  |
                          zcd_a and zcd_b run two codes up once calibrated)  |
                window_ctl: hold-off, whole-period check, divide by 3 -------+
              bias (1 uA in) ---> comparators, window
              supply_decap: VBAT 1.0 nF through 2 ohm; VCTL 108 pF, and 432 pF through 3 ohm
              esd (x2) on the pads LA and LB
```

One block a file in `ip/` (hand-written SPICE, sizes with their reasons beside the devices):
`sr_switch`, `sr_driver`, `sr_latch`, `ground_pair`, `cm_clamp`, `active_diode`, `zcd`,
`window` (its analog part), `bias`, `esd`, `supply_decap` (the damped decoupling of VBAT and
VCTL), the shared gates `gates.spice`, and the top
`broadcoil.spice` with its estimated wire loads. The logic is synthesisable SystemVerilog
under one top, `rtl/broadcoil_logic.sv`: the start-up search `rtl/cal_sar.sv` (the three
comparators' offsets and the window's timer current, four searches on the same clocks) and the
window's state logic `rtl/window_ctl.sv` (hold-off, divide by N, side select, whole-period
check), run in ngspice through a single d_cosim instance and through the stock OpenROAD flow
as one block. Every timer of the window (T_q, tau, the blanking and the period ramps) is a
mirrored current into a MIM capacitor; the mirror's diode is trimmed during calibration so
that a calibration ramp built like the timers crosses its threshold at the end of one whole
CLK period (rising edge to rising edge), which holds every timer over process, passives, vBAT,
temperature and CLK's duty cycle. A window opens only if the armed side's comparator, across
S_R with its trip two codes up, reads the current's direction when T_q ends, so that no window
opens at a tank current too small to carry it (a faded carrier, weak coupling): on a decaying
tank (floor bench, four corners) windows were refused at 4.9 to 11.9 mA and opened at 11.7 mA
and above.

## Results

Every figure below names its run and says what it simulates: the sign-off's rows simulate the
drawn comparator extracted and the other blocks' schematics (they are not drawn); the block
benches and the review runs simulate schematics unless they say extracted.

**Specification rows**, from the clean-clone sign-off run: `.ci/run` (`make test`) on a clean
clone of commit 3d99c80, 2026-12-22: `signoff run signoff/broadcoil.toml` and, beside it,
`signoff run signoff/zcd.toml`. The first simulates the drawn comparator extracted (its layout
from `layout/zcd.py`, Magic's capacitance) and the schematics of the other blocks, which are not
drawn; the second signs off the drawn comparator alone. The first's offset bench draws 20
fixed-seed mismatch samples a corner and runs cal_sar's search through d_cosim, then finds the
trip points with the code held; its system bench runs the whole receiver for 50 us from a dead
tank (EN at 1 us; gear, reltol 1e-3, bypass, 5 ns step cap) at each corner, with the logic
(cal_sar with its four searches and the window's state logic) in one d_cosim instance, the pads'
ESD and the damped decoupling in the top, and the package (1 nH and 0.1 ohm on VBAT, VCTL and
VSS) between the board's supplies and the chip; its bridge bench runs the power path alone with
the package, the ESD and the decoupling; its floor bench runs the receiver without zcd_s on a
decaying tank with no carrier. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot
(1.62 V, 85 C), ff_hot (1.98 V, 85 C). Verdicts: broadcoil SIGNOFF OPEN (every row met but
model_agreement, which is pending: no model yet); zcd SIGNOFF PASS. `signoff sim` runs of the same
circuit before that commit gave the same figures (the merged runs of the review table).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| efficiency_typ, efficiency | >= 50 % at tt; >= 40 % | 75.6 % | 74.6 % | 73.6 % | 70.5 % |
| efficiency_extracted (stretch: the drawn core extracted) | >= 48 % | 75.6 % | 74.6 % | 73.6 % | 70.5 % |
| P_BAT into vBAT, net (uW) | | 677 | 668 | 659 | 632 |
| reverse_charge (worst cycle) | <= 2 % | 0.37 % | 0.16 % | 0.13 % | 1.45 % |
| bridge_reverse_charge (the project's row: power path with the package, ESD and decoupling) | <= 2 % | 0.030 % | 0.025 % | 0.023 % | 0.36 % |
| floor_reverse_charge (the project's row: decaying tank, the window's floor) | <= 2 % | 0.28 % | 0.23 % | 0.27 % | 0.37 % |
| startup | <= 30 us | 15.8 us | 15.8 us | 15.8 us | 15.8 us |
| cal_time | <= 20 us | 11.5 us | 11.5 us | 11.5 us | 11.5 us |
| control_current | <= 230 uA at tt | 50.9 uA | (44.2 uA) | (47.5 uA) | (69.4 uA) |
| offset_trimmed (worst of 20 a corner) | <= 2 mV | 0.70 mV worst over the four corners (ss_cold; 80 samples, the comparator extracted); the comparator alone in signoff/zcd.toml: 0.64 mV at tt (20 samples) | | | |
| offset_untrimmed (reported) | | 0.009 to 6.05 mV over the 80 samples | | | |
| model_agreement | <= 10 % | no model yet (pending) | | | |
| logic_bench, logic_reset | 0, 0 | 0 failures; 0 unknown outputs | | | |
| flow_violations, slack_slow, slack_fast | 0, >= 0, >= 0 ns | 0; 0.1135 ns; 0.1322 ns (the logic top; slow corner ss, -40 C, 1.44 V) | | | |

The sign-off prints efficiency_extracted as "met on the schematic" because the blocks other
than the comparator are not drawn; in these runs the comparator itself is its extracted
netlist (the report's note names every other block as "simulated from the SPICE netlist, with
no layout extracted"). The logic runs in d_cosim and draws no current: the flow bench's power
report of the routed logic at tt, at its real rates, gives 10.99 uW (6.1 uA, 1.23 % of P_O'),
so with it the control current at tt is about 57.0 uA and the efficiency about 74.4 %.

Review figures of the same system runs (tt / ss_cold / ss_hot / ff_hot): 23 / 23 / 23 / 23
windows in each run, 0 / 0 / 0 / 0 missed after the first, 0 / 0 / 0 / 0 hold-off restarts; tank
current peak 24.0 / 24.5 / 24.7 / 22.7 mA; windows centred -2.6 / 27.2 / -3.7 / -18.6 ns after
the free current peak (the peak the current would have had with no window, fitted over the 400
ns before it; negative: early), the side select's setup before the edge pulse at least 2.11 /
3.20 / 3.37 / 1.64 ns; dead times S_R off to pfet on 0.42-0.78 / 0.37-0.71 / 0.37-0.70 /
0.47-0.88 ns, pfet off to S_R on -0.12 / -0.21 / -0.16 / -0.07 ns (a commutation overlap at
closing, counting a pfet that conducts as a channel diode); pins -0.38 to 2.82, -0.40 to 2.74,
-0.33 to 2.52, -0.34 to 2.86 V; the largest voltage across a device on a pin, a sense line or a
diode's sense node 2.84 / 2.76 / 2.55 / 2.88 V (a ground-pair nfet; the main pfets at most 2.18
/ 2.02 / 1.96 / 2.32 V; the diodes' sense node at most 1.17 / 0.93 / 1.02 / 1.43 V), above 2.2 V
for at most 0.83 / 1.27 / 1.10 / 0.71 ns a window (design review of the first cut, F3: not met);
pin common mode at the vC peaks 1.05 / 1.36 / 1.36 / 0.91 mV; forward drain-to-nwell charge
2.5e-08 / 2.3e-07 / 3.9e-07 / 6.6e-08 pC a cycle; the pads' pin-to-VBAT diode's forward charge
at most 12.7 / 22.5 / 27.3 / 9.3 pC a window; at the chip, vBAT 1.75-1.96 / 1.57-1.80 /
1.56-1.76 / 1.93-2.10 V, VCTL at most 67 / 41 / 47 / 92 mV below the board's vBAT, the chip's
ground bouncing 87 / 61 / 67 / 111 mV. Planted faults: cal_sar_inverted_decision caught by logic_bench (336 failures);
diode_cut_dropped caught by bridge_reverse_charge at every corner (1976 to 29992 %);
window_floor_dropped caught by floor_reverse_charge at every corner (2.39 to 19.8 %). The drawn comparator: 115.2 um x 141.5 um each,
DRC and LVS clean, its planted layout fault caught by LVS.

**At the application's edges** (review runs; docs/review.md, G1 to G5 and M5). CLK high for 30
and 70 % of its period (system bench at tt, working tree of commit 3d99c80, with the package):
every row met, 23 windows, efficiency 75.63 and 75.62 % (75.59 % at 50 %), the windows' centre
within 0.3 ns of the 50 % run; the window bench found the same timer code at 10 to 90 % (tt,
ss_cold) and 30 to 70 % (ff_hot). The carrier removed for 20 us and restored, and a weaker
coupling (system bench at tt, working tree of 3d99c80, with the package): no window opened at
under 14.7 mA, none returned more than 1.81 % of its charge, and each left the battery at least
299 pC; windows resumed 5.7 us after the carrier returned; at EMF 100 and 80 mV the receiver
delivered 75.2 and 58.1 % of their own P_O', at 50 mV the battery gave 37 uW, the receiver's
own idle current with one window in 50 us. The coil at 3.0 to 4.5 ohm and CLK at 45 to 55 % (eight system
runs at tt, the power path's working tree without the package; the two far corners again on
3d99c80 with it): every run finished with its figures, reverse charge at most 1.07 %.

![System bench at ss_hot](docs/plots/system_ss_hot.png)

*The system bench at ss_hot with the package, from `signoff sim signoff/broadcoil.toml system
--corner ss_hot` on the working tree of commit 3d99c80 (the drawn comparator extracted, the other
blocks' schematics; the same deck and figures as the sign-off's): tank current from a dead tank,
power into vBAT (mean over one 3 us pattern) against P_O' and the 50 % row, and the last 3 us
with both pins and the window. Generated by `benches/plot_system.py` from that run's waveforms.*

![The drawn comparator core](docs/plots/zcd_layout.png)

*The three comparators (zcd_s, zcd_a, zcd_b) as drawn by `layout/zcd.py`, each with its trim
DAC array, input pair and cascodes with dummies, and guard rings; generated by `make
layout-png`.*

**Blocks**, from the block benches (`make bench B=NAME CORNER=...`, plain ngspice decks, run
on 2026-12-20 on the committed blocks; tt / ss_cold / ss_hot / ff_hot):

| Block | Figure | tt | ss_cold | ss_hot | ff_hot | Budget (plan) |
|---|---|---|---|---|---|---|
| sr_switch + sr_driver | R_on LA-LB (ohm) | 0.207 | 0.210 | 0.301 | 0.211 | about 0.2 (0.3 at ss_hot) |
| | charge from VCTL per open-close cycle (pC) | 35.3 | 30.3 | 31.3 | 42.8 | <= 1.5 x C_G V |
| | G fall / rise (ns) | 0.51 / 0.70 | 0.56 / 0.94 | 0.69 / 0.86 | 0.45 / 0.60 | <= 1.5 |
| | idle current (nA) | 2.2 | 0.1 | 7.9 | 531 | |
| ground_pair (nfet_01v8, 1.2 mm) | R_on (ohm) | 0.64 | 0.68 | 0.91 | 0.71 | <= 1 |
| active_diode | off-leakage from VBAT (nA) | | | | 323 (0.065 % of delivered charge) | <= 0.5 % |
| bridge (bench-timed windows, package, ESD, decoupling) | eff_pct, power path alone | 80.6 | 80.1 | 78.4 | 78.2 | |
| | reverse charge, worst cycle (%) | 0.030 | 0.025 | 0.023 | 0.36 | <= 2 |
| | dead time opening / closing (ns) | 0.84-0.95 / 0.36 | 1.00-1.13 / 0.56 | 0.95-1.05 / 0.55 | 0.77-0.88 / 0.27 | 0.2 to 0.8 |
| | pin min / max (V) | -0.38 / 2.75 | -0.40 / 2.68 | -0.33 / 2.46 | -0.34 / 2.80 | -0.2 / vBAT + 0.3, but 1 ns |
| | ns a window above vBAT + 0.3 V / below -0.2 V | 0.88 / 0.19 | 1.44 / 0.22 | 1.24 / 0.18 | 0.58 / 0.17 | <= 1 (window start) |
| zcd | step delay at 20 mV, rise / fall (ns) | 6.6 / 5.8 | 8.5 / 6.7 | 6.7 / 7.3 | 5.6 / 5.3 | <= 3 |
| | delay on a 40 uV/ns ramp, rise / fall (ns) | 29 / 33 | 40 / 37 | 28 / 36 | 22 / 26 | <= 40 |
| | supply current on (uA) | 5.4 | 5.0 | 5.7 | 5.9 | <= 15 |
| | LSB (mV); range at code 0 / 31 (mV) | 1.29; -19.4 / 20.6 | 1.15; -17.2 / 18.5 | | 1.47; -22.1 / 23.3 | range >= 4 sigma |
| window | timer trim code found (0 to 31) | 12 | 9 | 9 | 15 | inside the range |
| | T_q (ns); tau (ns) against its law | 200.3; 31.5 (31.25) | 209.8; 34.1 (34.7) | 203.4; 32.4 (34.7) | 196.9; 30.9 (28.4) | T_q +-15 %, tau +-20 % |
| | P8B / TMO trip after a rising edge (ns) | 814 / 1213 | 818 / 1209 | 822 / 1222 | 820 / 1223 | inside 1000 ns with margin |
| | current from VCTL running (uA) | 3.8 | 3.3 | 3.5 | 6.4 | <= 10 |
| bias | each output (uA) | 0.93 | 0.92 | 0.93 | 0.95 | |

The ground pair's row is from its bench on the power path's working tree of 2026-12-22 (nfet_01v8
at 1.2 mm); the bridge's rows from `signoff sim signoff/broadcoil.toml bridge` at the four corners
on the working tree of commit 3d99c80 (the damped decoupling, the sense-node limit, the new
ground pair; its opening dead time, over the plan's 0.8 ns, grew with the package and the
sense-node limit: failure log 105). The window's code, T_q and tau rows are from its bench with
the calibration ramp over a whole CLK period (`bash benches/run_block.sh window CORNER`, the
clock's working tree of 2026-12-22, commit ce39c02); at 10, 30, 70 and 90 % high time (tt,
ss_cold) and 30 and 70 % (ff_hot) it found the same code, with T_q and tau within 0.1 ns of the
50 % run. Its P8B / TMO and current rows are from the earlier runs (at tt on commit 3d99c80:
816.5 / 1215.2 ns and 4.1 uA). The window's rows are
from its bench with the timers trimmed against CLK (`bash benches/run_block.sh window CORNER`,
working tree of 2026-12-21, the logic top with the trim search in d_cosim, schematic); at the
six crossings too every window opened, T_q stayed within -0.6 to +2.7 % and tau within -7.7 to
+9.5 % of its law (review table, X1). The other ss and ff columns of these block benches were
run with nominal resistors and capacitors, where the sign-off's corners take them high (ss) and
low (ff); the runner now takes the sign-off's (failure log, 68). At the crossings the
comparator's ramp delay is 47 ns at sf (not mended). The zcd rows come from the second round of
the comparator (its delay and current are unchanged by the third round's half-unit trim cell at
tt: 6.5 / 5.9 ns, 5.4 uA; the other corners of the third round's delay were not run). Misses
against the plan's block budgets: the comparator's step delay (5.3 to 8.5 ns against 3 ns) and
the pins' excursions at the window edges. The drawn comparator, extracted, is slower again
(copies of the delay bench on its extracted netlist at tt, 2026-12-21): 29.6 / 23.9 ns at the 20
mV step and 77.8 / 65.9 ns on 40 uV/ns, over both budgets, from its wiring capacitance (failure
log 94); the receiver's T_q is set for it (163 ns; failure log 92). The window's tau, held by
the trim, no longer follows 1/vBAT: within -7.7 to +9.5 % of the law at 1.62 and 1.98 V in
the trim runs, -6.8 to +10.5 % in the runs on 8d5662e (within the plan's +-20 %).

**Bench run times** (one core a run, this machine; from the clean-clone sign-off run of
3d99c80, read from each run's start and end while four system runs and, at their end, four
review runs shared the eight cores): system bench with the package 17.8 / 21.0 / 21.2 / 21.1
CPU-minutes (ss_hot / ss_cold / tt / ff_hot); the package design runs gave 12.3 to 14.9 with it
and 12.3 without it at tt (53,299 and 44,454 time points) on a quieter machine. The design
review's aim of 20 is still not met at three corners (F1): ngspice holds its step tolerance at 1
in any deck with XSPICE devices, and every looser setting tried stepped over S_R's closing
(failure log 43 to 45, 75 to 77 and 95 to 101); the CPU time of one and the same run moves by up
to a half with the machine's load. Floor bench 2.7 to 4.0 minutes a corner, and 2.2 to 2.5
under its planted fault; bridge bench about 18 s a corner, and again under its planted fault;
offset bench about 0.4 CPU-minutes a sample (80 samples; the earlier runs' figure); the drawn
comparator's configuration about 3 minutes with its DRC, LVS and 20 extracted samples; flow
bench about 4 minutes; logic bench seconds; sr_switch, ground_pair, diode_leak about 10 s;
zcd benches 80 to 140 s; window bench about 3 minutes. The whole sign-off run, faults included,
comes to about 155 CPU-minutes (within 200). CI wall time: 28.3 minutes (`.ci/run` on a clean
clone of 3d99c80 with an empty HOME; 30.9 on da7f16c; the plan aims at 30, the design review
allows 45).

## Pins

| Pin | Type | Direction | Range | What it does |
|---|---|---|---|---|
| LA, LB | power | inout | -0.2 V to vBAT + 0.3 V, but at a window's edges down to -0.40 V (below -0.2 V for at most 0.22 ns a window) and up to vBAT + 1.2 V (above vBAT + 0.3 V for at most 1.44 ns a window): the pins from the sign-off run's system bench (the comparator extracted, the other blocks' schematics), the times from the bridge bench (schematic), both in Results | coil and resonant capacitor |
| VBAT | power | output | 1.62 to 1.98 V | storage rail, fed by the active diodes |
| VCTL | supply | input | = vBAT | control supply |
| VSS | ground | | 0 V | |
| IBIAS | analog | input | 1 uA into the pin, from a source with little capacitance: the line is held at VSS while EN is low, and must settle well before the search's first decision, 7 us after EN (the benches drive it from an ideal 1 uA source with 10 Mohm to VSS and no capacitance; no run here puts capacitance on the pin) | bias reference |
| CLK | digital | input | 0 / VCTL, 1 MHz, high for 30 to 70 % of its period (runs below) | calibration clock and the timers' reference |
| EN | digital | input | 0 / VCTL; must be low while VCTL comes up (the logic has no power-on reset) | enable: low keeps S_R closed, diodes and comparators off, and clears the calibration; the search starts on CLK after EN rises |
| N1 | digital | input | 0 / VCTL | strap: 0 = a window every third vC peak, 1 = every peak |
| CAL_DONE | digital | output | 0 / VCTL | calibration finished |
| TRIM_S/A/B[4:0] | digital | output | 0 / VCTL | the three comparators' trim codes |

## Commands

On a fresh machine, from the project's root:

- `make sim`: the main job, the system bench at the typical corner with the drawn comparator
  extracted and the package (about 15 to 21 minutes of one core); prints every figure of the run.
- `make test`: what CI runs: the measurement code's unit tests, then `signoff run` on the
  configuration `signoff/broadcoil.toml` (every row at every corner, mismatch samples, the
  logic bench, the flow and the planted faults) and, side by side, on the drawn comparator's
  `signoff/zcd.toml` (DRC, LVS, extraction and the offset row on the extracted comparator,
  with its planted layout fault); it builds the logic for d_cosim and the GDS first.

Other targets: `make sim CORNER=ss_hot` (the system bench at another corner), `make layout`
(the zcd core's GDS from `layout/zcd.py` into `build/gds/`), `make layout-png` (its picture,
`docs/plots/zcd_layout.png`), `make zcd-range`, `zcd-range-ss`, `zcd-range-ff` (the trim held
over temperature and supply), `make zcd-edges` (output edges per slow crossing at every
corner), `make zcd-noise` (the comparator's noise estimate), `make offset CORNER=ss_hot` (20
mismatch samples of the offset bench), `make floor CORNER=...` (the floor bench),
`make bench B=sr_switch CORNER=ff_hot` (a block bench at a corner; benches `sr_switch`,
`bridge`, `diode_leak`, `ground_pair`, `zcd_delay`, `zcd_trim`, `zcd_mismatch`, `window`,
`sr_latch`), and the review runs `make review-n1`, `review-en-vcpeak`, `review-en-ipeak`,
`review-glitch`, `review-no-emf`, `review-zcd-s-offset`, `review-duty` (the system bench at tt
with CLK high for 30 and 70 % of its period), `review-window-duty CORNER=...` (the window bench
at 30 and 70 %), `review-low-current` (the system bench at tt with the carrier removed from 25
to 45 us, run to 80 us, and at EMF 50, 80 and 100 mV; also one at a time as
`review-carrier-gap`, `review-emf50`, ...) and `make -j2 sweep-coil-clock` (the system bench
at tt over the coil's series resistance, 3.0 to 4.5 ohm, and CLK's high time, 45 to 55 %;
it fails if a run stops or gives no figures); results in `docs/review.md`.
`python3 benches/plot_system.py RUN_FOLDER VDD OUT.png TITLE` draws a system run (it needs
matplotlib, which `make test` does not).

The project needs the machine's `signoff` command, its sign-off: it runs the benches at the
corners of the locked limits (`signoff/broadcoil.limits.toml`, an identical copy of the
locked file) and judges every row. Its last line is the verdict; only `SIGNOFF PASS` is
signed off. Rows not met yet and parts not built yet are listed in `signoff/pending`, which CI
prints. Also needed: ngspice 45 with d_cosim and Icarus Verilog (`ivlng`), Icarus Verilog,
the sky130A kit under `$PDK_ROOT`, and for the flow bench OpenROAD-flow-scripts under
`$FLOW_HOME`.

## Documents

- `docs/review.md`: the review table, each finding of the design review with its run.
- `docs/failures.md`: each design failure, its cause and its fix.
- `signoff/pending`: what is not met or not built, with the reasons.
