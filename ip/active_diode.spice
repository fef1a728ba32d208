* active_diode: pfet rectifier from a coil pin to VBAT, with its gate driver, nwell selector
* and pin-high sense.
* The pfet turns on (gate to VSS) only when ARM = 1, ZC = 1, the pin is sensed above VBAT,
* GOFF = 1 (S_R's gate sensed off) and CUT = 0. The pin-high condition is latched, so the
* pfet stays on while its own drop holds the pin only tens of mV above VBAT; CUT = 1 turns
* it off and clears the latch.
* Off level of the gate: VBAT. With the gate at VBAT and the pin below VBAT + |Vtp| the
* channel is off; above that, the channel conducts as a diode and clamps the pin near
* VBAT + |Vtp| in the dead times (window start before the sense acts, window end before S_R
* closes). A gate at max(PIN, VBAT) would leave the pin to fly in those dead times.
* The nwell NW follows max(PIN, VBAT) through two small cross-coupled pfets, so the drain
* junction of an off pfet is never forward biased by more than a selector's threshold.
* Ports: PIN coil pin; VBAT storage rail (the pfet's source); ARM, ZC, GOFF, CUT logic inputs
* (0/VCTL); PGOFF logic output, 1 while the pfet gate is above about VBAT - 0.4 V (off);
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
* when PIN < VBAT - |Vtp|. pfet_01v8 at L = 0.25 (0.7 pA/um off at ff_hot), 20 um: moves the
* well's junction charge (about 1 pF) in about 1 ns at the pin's clamp level.
XW1 nw VBAT PIN nw sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XW2 nw PIN VBAT nw sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pin-high sense: an lvt pfet (L = 0.35, the kit's shortest for lvt pfets) with its gate on
* VBAT conducts once PIN > VBAT + |Vtp,lvt|, before the main pfet clamps the pin; it has no
* drain-source voltage while the pin is low, so it does not leak from VBAT. 10 um against its
* load, a long nfet (about 10 uA), so it trips at small overdrive; the sense draws current only while the pin is above VBAT.
XS sn VBAT PIN nw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSL sn VCTL VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI1 sn snb VCTL VSS bc_inv wn=0.84 wp=0.42
XSI2 snb ph VCTL VSS bc_inv wn=0.84 wp=1.68

* Latch of the turn-on decision: set by ARM, ZC and PH together, cleared by CUT.
XCB CUT cutb VCTL VSS bc_inv wn=1 wp=2
XSET ARM ZC ph setb VCTL VSS bc_nand3
XLQ setb qb q VCTL VSS bc_nand2
XLQB cutb q qb VCTL VSS bc_nand2
* Gate: PG = nand(Q, not CUT, GOFF), buffered twice; taper about 5 to the last stage.
XG0 q cutb GOFF g0 VCTL VSS bc_nand3 wn=6 wp=4
XG1 g0 g1 VCTL VSS active_diode_buf wn=12 wp=24
* Last stage, off level VBAT. Pull-up 120 um pfet (about 30 ohm) moves the gate (about 2 pF)
* off within 0.3 ns; pull-down 60 um nfet turns it on in about 0.3 ns.
XG2P pg g1 VBAT VBAT sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2N pg g1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PGOFF: the gate sensed off. A strong pfet against a weak nfet puts the trip point near
* 1.4 V (VBAT - 0.4 V, less than |Vtp|); a second inverter gives PGOFF = 1 when off.
XPS1 pg pgl VCTL VSS bc_inv wn=0.42 wp=4
XPS2 pgl PGOFF VCTL VSS bc_inv wn=0.84 wp=1.68
.ends active_diode

* Inverter for the pre-driver: units of two 1 um fingers. wn, wp: total widths in um.
.subckt active_diode_buf A Y VDD VSS wn=10 wp=20
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 m={wp/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m={wn/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends active_diode_buf
