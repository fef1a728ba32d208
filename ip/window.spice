* Broadcoil window: carrier-locked window timer, analog part.
*
* ZS edges (zero crossings of the S_R current, both polarities: the vC peaks) are turned into
* short pulses EPG, masked from OPEN rising until 50 ns after CUT rises (blanking). The state
* logic that EPG clocks (hold-off of 8 edges, divide by N, side select, whole-period check) is
* synthesisable SystemVerilog, rtl/window_ctl.sv, under the logic top rtl/broadcoil_logic.sv,
* run in ngspice through the top's one d_cosim instance. It returns the armed side on ARML_A or
* ARML_B; this block buffers it to ARM_A / ARM_B, waits T_q, raises OPEN (CUT low) for tau,
* then raises CUT (OPEN low), and once the 50 ns blanking after CUT has ended reports TEND,
* which clears the armed side and so resets the timers.
* What sets the timing stays here, in transistors: the edge pulse, the blanking, the two
* period ramps (P8B: 800 ns not passed since the last rising edge; TMO: 1200 ns passed) and
* the T_q and tau timers.
*
* Timers: a mirrored copy of the IB current charges a MIM capacitor, reset by a switch, to a
* long-L inverter's threshold (about VCTL/2, so T_q and tau track VCTL). tq_ns and tau_ns set
* the capacitor sizes by a linear scaling set from one tt run at the defaults (the ramp
* node's own capacitance, about 10 fF, is assumed, not fitted); other values need a run.
* IB: 1 uA sink from the bias block, taken by a diode-connected pfet to VCTL.
*
* Ports: ZS, RUN inputs (0/VCTL); ARML_A, ARML_B from the logic (0/VCTL); OPEN, CUT, ARM_A,
* ARM_B outputs (0/VCTL); EPG, ZS0, P8B, TMO, TEND to the logic (0/VCTL); IB bias input
* (sinks about 1 uA from this block); VCTL supply; VSS ground.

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

.subckt window ZS RUN OPEN CUT ARML_A ARML_B ARM_A ARM_B EPG ZS0 P8B TMO TEND IB VCTL VSS
+ tq_ns=200 tau_ns=31

* ---- bias: IB sinks about 1 uA through this diode; every timer mirrors it ----
* W=2 L=4: long L for mirror accuracy and output resistance
XMD IB IB VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- inputs ----
XIR1 RUN runb VCTL VSS bc_inv
XIR2 runb runi VCTL VSS bc_inv
* ZS level taps: ZS0 leads the pulse by several gates, so the side is set up before the clock
XIZ1 ZS zsb VCTL VSS bc_inv
XIZ2 zsb ZS0 VCTL VSS bc_inv
XIZ3 ZS0 zs1b VCTL VSS bc_inv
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
* blanking gate: EPG = ep and not blank; 2x output for the logic's clock input and the ramp gate
XBG1 ep blb epgb VCTL VSS bc_nand2
XBG2 epgb EPG VCTL VSS bc_inv wn=0.84 wp=1.68
* rising-edge pulse for the period ramps
XRP1 EPG ZS0 rpb VCTL VSS bc_nand2
XRP2 rpb rp VCTL VSS bc_inv
* ramp reset rpd = rp or not RUN, four gates after the pulse, so the logic samples P8B at the
* edge before the ramp is cleared; held in reset while RUN is low, so the first period after
* RUN starts clean
XRD1 rp rd1 VCTL VSS bc_inv
XRD2 rd1 rd2 VCTL VSS bc_inv
XRD3 rd2 rd3 VCTL VSS bc_inv
XRD4 rd3 runi rpd VCTL VSS bc_nand2 wn=1.68 wp=1.68

* ---- whole-period ramps (rising edge to rising edge) ----
* 800 ns ramp: P8B still high at a rising edge = period too short
XP8 rpd runb IB P8B VCTL VSS window_ramp cff=225
* 1200 ns ramp: TMO high = no rising edge for 1200 ns (period too long, carrier lost)
XP12 rpd runb IB tmob VCTL VSS window_ramp cff=345
XIT tmob TMO VCTL VSS bc_inv

* ---- armed side from the logic: buffered to the diodes, and go = ARM_A or ARM_B ----
* First inverters minimum size: they give the logic's bridge a gate's load and real edges, and
* drive only the 2x inverter and the NAND; the 2x inverters drive a diode's enable NAND and
* its wire (a few fF), as the first cut's ARM outputs did.
XOA1 ARML_A arma_b VCTL VSS bc_inv
XOA2 arma_b ARM_A VCTL VSS bc_inv wn=0.84 wp=1.68
XOB1 ARML_B armb_b VCTL VSS bc_inv
XOB2 armb_b ARM_B VCTL VSS bc_inv wn=0.84 wp=1.68
XGO arma_b armb_b go VCTL VSS bc_nand2
XGI go gob VCTL VSS bc_inv

* ---- T_q: the IB copy (1:1) into cq = 1.35 fF/ns x tq_ns - 10 fF ----
XTQ gob IB tq VCTL VSS window_timer cff={1.35*tq_ns-10} k=1
XTQI tq tqb VCTL VSS bc_inv
* ---- tau: twice the IB copy into ct = 2.74 fF/ns x tau_ns - 10 fF ----
XTT tqb IB td VCTL VSS window_timer cff={2.74*tau_ns-10} k=2
XTDI td tdb VCTL VSS bc_inv
* TEND = td and blk: tau has run out and the 50 ns blanking after CUT has ended. The logic
* clears the armed side on it, so the logic and the ARM buffers switch 50 ns after the bridge
* has commutated, never during it (when the armed side fell one gate after CUT, the system
* run twice left a diode's gate stuck half on at the first window's end: failure log).
* While a side stays armed CUT stays high (td holds the NAND3 below), so the diode stays off.
XTE tdb blkb TEND VCTL VSS bc_nor2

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
