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
                           sr_driver <--- sr_latch <------ window (hold-off, whole-period
                            | PGA PGB      SET=CUT          check, divide by 3, T_q, tau,
                            | GOFF         RST=OPEN         blanking)  ^ ZS
              zcd_s (LA vs LB) ----------------------------------------+
              zcd_a (VSS vs LB), zcd_b (VSS vs LA) ---> ZC of the diodes
              TRIM_S/A/B[4:0], CAL, CAL_DONE <--- cal_sar (rtl/cal_sar.sv, d_cosim) <--- CLK, EN
              bias (1 uA in) ---> comparators, window          VCTL decap 108 pF
```

One block a file in `ip/` (hand-written SPICE, sizes with their reasons beside the devices):
`sr_switch`, `sr_driver`, `sr_latch`, `ground_pair`, `cm_clamp`, `active_diode`, `zcd`,
`window`, `bias`, the shared gates `gates.spice`, and the top `broadcoil.spice` with its
estimated wire loads. The calibration logic is `rtl/cal_sar.sv`.

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names its run.

**Specification rows.** The offset rows come from the sign-off run of commit f3dbc97
(`signoff run signoff/broadcoil.toml` on a clean clone, 2026-12-20; 20 fixed-seed mismatch
samples a corner, cal_sar's search through d_cosim, trip point at common mode 0). The system
figures come from the system deck at tt (gear, reltol 1e-4, 50 us from a dead tank, EN at
1 us) run on 2026-12-20 outside signoff on the design just before f3dbc97: that design had
the second-round comparator (no half-unit trim cell) and a search with no settling clocks
(DONE 8 us after EN, now 12 us). The sign-off run's system bench at all four corners on
f3dbc97 had not finished when this page was written.

| Row | Limit | Figure | Run |
|---|---|---|---|
| offset_trimmed | <= 2 mV, every corner, 20 samples | 0.72 / 0.65 / 0.69 / 0.57 mV worst (tt / ss_cold / ss_hot / ff_hot); 0.76 mV worst at +15 and +30 mV common mode | sign-off run |
| offset_untrimmed (reported) | | mean 1.6 mV, sigma 2.2 mV at each corner | sign-off run |
| efficiency_typ | >= 50 % at tt | 76.2 % (682 uW into vBAT, net) | system deck, tt |
| efficiency | >= 40 %, every corner | tt 76.2 % (system deck, tt); ss_cold: not measured, the power never settled (14 windows in 50 us; sign-off run); ss_hot, ff_hot not finished (power path alone, bridge bench: 78.6 to 81.2 %) | system deck, tt; sign-off run |
| reverse_charge | <= 2 %, worst cycle | 0.40 % at tt (median 0.39 %, 25 windows) | system deck, tt |
| cal_time | <= 20 us | 7.5 us at tt (that design; 11.5 us with the settling clocks, glitch run below) | system deck, tt |
| startup | <= 30 us | 11.8 us at tt | system deck, tt |
| control_current | <= 230 uA at tt | 46.4 uA | system deck, tt |
| model_agreement | <= 10 % | no model yet | pending |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | logic bench, 2026-12-20 |
| flow_violations, slack_slow, slack_fast | 0, >= 0, >= 0 ns | 0; 0.889 ns; 0.146 ns | flow bench, 2026-12-20 |

Other figures of the same tt system run: tank current peak 24.8 mA; windows centred 13.8 ns
after the current peak; dead times 0.35 to 0.60 ns (S_R off to pfet on) and -0.10 ns (pfet
off to S_R on: a 0.1 ns commutation overlap at each closing, counting a pfet that conducts as
a channel diode); pins from -0.35 V to 3.00 V, above vBAT + 0.3 V for 0.82 ns a window; pin
common mode at the vC peaks 0.35 mV.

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
| window | T_q (ns), tau (ns) at the default settings | 200.8, 30.3 | 195.5, 31.8 | 189.1, 28.3 | 214.5, 31.7 | T_q +-15 %, tau +-20 % |
| | current from VCTL running (uA) | 2.6 | 2.2 | 2.4 | 7.4 | <= 10 |
| bias | each output (uA) | 0.93 | 0.92 | 0.93 | 0.95 | |

The zcd rows come from the second round of the comparator (its delay and current are
unchanged by the third round's half-unit trim cell at tt: 6.5 / 5.9 ns, 5.4 uA; the other
corners of the third round's delay were not run). Misses against the plan's block budgets:
the comparator's step delay (5.3 to 8.5 ns against 3 ns), the pins' excursions at the window
edges, and the window's tau tracking VCTL instead of 1/vBAT (28.3 ns at 1.62 V where the law
wants 35 ns).

**Bench run times** (one core each, this machine): system bench about 62 minutes a corner (tt, alone on a core; about 70 minutes with four corners at once); offset
bench about 1 to 2 minutes a sample (80 samples); flow bench about 3 minutes; logic bench
seconds; bridge bench 45 to 60 s; sr_switch, ground_pair, diode_leak about 10 s; zcd benches
about 80 s; window bench about 15 minutes. CI wall time of the sign-off run: over 70 minutes (its system bench alone); the plan aims at 30.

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

- `make sim`: the main job, the system bench at the typical corner (about an hour of one
  core); prints every figure of the run.
- `make test`: what CI runs: the measurement code's unit tests, then `signoff run` on the
  configuration `signoff/broadcoil.toml` (every row at every corner, mismatch samples, the
  logic bench, the flow and the planted faults).

Other targets: `make offset CORNER=ss_hot` (20 mismatch samples of the offset bench),
`make bench B=sr_switch CORNER=ff_hot` (a block bench at a corner; benches `sr_switch`,
`bridge`, `diode_leak`, `ground_pair`, `zcd_delay`, `zcd_trim`, `zcd_mismatch`, `window`,
`sr_latch`), and the review runs `make review-n1`, `review-en-vcpeak`, `review-en-ipeak`,
`review-glitch`, `review-no-emf`.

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
