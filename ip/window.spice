* Broadcoil window: carrier-locked window timer.
*
* ZS edges (zero crossings of the S_R current, both polarities) are turned into short
* pulses. After RUN rises the first 8 edges are ignored (hold-off); from the 9th on,
* every third edge (N1=0) or every edge (N1=1)
* starts a window: ARM_A (rising ZS edge) or ARM_B (falling) goes high at once, T_q later
* OPEN=1/CUT=0 for tau, then OPEN=0/CUT=1 and ARM falls. Edges are ignored from OPEN rising
* until 50 ns after CUT rises. Whole periods (rising edge to rising edge) outside 800 to
* 1200 ns, or a missing edge, clear the hold-off and the divider; the first rising edge
* after RUN starts the period timer and is judged from the next one on.
*
* Timers: a mirrored copy of the IB current charges a MIM capacitor, reset by a switch, to a
* long-L inverter's threshold (about VCTL/2, so T_q and tau track VCTL). tq_ns and tau_ns set
* the capacitor sizes by a linear scaling set from one tt run at the defaults (the ramp
* node's own capacitance, about 10 fF, is assumed, not fitted); other values need a run.
* IB: 1 uA sink from the bias block, taken by a diode-connected pfet to VCTL.
*
* Ports: ZS RUN CAL N1 inputs (0/VCTL); OPEN CUT ARM_A ARM_B ZEN outputs (0/VCTL);
* IB bias input (sinks about 1 uA from this block); VCTL supply; VSS ground.

* Transmission gate: conducts when GN=1 (and GP=0).
.subckt window_tg A B GN GP VDD VSS
XMN A GN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP A GP B VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends window_tg

* Rising-edge D flip-flop, asynchronous reset (RB=0 gives Q=0), transmission-gate
* master-slave with clocked feedback; minimum devices, loads are a few gates.
.subckt window_dffr D CK RB Q QB VDD VSS
XICK1 CK ckb VDD VSS bc_inv
XICK2 ckb cki VDD VSS bc_inv
XIR RB r VDD VSS bc_inv
* master: transparent while CK is low; NAND forces mb=1 on reset
XTM1 D ma ckb cki VDD VSS window_tg
XNM ma RB mb VDD VSS bc_nand2
XIM mb mc VDD VSS bc_inv
XTM2 mc ma cki ckb VDD VSS window_tg
* slave: transparent while CK is high; NOR forces qi=0 on reset
XTS1 mb sa cki ckb VDD VSS window_tg
XNS sa r qi VDD VSS bc_nor2
XIS qi sc VDD VSS bc_inv
XTS2 sc sa ckb cki VDD VSS window_tg
* output buffers keep the outside load off the storage nodes
XIQB qi QB VDD VSS bc_inv
XIQ QB Q VDD VSS bc_inv
.ends window_dffr

* Timer: while ENB=0 the mirror pfet MS (gate PG) charges C, while ENB=1 C is held at VSS.
* OUT rises when C crosses the first inverter's threshold. cff is C in fF.
* MS: W=2 L=4 copies the diode (W=2 L=4) k:1 (k sets the timer current); L=4 for output resistance.
* Threshold inverter L=1: the input ramps slowly, so long L limits its crossing current.
.subckt window_timer ENB PG OUT VDD VSS cff=100 k=1
XMS ns PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W={2*k} ad={0.58*k} as={0.58*k} pd={4*k+0.58} ps={4*k+0.58}
* series switch: the mirror draws nothing while the timer is idle
XMW vc ENB ns VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset switch: W=1 discharges a few hundred fF in under 2 ns
XMR vc ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timing capacitor, square MIM, about 2 fF/um2
XC vc VSS sky130_fd_pr__cap_mim_m3_1 W={sqrt(cff/2)} L={sqrt(cff/2)}
XMTP x1 vc VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN x1 vc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 x1 OUT VDD VSS bc_inv
.ends window_timer

* Ramp for the period check: charged by the mirror (gate PG) while ENB=0, reset by RST=1.
* OUTB is low once the ramp has passed the threshold. W=0.5 L=8 against the diode's
* W=2 L=4: about 0.2 uA keeps the 800/1200 ns capacitors near 250/350 fF.
.subckt window_ramp RST ENB PG OUTB VDD VSS cff=300
XMS ns PG VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* series switch: no current while the block is not running
XMW vc ENB ns VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset: W=1 empties the ramp capacitor within the 3.5 ns edge pulse
XMR vc RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC vc VSS sky130_fd_pr__cap_mim_m3_1 W={sqrt(cff/2)} L={sqrt(cff/2)}
* L=2 threshold inverter: the ramp is slow (under 1 V/us), so its crossing current is kept low
XMTP x1 vc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN x1 vc VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 x1 x2 VDD VSS bc_inv
XI3 x2 OUTB VDD VSS bc_inv
.ends window_ramp

* Delay stage for the edge pulse: weak inverter (L=1) into a MOS capacitor.
.subckt window_dly A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate capacitor about 10 fF: sets about 1 ns a stage
XMC VSS Y VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends window_dly

.subckt window ZS RUN CAL N1 OPEN CUT ARM_A ARM_B ZEN IB VCTL VSS tq_ns=200 tau_ns=31

* ---- bias: IB sinks about 1 uA through this diode; every timer mirrors it ----
* W=2 L=4: long L for mirror accuracy and output resistance
XMD IB IB VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- inputs ----
XIR1 RUN runb VCTL VSS bc_inv
XIR2 runb runi VCTL VSS bc_inv
XIN1 N1 n1b VCTL VSS bc_inv
XZE1 CAL RUN zenb VCTL VSS bc_nor2
XZE2 zenb ZEN VCTL VSS bc_inv wn=0.84 wp=1.68
* ZS level taps: zs0 leads the pulse by several gates, so the side is set up before the clock
XIZ1 ZS zsb VCTL VSS bc_inv
XIZ2 zsb zs0 VCTL VSS bc_inv
XIZ3 zs0 zs1b VCTL VSS bc_inv
XIZ4 zs1b zs2 VCTL VSS bc_inv
XIZ5 zs2 zs3b VCTL VSS bc_inv

* ---- edge pulse: ep = zs2 XOR (zs2 delayed about 3 ns) ----
XD1 zs2 d1 VCTL VSS window_dly
XD2 d1 d2 VCTL VSS window_dly
XD3 d2 d3 VCTL VSS window_dly
XD4 d3 zsd VCTL VSS window_dly
XID zsd zsdb VCTL VSS bc_inv
XX1 zs2 zsdb x1 VCTL VSS bc_nand2
XX2 zs3b zsd x2 VCTL VSS bc_nand2
XX3 x1 x2 ep VCTL VSS bc_nand2
* blanking gate: epg = ep and not blank
XBG1 ep blb epgb VCTL VSS bc_nand2
XBG2 epgb epg VCTL VSS bc_inv wn=0.84 wp=1.68
* rising-edge pulse for the period check
XRP1 epg zs0 rpb VCTL VSS bc_nand2
XRP2 rpb rp VCTL VSS bc_inv
* ramp reset rpd = rp or not RUN, four gates after the sampling clock (hold time of the
* sample flop); held in reset while RUN is low, so the first period after RUN starts clean
XRD1 rp rd1 VCTL VSS bc_inv
XRD2 rd1 rd2 VCTL VSS bc_inv
XRD3 rd2 rd3 VCTL VSS bc_inv
XRD4 rd3 runi rpd VCTL VSS bc_nand2 wn=1.68 wp=1.68

* ---- whole-period check (rising edge to rising edge) ----
* 800 ns ramp: p8b still high at a rising edge = period too short
XP8 rpd runb IB p8b VCTL VSS window_ramp cff=225
* the first rising edge after RUN only starts the ramps: pv (clocked at the end of that
* edge pulse) enables the check from the next one
XFV VCTL rpb runi pv pvb VCTL VSS window_dffr
XFS p8b rp pv sbad sbadb VCTL VSS window_dffr
* 1200 ns ramp: tmo high = no rising edge for 1200 ns (period too long, carrier lost)
XP12 rpd runb IB tmob VCTL VSS window_ramp cff=345
XIT tmob tmo VCTL VSS bc_inv
* hold-off and divider cleared by RUN low, a short period, or a timeout
XHR runb tmo sbad hrb VCTL VSS bc_nor3

* ---- hold-off: ripple counter of 8 edges; hd (Q3) stops its clock ----
XHC epgb hd ckh0 VCTL VSS bc_nor2
XH0 qb0 ckh0 hrb q0 qb0 VCTL VSS window_dffr
XH1 qb1 qb0 hrb q1 qb1 VCTL VSS window_dffr
XH2 qb2 qb1 hrb q2 qb2 VCTL VSS window_dffr
XH3 qb3 qb2 hrb hd qb3 VCTL VSS window_dffr

* ---- divide by 3: states 00 -> 10 -> 01 -> 00; sel3 is high in state 00 ----
XM0 sel3 epg hd m0 m0b VCTL VSS window_dffr
XM1 m0 epg hd m1 m1b VCTL VSS window_dffr
XSN m0 m1 sel3 VCTL VSS bc_nor2
XSI sel3 sel3b VCTL VSS bc_inv
* sel = sel3 or N1
XSO sel3b n1b sel VCTL VSS bc_nand2

* ---- window start: one flop a side, cleared at the end of the window ----
XDA1 sel zs0 dab VCTL VSS bc_nand2
XDA2 dab da VCTL VSS bc_inv
XDB1 sel zsb dbb VCTL VSS bc_nand2
XDB2 dbb db VCTL VSS bc_inv
XHI hd hdb VCTL VSS bc_inv
* the end of the window is taken from tdb (the node that raises CUT), one gate later, so
* ARM falls after CUT rises; td itself rises slowly and tripped the NOR first
XTE tdb tend VCTL VSS bc_inv
XSR hdb tend srb VCTL VSS bc_nor2
XSA da epg srb sa sab VCTL VSS window_dffr
XSB db epg srb sb sbb VCTL VSS window_dffr
* ARM outputs: 2x inverters for a few fF of next-stage gates
XOA sab ARM_A VCTL VSS bc_inv wn=0.84 wp=1.68
XOB sbb ARM_B VCTL VSS bc_inv wn=0.84 wp=1.68
* go high while a window is under way
XGO sab sbb go VCTL VSS bc_nand2
XGI go gob VCTL VSS bc_inv

* ---- T_q: the IB copy (1:1) into cq = 1.35 fF/ns x tq_ns - 10 fF ----
XTQ gob IB tq VCTL VSS window_timer cff={1.35*tq_ns-10} k=1
XTQI tq tqb VCTL VSS bc_inv
* ---- tau: twice the IB copy into ct = 2.74 fF/ns x tau_ns - 10 fF ----
XTT tqb IB td VCTL VSS window_timer cff={2.74*tau_ns-10} k=2
XTDI td tdb VCTL VSS bc_inv

* ---- outputs: CUT straight from the NAND3, so CUT rises before OPEN falls ----
* NAND3 at 2x: drives CUT (latch SET, two diode drivers) and the OPEN inverter
XCUT tq tdb runi CUT VCTL VSS bc_nand3 wn=2.52 wp=1.68
XOPN CUT OPEN VCTL VSS bc_inv wn=0.84 wp=1.68
XOPI CUT openi VCTL VSS bc_inv

* ---- blanking: ramp reset while OPEN, then the IB copy for about 50 ns after CUT rises ----
XBL openi IB blk VCTL VSS window_timer cff=60 k=1
* blk high once the ramp has passed: blb = not blank
XBLI blk blkb VCTL VSS bc_inv
XBLJ blkb blb VCTL VSS bc_inv
.ends window
