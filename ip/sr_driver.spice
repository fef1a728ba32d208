* sr_driver: gate driver of S_R (sr_switch).
* IN = 1 closes S_R: G rises to VCTL, but only while PGA = PGB = 1 (both diode pfet gates
* sensed off); until then G is not driven up. IN = 0 opens S_R: G is pulled to M, S_R's
* common source, and M is tied to VSS by its own nfet on the same gate, so the turn-off
* charge goes to VSS through the switch's source and does not pull the pins below VSS.
* GOFF = 1 while G is sensed low (trip point near the lvt threshold, below 0.35 V).
* The last stage is break-before-make: its pfet (pull-up) gate PUG may fall only after its
* nfet (pull-down) gate PDG is sensed low, and PDG may rise only after PUG is sensed high.
*
* Load: S_R's gate, 2 x 7 mm of lvt, about 32 pC from 0 to 1.8 V (18 pF effective).
* Ports: IN logic (0/VCTL); OUT = G; M = S_R's common source; PGA, PGB logic inputs;
* GOFF logic output; VCTL supply; VSS.

.subckt sr_driver IN OUT M PGA PGB GOFF VCTL VSS
* ON = IN and PGA and PGB. Small gates: their input is the next block's load.
XON  IN PGA PGB onb VCTL VSS bc_nand3
XONI onb on VCTL VSS bc_inv wn=0.84 wp=1.68

* Pull-up path: PUG = nand(ON, PDG sensed low), buffered by two inverters (taper about 4).
XPU0 on pdl pu0 VCTL VSS bc_nand2 wn=1.68 wp=1.68
XPU1 pu0 pu1 VCTL VSS bc_inv wn=5 wp=10
XPU2 pu1 pug VCTL VSS sr_driver_buf wn=20 wp=40
* Pull-down path: PDG = nor(IN, PUG not sensed high), buffered by two inverters. It is
* released by IN alone, so at a closing it is already off when both pfet gates are sensed
* off, and G rises about 0.5 ns after PGA/PGB instead of 0.9 ns. While IN = 1 and a pfet
* gate is not yet sensed off, G is left low on its own 18 pF (nothing drives it up).
XPD0 IN puon pd0 VCTL VSS bc_nor2 wn=0.84 wp=3.36
XPD1 pd0 pd1 VCTL VSS bc_inv wn=3 wp=6
XPD2 pd1 pdg VCTL VSS sr_driver_buf wn=12 wp=24

* Break-before-make sensing at the last stage's own gates.
* pdl = 1 when PDG is low: strong nfet, weak pfet put the trip point below mid-rail.
XSPD pdg pdl VCTL VSS bc_inv wn=2 wp=0.42
* puon = 1 while PUG is not high (pull-up may conduct): strong pfet, weak nfet put the
* trip point above mid-rail.
XSPU pug puon VCTL VSS bc_inv wn=0.42 wp=4

* Last stage. Pull-up: 320 um pfet_01v8 (about 10 ohm): G rises 10-90 % in 0.70 ns at tt
* (0.94 ns at ss_cold), against 1.5 ns.
XMPU OUT pug VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Pull-down to M: 160 um nfet_01v8 (about 5 ohm): G falls in 0.51 ns at tt (0.65 ns ss_hot).
XMPD OUT pdg M VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M to VSS while S_R is open, on the same gate: the gate's 32 pC would otherwise lift the
* floating M (and G with it) to about 0.45 V, where the lvt pair still conducts from the
* low pin (seen in the bridge bench). 160 um (about 5 ohm) carries the 32 mA edge; held at
* VSS, M cannot be pulled towards the substrate diodes either.
XMT M pdg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GOFF sense: a minimum lvt nfet (the same device type as S_R) against a pfet of
* L = 0.5 puts the trip point near the lvt threshold (with 2 um of lvt against L = 1 it sat
* near 0.1 V, and GOFF came 0.5 ns late);
* two inverters restore the edge.
XGSP gs OUT VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGSN gs OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGS1 gs gs1 VCTL VSS bc_inv wn=0.42 wp=0.84
XGS2 gs1 GOFF VCTL VSS bc_inv wn=0.84 wp=1.68
.ends sr_driver

* Inverter for the pre-driver stages: units of 2 fingers, so wide devices stay inside the
* kit's model bins. wn, wp: total widths in um, multiples of 2 um.
.subckt sr_driver_buf A Y VDD VSS wn=10 wp=20
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 m={wp/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m={wn/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sr_driver_buf
