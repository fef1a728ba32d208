* Broadcoil zcd: common-gate zero-current comparator with a 5-bit binary trim DAC.
*
* Ports
*   INP INN  inputs near 0 V common mode; each is the source side of one input device, so
*            each takes its branch bias current from the comparator (0.6 uA at tt).
*   OUT      1 (VCTL) when V(INP) - V(INN) > v_trip, else 0; 0 while EN = 0.
*   EN       1 = on; 0 = every bias current off, input switches open, OUT = 0.
*   CAL      1 = both internal inputs tied to VSS, each through its own switch, a copy of
*            the switch that connects it to its pin when CAL = 0.
*   T4..T0   trim code (T4 = MSB); v_trip rises with the code (+4.4 mV at 16 at tt; the
*            nominal trip point crosses 0 V between codes 11 and 12).
*   IB       bias input: an external sink of about 1 uA, drawn through a diode-connected
*            pfet to VCTL (IB sits at 0.44 V at tt, 1.8 V).
*   VCTL VSS supply and ground.
*
* How it works
*   M1 (diode) and M2 share gate VG. M1's source follows INP, M2's source follows INN,
*   so I2 = I1 exp((V(INP) - V(INN)) / (n Ut)) with I1 fixed by a mirror: the common mode
*   of the pins cancels, only their difference moves I2. I2 is mirrored K = 4 times
*   onto node X against a fixed nfet sink plus the trim DAC's sink:
*     K I2 = I_base + T I_u  at the trip point, so
*     v_trip = n Ut ln((I_base + T I_u) / (K I1)),  1.0 mV per code on average at tt
*     (0.7 to 1.4 mV: the steps shrink as the code rises).
*   X is the high-gain node; two inverters and a NAND with EN square it up.
*   A series poly resistor in each input limits the current from a pin that is driven
*   far outside the rails (55 uA at tt with the pin at -0.5 V or VCTL + 0.6 V); it drops
*   the same I R on both sides and in both modes, so it adds no offset beyond its mismatch.

.subckt zcd INP INN OUT EN CAL T4 T3 T2 T1 T0 IB VCTL VSS

* ---- control logic (static CMOS, no static current) --------------------------------
XIEN  EN enb VCTL VSS bc_inv
XICAL CAL calb VCTL VSS bc_inv
* grun = EN and not CAL: input switches to the pins
XGRUN enb CAL grun VCTL VSS bc_nor2
* gcal = EN and CAL: input switches to VSS
XGCAL enb calb gcal VCTL VSS bc_nor2

* ---- bias: 1 uA from IB ------------------------------------------------------------
* series switch: opens the IB path when EN = 0, so an enabled bias sink draws nothing
* here; an nfet, as IB sits 1.35 V below VCTL; L = 1: at L = 0.15 its off leakage with
* 1.8 V across it was most of a 11 nA off current
XMSIB pb EN IB VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode: W/L = 2/8 at 1 uA, strong inversion (Vsg 1.35 V), so that the copies'
* threshold mismatch moves their currents by 2 dVth/Vov rather than dVth/(n Ut)
XMPB pb pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=8 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN = 0: gate line to VCTL, all pfet mirrors off
XMPOFF pb EN VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* I1 into the input diode M1, half the reference (0.61 uA at tt); this is the DC current
* each input passes into its pin; 8 um2 for matching against the sink's reference copy
XMP1S vg pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the same current into the nfet reference diode of the X sink and of the DAC
XMPRS nr pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet reference diode: W/L = 2/2 (about 0.6 V at 0.6 uA)
XMNR nr nr VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN = 0: nfet gate lines and VG to VSS
XMNROFF nr enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVGOFF vg enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cascode gate biases, a quarter of the reference each. vcn: nfet diode W/L = 0.42/4
* (0.73 V at tt: too low for the sink to stay saturated, see the nfet cascode)
XMPCB vcn pb VCTL VCTL sky130_fd_pr__pfet_01v8 L=8 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMNCB vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcp: pfet diode W/L = 0.42/4 (VCTL - 1.18 V at tt), so the pfet cascode holds the
* copy's drain 0.25 to 0.5 V below VCTL
XMNPB vcp nr VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPB vcp vcp VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- input switches: four equal nfets ----------------------------------------------
* W = 1: R_on under 1 kohm at Vgs = 1.8 V, small beside the 10 kohm limiter;
* the same device carries the same current in both modes
XSPR INP grun nps VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC VSS gcal nps VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNR INN grun nns VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC VSS gcal nns VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* limiters: 10 kohm (325 ohm/sq, 9 um long) hold a pin driven to -0.5 V or to
* VCTL + 0.6 V to 55 uA; 0.6 uA x 10 kohm = 6 mV drop, equal on both sides
XRP nps npc VSS sky130_fd_pr__res_high_po_0p35 l=9
XRN nns nnc VSS sky130_fd_pr__res_high_po_0p35 l=9

* ---- input pair: separate instances, matched -------------------------------------
* W/L = 4/1 at 0.6 uA: weak inversion (gm/I near 26 /V, from a dc sweep); 4 um2 each
* for threshold matching
XM1 vg vg npc VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 d2 vg nnc VSS sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- bootstrap capacitors ----------------------------------------------------------
* VG = V(npc) + Vgs(I1) and V(d2) - V(nnc) = -(n_p/n_n) (Vgs2 - Vgs(I1)): in steady state
* VG follows INP and d2 follows INN about 1:1, so a capacitor across each copies a fast
* input edge at once instead of waiting on the sub-uA diode poles (several ns).
* 100 fF against the gates of M1 and M2 on VG (half of that to INN through M2's Cgs)
XCG npc vg sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* 100 fF on d2; the copy's gate there is about as large, so only part of an edge
* passes at once (d2 moves 1.6 mV per mV of input in steady state, not 1:1)
XCD nnc d2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* ---- current gain K = 4 onto X -----------------------------------------------------
* diode load of M2: W/L = 4/1 (4 um2): its mismatch against the copy refers to the input
* about 1:1 (both near weak inversion), so it is sized like the input pair
XMP2 d2 d2 VCTL VCTL sky130_fd_pr__pfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy x4: 8 fingers of 2 um, L as the diode; K I2 = 2.7 uA at the trip point at tt
XMP2O sp d2 VCTL VCTL sky130_fd_pr__pfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
* fixed sink: I_base, set so that code 0 trips near -15 mV (-14.2 mV at tt)
XMNX sn nr VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4.9 ad=1.42 as=1.42 pd=10.4 ps=10.4
* cascodes: X sees only their two drains instead of the copies' and the DAC's. At tt the
* nfet cascode's source sits at 0.03 to 0.12 V (vcn too low), so the sink is not held
* in saturation and X swings 0.05 to 1.52 V
XMPC x vcp sp VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC x vcn sn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* swing limit: two stacked nfet diodes hold X high at 1.52 V (1 uA through them at tt)
* instead of near VCTL; at the inverter threshold they leak under 1 pA
XMCL1 x x xcl VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCL2 xcl xcl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EN = 0: X held low, so the first inverter draws nothing
XMXOFF x enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- trim DAC: 31 unit sinks (60 nA each at tt) onto X, each its own instance -------
* unit W/L = 1/10.5 on the nfet reference line; long L for strong inversion and 10 um2
* for matching; one switch a bit, all on the cascode's source, not on X
XSW0 sn T0 db0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW1 sn T1 db1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW2 sn T2 db2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW3 sn T3 db3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW4 sn T4 db4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.52 ps=2.52
XU0_0  db0 nr VSS VSS zcd_unit
XU1_0  db1 nr VSS VSS zcd_unit
XU1_1  db1 nr VSS VSS zcd_unit
XU2_0  db2 nr VSS VSS zcd_unit
XU2_1  db2 nr VSS VSS zcd_unit
XU2_2  db2 nr VSS VSS zcd_unit
XU2_3  db2 nr VSS VSS zcd_unit
XU3_0  db3 nr VSS VSS zcd_unit
XU3_1  db3 nr VSS VSS zcd_unit
XU3_2  db3 nr VSS VSS zcd_unit
XU3_3  db3 nr VSS VSS zcd_unit
XU3_4  db3 nr VSS VSS zcd_unit
XU3_5  db3 nr VSS VSS zcd_unit
XU3_6  db3 nr VSS VSS zcd_unit
XU3_7  db3 nr VSS VSS zcd_unit
XU4_0  db4 nr VSS VSS zcd_unit
XU4_1  db4 nr VSS VSS zcd_unit
XU4_2  db4 nr VSS VSS zcd_unit
XU4_3  db4 nr VSS VSS zcd_unit
XU4_4  db4 nr VSS VSS zcd_unit
XU4_5  db4 nr VSS VSS zcd_unit
XU4_6  db4 nr VSS VSS zcd_unit
XU4_7  db4 nr VSS VSS zcd_unit
XU4_8  db4 nr VSS VSS zcd_unit
XU4_9  db4 nr VSS VSS zcd_unit
XU4_10 db4 nr VSS VSS zcd_unit
XU4_11 db4 nr VSS VSS zcd_unit
XU4_12 db4 nr VSS VSS zcd_unit
XU4_13 db4 nr VSS VSS zcd_unit
XU4_14 db4 nr VSS VSS zcd_unit
XU4_15 db4 nr VSS VSS zcd_unit

* ---- output: squares X up, OUT = X and EN, drives about 50 fF ------------------------
* first inverter small (minimum L, 1.26 um of gate width on X); nfet 2x the pfet lowers
* its threshold towards the middle of X's swing
XMI1P xb x VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1N xb x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2 xb xp VCTL VSS bc_inv wn=0.42 wp=0.84
XNO xp EN outb VCTL VSS bc_nand2 wn=0.84 wp=0.84
* final inverter: W = 1/2 for the 50 fF load
XIO outb OUT VCTL VSS bc_inv wn=1 wp=2
.ends zcd

* DAC unit sink: nfet_01v8 W/L = 1/10.5 on the nfet reference line (60 nA at tt)
.subckt zcd_unit D G S B
XM D G S B sky130_fd_pr__nfet_01v8 L=10.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zcd_unit
