* sr_driver: gate driver of S_R (sr_switch).
* IN = 1 closes S_R: G rises to VCTL, but only while PGA = PGB = 1 (both diode pfet gates
* sensed off); until then G is not driven up. IN = 0 opens S_R: G is pulled to M, S_R's
* common source, and M is tied to VSS by its own nfet on the same gate, so the turn-off
* charge goes to VSS through the switch's source and does not pull the pins below VSS.
* GOFF = 1 while G is sensed low (below about 0.6 V, near the lvt threshold).
* The last stage is break-before-make: its pfet (pull-up) gate PUG may fall only after its
* nfet (pull-down) gate PDG is sensed low, and PDG may rise only after PUG is sensed high.
*
* Load: S_R's gate, 2 x 7 mm of lvt, about 32 pC from 0 to 1.8 V (18 pF effective).
* Ports: IN logic (0/VCTL); OUT = G; M = S_R's common source; PGA, PGB logic inputs;
* GOFF logic output; VCTL supply; VSS.

.subckt sr_driver IN OUT M PGA PGB GOFF VCTL VSS
* Pull-up path, two gates from PGA/PGB to the last stage's pfet gate PUG:
* ONB = nand(IN, PGA, PGB); PU = nor(ONB, PDG): PU rises only once PDG is below the nor's
* trip point (low: 4 um nfets against 12 um series pfets), which is the break-before-make of
* the last stage; ONB enters next to the output (the late input).
XON  IN PGA PGB onb VCTL VSS bc_nand3 wn=4 wp=2
XPU0 pdg onb pu VCTL VSS bc_nor2 wn=4 wp=12
* PUG = not PU, 30/40 um. Its pfet, off while S_R is closed, is at L = 0.18 for leakage; its
* nfet, which closes S_R, at L = 0.15 for speed.
XPU2 pu pug VCTL VSS sr_driver_buf wn=30 wp=40 lenp=0.18
* Pull-down path: PDG = nor(IN, PUG not sensed high), buffered by two inverters. It is
* released by IN alone, so at a closing it is already off when both pfet gates are sensed
* off. While IN = 1 and a pfet gate is not yet sensed off, G is left low on its own 18 pF
* (nothing drives it up).
XPD0 IN puon pd0 VCTL VSS bc_nor2 wn=0.84 wp=3.36
XPD1 pd0 pd1 VCTL VSS bc_inv wn=3 wp=6
* Its pfet, off while S_R is closed, at L = 0.18 for leakage.
XPD2 pd1 pdg VCTL VSS sr_driver_buf wn=12 wp=24 lenp=0.18

* Break-before-make sensing at the last stage's pull-up gate.
* puon = 1 while PUG is not high (pull-up may conduct): strong pfet, weak nfet put the
* trip point above mid-rail.
XSPU pug puon VCTL VSS bc_inv wn=0.42 wp=4

* Last stage. Pull-up: 320 um pfet_01v8 (about 10 ohm): G rises 10-90 % in 0.70 ns at tt
* (0.94 ns at ss_cold), against 1.5 ns.
XMPU OUT pug VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Pull-down to M: 200 um nfet_01v8 at L = 0.18 (about 5 ohm): G falls 10-90 % in 0.51 ns at
* tt (0.69 ns at ss_hot). With G at VCTL and M at VSS (S_R closed, most of the time) it holds
* the whole supply off: at L = 0.15 its 160 um made most of the driver's 3.6 uA idle current
* at ff_hot; with it and the buffer pfets at L = 0.18 the driver idles at 0.53 uA.
XMPD OUT pdg M VSS sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M to VSS while S_R is open, on the same gate: the gate's 32 pC would otherwise lift the
* floating M (and G with it) to about 0.45 V, where the lvt pair still conducts from the
* low pin (seen in the bridge bench). 160 um (about 5 ohm) carries the 32 mA edge; held at
* VSS, M cannot be pulled towards the substrate diodes either.
XMT M pdg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GOFF sense: an inverter on G, lvt nfet (the same device type as S_R) 2 um against a
* 0.42 um pfet, trips at G = 0.61 to 0.65 V (DC, tt, ss_cold, ff_hot): the lvt pair is then
* near its threshold and the pins begin to part. (With a pfet of L = 0.5 the trip was at
* 0.66 V, but the weak pfet charged the sense node 0.5 ns late at ss_cold, and GOFF, not the
* pin, set the pfet's turn-on.) Two inverters restore the edge; the second drives GOFF's
* load, one pre-driver input in each active diode (about 10 um of gate each).
XGSP gs OUT VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGSN gs OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGS1 gs gs1 VCTL VSS bc_inv wn=0.84 wp=1.68
XGS2 gs1 GOFF VCTL VSS bc_inv wn=2 wp=4
.ends sr_driver

* Inverter for the pre-driver stages: units of 2 fingers, so wide devices stay inside the
* kit's model bins. wn, wp: total widths in um, multiples of 2 um; lenn, lenp: lengths in um.
.subckt sr_driver_buf A Y VDD VSS wn=10 wp=20 lenn=0.15 lenp=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L={lenp} W=2 nf=2 m={wp/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L={lenn} W=2 nf=2 m={wn/2} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sr_driver_buf
