* Broadcoil zcd: common-gate zero-current comparator with a 5-bit current-steering trim DAC.
*
* Ports
*   INP INN  inputs near 0 V common mode; each is the source side of one common-gate input
*            device, so each passes its branch current (0.95 uA at tt) into its pin.
*   OUT      1 (VCTL) when V(INP) - V(INN) > v_trip, else 0; 0 while EN = 0.
*   EN       1 = on; 0 = every bias current off, input switches open, OUT = 0.
*   CAL      1 = both internal inputs tied to VSS, each through its own switch, a copy of
*            the switch that connects it to its pin when CAL = 0.
*   T4..T0   trim code (T4 = MSB); v_trip rises with the code, 1.29 mV a code at tt
*            (1.15 at ss_cold, 1.47 at ff_hot). CAL also moves v_trip: with the same code,
*            v_trip in use (CAL = 0) is half a code above v_trip while CAL = 1. Without
*            mismatch, code 16 in use is at +1.15 mV at tt and +1.23 mV at ff_hot.
*   IB       bias input: an external sink of about 1 uA, drawn through a diode-connected
*            pfet to VCTL (IB sits at VCTL - 1.07 V at tt, through a series enable switch).
*   VCTL VSS supply and ground.
*
* How it works
*   Input stage. M1 (diode) and M2 share gate VG; M1's source follows INP, M2's source
*   follows INN. Each branch carries the same fixed current I0 from matched pfets plus its
*   share of the trim DAC, so at the trip point
*     I(M2) / I(M1) = exp((V(INP) - V(INN)) / (n Ut)),
*     v_trip = n Ut ln((I0 + (T + H/2) Iu) / (I0 + (31 - T + (1 - H)/2) Iu))
*   (T = code, Iu = DAC unit, H = 1 in use and 0 while CAL = 1: the half unit), nearly
*   linear in T because each DAC unit is steered to one branch or the other.
*   Calibration. The search keeps a trial bit while OUT reads 1 with CAL = 1, so it ends
*   on the largest code whose v_trip (H = 0) is below zero, in [-1, 0] code; in use
*   (H = 1) the same code sits half a code higher, in [-0.5, +0.5] code.
*   Cascodes MC1 (diode) and MC2 hold M2's drain at M1's drain voltage (both at VG), so
*   the pair sees equal Vds, and keep M2's large drain off the high-gain node D2.
*   Stage 2. D2 (M2's current against the I0 source) drives MN2 into node X. Two
*   followers from X back onto D2 (MFN sources D2 when X is high, MFP sinks it when X is
*   low) clamp D2 within a few tens of mV of the threshold of MN2 in either state, so D2
*   never slews far: the speed comes from that clamp, not from a larger bias current.
*   Stage 3. MN3, a copy of MN2 against a current-limited pull-up of about the same
*   current, has its threshold near D2's level, inside X's dead band; then an inverter, a
*   NAND with EN and the output inverter.
*   A series poly resistor in each input limits the current from a pin that is driven
*   outside the rails; it drops the same I R on both sides and in both modes.

.subckt zcd INP INN OUT EN CAL T4 T3 T2 T1 T0 IB VCTL VSS

* ---- control logic (static CMOS, no static current) --------------------------------
XIEN  EN enb VCTL VSS bc_inv
XICAL CAL calb VCTL VSS bc_inv
* grun = EN and not CAL: input switches to the pins
XGRUN enb CAL grun VCTL VSS bc_nor2
* gcal = EN and CAL: input switches to VSS
XGCAL enb calb gcal VCTL VSS bc_nor2
* trim bit complements for the DAC's steering switches
XIT0 T0 t0b VCTL VSS bc_inv
XIT1 T1 t1b VCTL VSS bc_inv
XIT2 T2 t2b VCTL VSS bc_inv
XIT3 T3 t3b VCTL VSS bc_inv
XIT4 T4 t4b VCTL VSS bc_inv

* ---- bias: 1 uA from IB ------------------------------------------------------------
* series switch: opens the IB path when EN = 0; L = 1 for low off leakage
XMSIB pb EN IB VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode: four unit pfets W/L = 2/4 (0.25 uA each). Every pfet on this line is
* the same unit as a separate instance: the kit's pfet bins by total width, so mirrors
* of unequal width do not hold their ratio, and the I0 sources average four draws each
XMPB1 pb pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMPB2 pb pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMPB3 pb pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMPB4 pb pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* EN = 0: gate line to VCTL, all pfet mirrors off
XMPOFF pb EN VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* I0 = 0.75 uA (three units) into the M1 branch through the cascode diode MC1
XMP0A1 vcn pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP0A2 vcn pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP0A3 vcn pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* I0 = 0.75 uA (three units) into D2, matched to the M1 side
XMP0B1 d2 pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP0B2 d2 pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMP0B3 d2 pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 0.25 uA into the nfet reference line
XMPNR nr pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* nfet reference diode: three units W/L = 1/4 (83 nA each)
XMNR1 nr nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 nr nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 nr nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNROFF nr enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5 uA (six units) into the stage bias diode PQ
XMNPQ1 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPQ2 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPQ3 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPQ4 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPQ5 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPQ6 pq nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PQ: pfet diode W/L = 1/0.5; its copies at L = 0.5 bias stages 2 and 3 (accuracy not needed)
XMPQ pq pq VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQOFF pq EN VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.17 uA (two units) into the DAC reference: 13 DAC units as a diode, 13 nA each
XMNPD1 pdr nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPD2 pdr nr VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR0 pdr pdr VCTL VCTL zcd_unit
XUR1 pdr pdr VCTL VCTL zcd_unit
XUR2 pdr pdr VCTL VCTL zcd_unit
XUR3 pdr pdr VCTL VCTL zcd_unit
XUR4 pdr pdr VCTL VCTL zcd_unit
XUR5 pdr pdr VCTL VCTL zcd_unit
XUR6 pdr pdr VCTL VCTL zcd_unit
XUR7 pdr pdr VCTL VCTL zcd_unit
XUR8 pdr pdr VCTL VCTL zcd_unit
XUR9 pdr pdr VCTL VCTL zcd_unit
XUR10 pdr pdr VCTL VCTL zcd_unit
XUR11 pdr pdr VCTL VCTL zcd_unit
XUR12 pdr pdr VCTL VCTL zcd_unit
XMPDOFF pdr EN VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EN = 0: VG to VSS
XMVGOFF vg enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- input switches: four equal nfets ----------------------------------------------
* W = 1: R_on under 1 kohm at Vgs = 1.8 V; the same device carries the same current in
* both modes
XSPR INP grun nps VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC VSS gcal nps VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNR INN grun nns VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC VSS gcal nns VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* limiters: 10 kohm (9 um of 0.35 um high-resistance poly) limit the current from a pin
* driven to -0.5 V or VCTL + 0.6 V; 1 uA x 10 kohm = 10 mV, equal on both sides
XRP nps npc VSS sky130_fd_pr__res_high_po_0p35 l=9
XRN nns nnc VSS sky130_fd_pr__res_high_po_0p35 l=9

* ---- input pair: separate instances, matched -------------------------------------
* lvt, W/L = 6/1 at 1 uA: weak inversion; lvt keeps VG low (0.47 V at tt), so that M2's
* drain (held at VG) plus the cascode's headroom stays below D2's level (0.75 V at tt).
* L = 1 rather than 2: the channel charge of a longer device kicked VG on every large
* input step (slow recovery). 6 um2 each: offset sigma 3.7 mV over 20 samples at tt
XM1 vg vg npc VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 m2d vg nnc VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascodes, lvt W/L = 2/0.5: MC1 a diode on top of M1 makes VCN; MC2 then holds M2's
* drain at VG; small, so D2 sees little drain capacitance
XMC1 vcn vcn vg VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 d2 vcn m2d VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- trim DAC: 31 unit pfets (13 nA each at tt), each its own instance --------------
* and a half unit steered by CAL. The MSB is 16 separate units. The step at the major
* carry (code 15 to 16) sums the mismatch of all 31 units: 1.26 mV mean, sigma 0.27 mV
* (0.21 code) over 20 samples at tt. A unit of four times the area would halve that
* sigma but load PDR with four times the gate: PDR already takes about 5 us from EN to
* bring the unit current within 1 % (it passes 67 % at 3.9 us).
* Bit N's 2^N units feed node dbN, steered by two minimum pfets: to M2's drain (T = 1,
* raises v_trip) or to VG, M1's drain (T = 0). Both ends are low-impedance nodes, so the
* DAC adds no capacitance to D2; the sum in the two branches stays constant.
XSA0 db0 t0b m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB0 db0 T0  vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA1 db1 t1b m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB1 db1 T1  vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA2 db2 t2b m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB2 db2 T2  vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA3 db3 t3b m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB3 db3 T3  vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSA4 db4 t4b m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB4 db4 T4  vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Half unit, steered by CAL: to VG while CAL = 1 (as a 0 bit), to M2's drain while
* CAL = 0 (as a 1 bit), so v_trip in use = v_trip in the search + half a code. Two units
* in series on the same gate and bulk (the unit at twice the length, the same device, so
* it tracks the unit over the corners): 0.51 of a unit's current at tt, 0.52 at ff_hot;
* the shift from CAL = 1 to CAL = 0 is 0.50 to 0.52 of the local code step at codes 13
* to 18 at tt, 0.51 to 0.53 at ff_hot (no mismatch)
XSAH dbh CAL  m2d VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBH dbh calb vg  VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUH_0  uhm pdr VCTL VCTL zcd_unit
XUH_1  dbh pdr uhm  VCTL zcd_unit
XU0_0  db0 pdr VCTL VCTL zcd_unit
XU1_0  db1 pdr VCTL VCTL zcd_unit
XU1_1  db1 pdr VCTL VCTL zcd_unit
XU2_0  db2 pdr VCTL VCTL zcd_unit
XU2_1  db2 pdr VCTL VCTL zcd_unit
XU2_2  db2 pdr VCTL VCTL zcd_unit
XU2_3  db2 pdr VCTL VCTL zcd_unit
XU3_0  db3 pdr VCTL VCTL zcd_unit
XU3_1  db3 pdr VCTL VCTL zcd_unit
XU3_2  db3 pdr VCTL VCTL zcd_unit
XU3_3  db3 pdr VCTL VCTL zcd_unit
XU3_4  db3 pdr VCTL VCTL zcd_unit
XU3_5  db3 pdr VCTL VCTL zcd_unit
XU3_6  db3 pdr VCTL VCTL zcd_unit
XU3_7  db3 pdr VCTL VCTL zcd_unit
XU4_0  db4 pdr VCTL VCTL zcd_unit
XU4_1  db4 pdr VCTL VCTL zcd_unit
XU4_2  db4 pdr VCTL VCTL zcd_unit
XU4_3  db4 pdr VCTL VCTL zcd_unit
XU4_4  db4 pdr VCTL VCTL zcd_unit
XU4_5  db4 pdr VCTL VCTL zcd_unit
XU4_6  db4 pdr VCTL VCTL zcd_unit
XU4_7  db4 pdr VCTL VCTL zcd_unit
XU4_8  db4 pdr VCTL VCTL zcd_unit
XU4_9  db4 pdr VCTL VCTL zcd_unit
XU4_10 db4 pdr VCTL VCTL zcd_unit
XU4_11 db4 pdr VCTL VCTL zcd_unit
XU4_12 db4 pdr VCTL VCTL zcd_unit
XU4_13 db4 pdr VCTL VCTL zcd_unit
XU4_14 db4 pdr VCTL VCTL zcd_unit
XU4_15 db4 pdr VCTL VCTL zcd_unit

* ---- stage 2: MN2 into X, D2 clamped by two followers from X -----------------------
* MN2 W/L = 0.42/0.5 at 1.9 uA: threshold of D2 about 0.75 V at tt, above the 0.57 V that
* the cascode MC2 needs; small, for little gate capacitance on D2
XMN2 x d2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up of X: copy of PQ, W/L = 10/0.5 (1.9 uA at tt)
XMP2 x pq VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* followers, minimum size for little capacitance between X and D2. MFN lvt: X high sits
* only a lvt threshold above D2. MFP a standard pfet: with an lvt pfet here X low sat so
* near MN3's threshold at ff_hot that the loop oscillated near the trip point
XMFN VCTL x d2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFP VSS x d2 VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EN = 0: X held low
XMXOFF x enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- stage 3 and output ------------------------------------------------------------
* MN3 = MN2 (W/L = 0.42/0.5): same current density, so its threshold tracks D2's level
* over the corners and stays clear of both clamp levels of X
XMN3 y x VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up: minimum pfet in series with a PQ copy W/L = 10/0.5, which limits the current
* while X is high (about 2 uA); the minimum pfet keeps Y's load small
XMP3G y x p3 VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3L p3 pq VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* EN = 0: Y to VCTL, so the inverter after it does not float
XMYON y EN VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 y yb VCTL VSS bc_inv
XNO yb EN outb VCTL VSS bc_nand2 wn=0.84 wp=0.84
* final inverter: W = 1/2 for the 50 fF load
XIO outb OUT VCTL VSS bc_inv wn=1 wp=2
.ends zcd

* DAC unit source: pfet_01v8 W/L = 0.42/12 (13 nA at tt): long L for moderate inversion
* and for matching between units
.subckt zcd_unit D G S B
XM D G S B sky130_fd_pr__pfet_01v8 L=12 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends zcd_unit
