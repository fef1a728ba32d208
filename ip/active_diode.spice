* active_diode: pfet rectifier from a coil pin to VBAT, with its gate driver, nwell selector
* and pin-high sense.
* The pfet turns on (gate to VSS) only when ARM = 1, ZC = 1, GOFF = 1 (S_R's gate sensed
* off), CUT = 0 and the pin is sensed above VBAT; the pre-driver then holds it on until CUT
* rises or GOFF, ARM or ZC falls.
* Off level of the gate: VCTL (vBAT outside), so the gate's charge at each turn-off counts in
* the control current and not in the battery's. With the gate there, the channel clamps the pin
* near VBAT + |Vtp| in the dead times.
* The nwell NW follows max(PIN, VBAT), so an off pfet's drain junction is never forward biased
* by more than a selector's threshold.
* Ports: PIN coil pin; VBAT storage rail (the pfet's source); ARM, ZC, GOFF, CUT logic inputs
* (0/VCTL); PGOFF logic output, 1 while the pfet gate is above about VBAT - 0.9 V (off);
* VCTL logic supply; VSS.

.subckt active_diode PIN VBAT ARM ZC GOFF CUT PGOFF VCTL VSS
* Main pfet: pfet_01v8 at L = 0.18 um, 3.86 kohm um at tt: 2 mm gives R_on = 1.93 ohm (<= 2).
* Off-leakage at ff, 1.98 V, 85 C with the pin at 0 V, per um: 47 nA at L = 0.15, 159 pA at
* L = 0.18, 7 pA at L = 0.2 (hvt: 1.0 pA at 0.18). Budget: 0.5 % of the delivered charge
* (24 mA x 31 ns = 744 pC per 1.5 us, 496 uA on average), i.e. 2.5 uA; 2 mm at L = 0.18
* leaks about 0.3 uA. The hvt pfet's larger |Vtp| let the pin fly to 3.0 V in the dead
* times. Units of two 5 um fingers sharing one drain strip.
XMP PIN pg VBAT nw sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nwell selector. XW1 connects NW to the pin when PIN > VBAT + |Vtp|; XW2 connects NW to VBAT
* when PIN < VBAT - |Vtp|. pfet_01v8 at L = 0.25 (0.7 pA/um off at ff_hot), 40 um: with the
* pin rising at 4 V/ns the well lags it by about 0.1 V at ff_hot (bridge bench), and the
* model's forward drain-junction charge stays below 1e-6 pC a window at every corner.
XW1 nw VBAT PIN nw sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XW2 nw PIN VBAT nw sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pin-high sense: an lvt pfet (L = 0.35, the kit's shortest lvt pfet) with its gate on VBAT
* conducts once PIN > VBAT + |Vtp,lvt|, before the main pfet clamps the pin; no drain-source
* voltage while the pin is low, so no leakage from VBAT. 120 um against a long nfet load
* (about 10 uA).
XS sd VBAT PIN nw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* SN limit: gate on VCTL, so SN stays below VCTL - Vtn (0.9 to 1.5 V) while the pin flies to
* 2.8 V; XA1 then sees at most that. lvt for the highest limit; 20 um: about 0.1 ns on the
* pfet's turn-on at tt (bridge bench).
XSN sd VCTL sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 m=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
XSL sn VCTL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Enable, settled before the window: EN = ARM and ZC and not CUT. CUT reaches the pre-driver
* through this one gate, so the pfet turns off two stages after it.
XAZ ARM ZC azb VCTL VSS bc_nand2
XEN azb CUT en VCTL VSS bc_nor2 wn=0.84 wp=3.36

* Pre-driver: G0 = not(GOFF and EN and (SN or G1)). SN, the last condition at a window start,
* sits next to G0; G1 holds it on after the sense falls back. Three-high nfet stack, 16 um each:
* XA1 works from the limited SN (8 um each: 0.03 ns later at tt). XA8 is a weak keeper that
* holds G0 high while armed; the stack overrides it and G1 turns it off.
XA1 g0 sn a1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=2.90 pd=9.16 ps=11.5
XA2 g0 g1 a1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 a1 en a2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=2.90 pd=9.16 ps=11.5
XA4 a2 GOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=2.90 pd=9.16 ps=11.5
XA5 g0 GOFF VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA6 g0 en VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA8 g0 g1 VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Buffer, taper about 5 to the last stage. Its pfet, off between windows, leaks about
* 2.4 uA at ff_hot; it stays at L = 0.15 because it raises G1 on the turn-on path (at
* L = 0.18, even at 64 um, the opening dead time at ss_cold grew from 0.79 to 0.81 ns).
XG1 g0 g1 VCTL VSS active_diode_buf wn=24 wp=48
* Last stage. Pull-up 160 um pfet from VCTL (about 20 ohm) moves the gate (about 4 pF) off and
* holds it while the pin's edges couple into it; pull-down 200 um nfet turns it on.
XG2P pg g1 VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2N pg g1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PGOFF: the gate sensed off. A strong pfet (10 um, L = 0.18, the main pfet's type and
* length) against a 1 um nfet trips at PG = VBAT - 0.87 V (ss_cold), VBAT - 0.91 V (tt),
* VBAT - 0.90 V (ff_hot) (DC): near the main pfet's own threshold. (A 0.42 um nfet of
* L = 0.5 moves the trip to VBAT - 0.75 V at ff_hot, but the closing dead time at ss_cold
* grew from 0.54 to 0.72 ns and the pin spent 1.06 ns above vBAT + 0.3 V.) The pfet is at
* L = 0.18 because it is off, and would leak, while the gate is off. A second inverter gives
* PGOFF = 1 when off and drives one input of the S_R driver's nand3.
XPS1P pgl pg VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS1N pgl pg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 pgl PGOFF VCTL VSS bc_inv wn=1.5 wp=3
.ends active_diode

* Inverter for the pre-driver: units of two 1 um fingers. wn, wp: total widths in um;
* lenn, lenp: lengths in um.
.subckt active_diode_buf A Y VDD VSS wn=10 wp=20 lenn=0.15 lenp=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L={lenp} W=2 nf=2 m={wp/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L={lenn} W=2 nf=2 m={wn/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends active_diode_buf
