# Broadcoil

Broadcoil is an inductive power receiver IP on SKY130 (sky130A, 1.8 V devices). It charges a
storage rail vBAT (1.62 to 1.98 V) from a 10 uH coil a few centimetres from its transmitter,
through a switched resonant bridge: the coil and an off-chip 2.53 nF capacitor resonate at
1 MHz through an on-chip switch S_R, and a window centred on every third current peak opens
S_R and lets the bridge (two active pfet diodes and a cross-coupled ground pair) apply vBAT
against the tank current. Three zero-current comparators time the bridge; their offsets are
trimmed at start-up by a successive-approximation search (SystemVerilog, run inside ngspice
through d_cosim). Its main figure is the share of the coil's deliverable power
P_O' = vEMF^2 / (8 R_SER) (896 uW at 150 mV and 3.14 ohm) that reaches vBAT, net of all its
own supply current.

## Block diagram

```
          coil 10 uH, 3.14 ohm               on chip
  EMF ---/\/\/---UUUU----o LA --+------------+-------------+----------------+
  150 mV                        |            |             |                |
  1 MHz                    sr_switch     ground_pair   active_diode A    cm_clamp
                          (S_R: 2 x lvt,  (MGA, MGB)    (pfet LA->VBAT)   (pins to VSS
                           source M)                    active_diode B     while S_R
    +----||--------------o LB --+------------+-------------+----------------+ is closed)
       2.53 nF                  | G                         | ARM ZC GOFF CUT
                           sr_driver <--- sr_latch <------ window (edge pulse, blanking,
                            | PGA PGB      SET=CUT          period ramps, T_q, tau)  ^ ZS
                            | GOFF         RST=OPEN           | EPG ZS0 P8B TMO TEND ^ ARM
              zcd_s (LA vs LB) -----------------------------------+---------+
              zcd_a (VSS vs LB), zcd_b (VSS vs LA) ---> ZC of the diodes   |
                                                                   v         |
              logic top (rtl/broadcoil_logic.sv, one d_cosim instance):      |
                cal_sar: TRIM_S/A/B[4:0], CAL, CAL_DONE  <--- CLK, EN        |
                window_ctl: hold-off, whole-period check, divide by 3 -------+
              bias (1 uA in) ---> comparators, window          VCTL decap 108 pF
              esd (x2) on the pads LA and LB
```

One block a file in `ip/` (hand-written SPICE, sizes with their reasons beside the devices):
`sr_switch`, `sr_driver`, `sr_latch`, `ground_pair`, `cm_clamp`, `active_diode`, `zcd`,
`window` (its analog part), `bias`, `esd`, the shared gates `gates.spice`, and the top
`broadcoil.spice` with its estimated wire loads. The logic is synthesisable SystemVerilog
under one top, `rtl/broadcoil_logic.sv`: the start-up search `rtl/cal_sar.sv` and the window's
state logic `rtl/window_ctl.sv` (hold-off, divide by N, side select, whole-period check), run
in ngspice through a single d_cosim instance and through the stock OpenROAD flow as one block.

## Results

Every figure below names its run and comes from the schematic, except the drawn comparator's
own configuration, which is extracted.

**Specification rows**, from the clean-clone sign-off run: `.ci/run` (`make test`) on a clean
clone of commit e79b903, 2026-12-21: `signoff run signoff/broadcoil.toml` and, beside it,
`signoff run signoff/zcd.toml`. Its offset bench draws 20 fixed-seed mismatch samples a corner
and runs cal_sar's search through d_cosim, then finds the trip points with the code held; its
system bench runs the whole receiver for 50 us from a dead tank (EN at 1 us; gear, reltol 1e-4,
bypass) at each corner, with the logic (cal_sar and the window's state logic) in one d_cosim
instance. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_hot
(1.98 V, 85 C). Verdicts: broadcoil SIGNOFF OPEN (every row met but model_agreement, which is
pending: no model yet); zcd SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| efficiency_typ, efficiency | >= 50 % at tt; >= 40 % | 76.5 % | 75.3 % | 74.1 % | 71.8 % |
| P_BAT into vBAT, net (uW) | | 685 | 675 | 664 | 643 |
| reverse_charge (worst cycle) | <= 2 % | 0.40 % | 0.37 % | 0.33 % | 0.52 % |
| startup | <= 30 us | 15.8 us | 15.8 us | 15.8 us | 15.8 us |
| cal_time | <= 20 us | 11.5 us | 11.5 us | 11.5 us | 11.5 us |
| control_current | <= 230 uA at tt | 46.0 uA | (40.3 uA) | (43.1 uA) | (62.9 uA) |
| offset_trimmed (worst of 20 a corner) | <= 2 mV | 0.72 mV worst over the four corners (ss_hot); 0.67 mV on the drawn, extracted comparator at tt (signoff/zcd.toml) | | | |
| offset_untrimmed (reported) | | 0.003 to 6.2 mV over the 80 samples | | | |
| model_agreement | <= 10 % | no model yet (pending) | | | |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | | | |
| flow_violations, slack_slow, slack_fast | 0, >= 0, >= 0 ns | 0; 0.421 ns; 0.135 ns (the logic top) | | | |

Review figures of the same system runs (tt / ss_cold / ss_hot / ff_hot): 23 windows in each
run, none missed after the first, no hold-off restart; tank current peak 24.7 / 23.0 / 24.4 /
25.1 mA; windows centred 13.8 / 28.9 / 15.3 / 12.4 ns after the current peak; dead times S_R
off to pfet on 0.32-0.59 / 0.28-0.59 / 0.28-0.55 / 0.36-0.63 ns, pfet off to S_R on -0.11 /
-0.19 / -0.17 / -0.07 ns (a commutation overlap at closing, counting a pfet that conducts as a
channel diode); pins -0.34..3.03 / -0.36..2.92 / -0.29..2.78 / -0.29..3.05 V; the largest
voltage across a pin device 3.05 / 2.94 / 2.81 / 3.07 V (a ground-pair nfet), above 2.2 V for
at most 0.78 / 1.21 / 1.05 / 0.66 ns a window (design review of the first cut, F3: not met);
pin common mode at the vC peaks 0.32 / 0.34 / 0.46 / 0.34 mV; forward drain-to-nwell charge
3e-8 / 5e-8 / 1.1e-6 / 2e-7 pC a cycle. Offset bench: one output edge per slow crossing in
every sample. The drawn comparator: 115.1 um x 141.5 um (16,287 um2) each, DRC and LVS clean,
its planted layout fault caught by LVS.

![System bench at ss_hot](docs/plots/system_ss_hot.png)

*The system bench at ss_hot, from the clean-clone sign-off run of e79b903 (schematic): tank
current from a dead tank, power into vBAT (mean over one 3 us pattern) against P_O' and the
50 % row, and the last 3 us with both pins and the window. Generated by
`benches/plot_system.py` from that run's waveforms.*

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
| ground_pair | R_on (ohm) | 0.68 | 0.69 | 0.98 | 0.69 | <= 1 |
| active_diode | off-leakage from VBAT (nA) | | | | 323 (0.065 % of delivered charge) | <= 0.5 % |
| bridge (bench-timed windows) | eff_pct, power path alone | 81.2 | 80.8 | 78.6 | 78.7 | |
| | reverse charge, worst cycle (%) | 0.42 | 0.36 | 0.35 | 0.57 | <= 2 |
| | dead time opening / closing (ns) | 0.73 / 0.36 | 0.79 / 0.54 | 0.77 / 0.53 | 0.71 / 0.28 | 0.2 to 0.8 |
| | pin min / max (V) | -0.30 / 2.86 | -0.33 / 2.85 | -0.22 / 2.69 | -0.30 / 2.93 | -0.2 / vBAT + 0.3, but 1 ns |
| | ns a window above vBAT + 0.3 V / below -0.2 V | 0.80 / 0.15 | 1.24 / 0.19 | 1.15 / 0.21 | 0.56 / 0.13 | <= 1 (window start) |
| zcd | step delay at 20 mV, rise / fall (ns) | 6.6 / 5.8 | 8.5 / 6.7 | 6.7 / 7.3 | 5.6 / 5.3 | <= 3 |
| | delay on a 40 uV/ns ramp, rise / fall (ns) | 29 / 33 | 40 / 37 | 28 / 36 | 22 / 26 | <= 40 |
| | supply current on (uA) | 5.4 | 5.0 | 5.7 | 5.9 | <= 15 |
| | LSB (mV); range at code 0 / 31 (mV) | 1.29; -19.4 / 20.6 | 1.15; -17.2 / 18.5 | | 1.47; -22.1 / 23.3 | range >= 4 sigma |
| window | T_q (ns), tau (ns) at the default settings | 200.9, 30.3 | 195.5, 31.8 | 189.1, 28.3 | 214.5, 31.7 | T_q +-15 %, tau +-20 % |
| | current from VCTL running (uA) | 2.4 | 2.2 | 2.4 | 7.4 | <= 10 |
| bias | each output (uA) | 0.93 | 0.92 | 0.93 | 0.95 | |

The window's tt column is from its bench on commit e79b903's analog part with the state logic
in d_cosim (2026-12-21; hold-off 8 edges, the armed side falling 45 ns after CUT); its other
corners are from the first cut's block (the timers are unchanged). The ss and ff columns of
these block benches keep nominal resistors and capacitors, where the sign-off's corners take
them high (ss) and low (ff) (failure log, 68). At the crossings (review table, X1) the
window stops at ff, 1.62 V, 85 C with low passives, T_q and tau leave their budgets, and the
comparator's ramp delay is 47 ns at sf. The zcd rows come from the second round of the comparator (its delay and current are
unchanged by the third round's half-unit trim cell at tt: 6.5 / 5.9 ns, 5.4 uA; the other
corners of the third round's delay were not run). Misses against the plan's block budgets:
the comparator's step delay (5.3 to 8.5 ns against 3 ns), the pins' excursions at the window
edges, and the window's tau tracking VCTL instead of 1/vBAT (28.3 ns at 1.62 V where the law
wants 35 ns).

**Bench run times** (one core a run, this machine; from the clean-clone sign-off run of
e79b903 unless named): system bench 37 to 40 CPU-minutes a corner (four corners at once beside
the offset bench; the design review's aim is 20: not met, failure log 43 to 44); offset bench
about 0.35 CPU-minutes a sample (36 s of wall time a sample on average on the loaded machine,
80 samples), the drawn comparator's configuration about 6 minutes with its DRC, LVS and 20
extracted samples; flow bench about 3 minutes; logic bench seconds; bridge bench 46 to 100 s;
sr_switch, ground_pair, diode_leak about 10 s; zcd benches 80 to 140 s; window bench about 4
minutes. CI wall time: 47 minutes (`.ci/run` on a clean clone of e79b903; the plan aims at 30).

## Pins

| Pin | Type | Direction | Range | What it does |
|---|---|---|---|---|
| LA, LB | power | inout | -0.2 V to vBAT + 0.3 V (vBAT + 1.2 V for under 1 ns at a window) | coil and resonant capacitor |
| VBAT | power | output | 1.62 to 1.98 V | storage rail, fed by the active diodes |
| VCTL | supply | input | = vBAT | control supply |
| VSS | ground | | 0 V | |
| IBIAS | analog | input | 1 uA into the pin | bias reference |
| CLK | digital | input | 0 / VCTL, 1 MHz | calibration clock |
| EN | digital | input | 0 / VCTL | enable: low keeps S_R closed, diodes and comparators off |
| N1 | digital | input | 0 / VCTL | strap: 0 = a window every third vC peak, 1 = every peak |
| CAL_DONE | digital | output | 0 / VCTL | calibration finished |
| TRIM_S/A/B[4:0] | digital | output | 0 / VCTL | the three comparators' trim codes |

## Commands

On a fresh machine, from the project's root:

- `make sim`: the main job, the system bench at the typical corner (over an hour of one
  core); prints every figure of the run.
- `make test`: what CI runs: the measurement code's unit tests, then `signoff run` on the
  configuration `signoff/broadcoil.toml` (every row at every corner, mismatch samples, the
  logic bench, the flow and the planted faults) and, side by side, on the drawn comparator's
  `signoff/zcd.toml` (DRC, LVS, extraction and the offset row on the extracted comparator,
  with its planted layout fault); it builds the logic for d_cosim and the GDS first.

Other targets: `make layout` (the zcd core's GDS from `layout/zcd.py` into `build/gds/`),
`make layout-png` (its picture, `docs/plots/zcd_layout.png`), `make zcd-range`,
`zcd-range-ss`, `zcd-range-ff` (the trim held over temperature and supply), `make zcd-edges`
(output edges per slow crossing at every corner), `make zcd-noise` (the comparator's noise
estimate), `make offset CORNER=ss_hot` (20 mismatch samples of the offset bench),
`make bench B=sr_switch CORNER=ff_hot` (a block bench at a corner; benches `sr_switch`,
`bridge`, `diode_leak`, `ground_pair`, `zcd_delay`, `zcd_trim`, `zcd_mismatch`, `window`,
`sr_latch`), and the review runs `make review-n1`, `review-en-vcpeak`, `review-en-ipeak`,
`review-glitch`, `review-no-emf`, `review-zcd-s-offset` (results in `docs/review.md`).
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
