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
* long-L inverter's threshold (about VCTL/2). Each time is C Vth / I, so untrimmed it moves
* with the MIM corner, VCTL and the mirror (-21 to +20 % on T_q over the crossings before
* this trim).
* Trim against CLK: the diode that takes IB is 10 units plus 31 quarter units switched in by
* T_W[4:0] (unit: pfet W=0.5 L=4; every mirror device here is made of that unit), so the code
* scales every timer current at once, by 1.30 to 0.77 from code 12 (tt), 1.4 to 2.5 % a
* code. During calibration (CAL high) a calibration ramp built like the T_q timer (same
* mirror copy, same MIM, same threshold inverter) charges from one rising CLK edge to the
* next, after a short reset; TF, its output, is read by the logic at each rising CLK edge,
* before the reset reaches the ramp. The search in the logic (cal_sar) sets T_W so that this
* ramp crosses its threshold at the end of the 1000 ns period; every timer is then a fixed
* ratio of capacitances and copy sizes times the period, so it holds its time over process,
* passives, VCTL and temperature, within a code step, at any duty cycle of CLK. The code is
* held in service and searched again at every recalibration.
* tau therefore no longer follows 1/vBAT: it stays near 31 ns at every corner, against the
* law's 34.7 ns at 1.62 V and 28.4 ns at 1.98 V, so about 10 % off the law at the supply's ends.
* The capacitors are sized as ratios to the calibration ramp's, fitted from tt runs (each
* timer's offset term is the charge that its copy's drain held at VDD, dumped onto the
* capacitor when the series switch closes); other tq_ns and tau_ns need a run.
* IB: 1 uA sink from the bias block, taken by the trimmed diode to VCTL.
*
* Ports: ZS, RUN inputs (0/VCTL); ARML_A, ARML_B from the logic (0/VCTL); OPEN, CUT, ARM_A,
* ARM_B outputs (0/VCTL); EPG, ZS0, P8B, TMO, TEND to the logic (0/VCTL); CLK (1 MHz), CAL
* and the trim code TW4..TW0 from the logic (0/VCTL); TF to the logic (0/VCTL: the
* calibration ramp passed within the CLK period); ZA, ZB the diodes' comparators (0/VCTL); ZCA,
* ZCB to the diodes (0/VCTL: each side's comparator and arm); IB bias input (sinks about 1 uA
* from this block); VCTL supply; VSS ground.

* Timer: while ENB=0 the mirror pfet MS (gate PG) charges C, while ENB=1 C is held at VSS.
* OUT rises when C crosses the first inverter's threshold. cff is C in fF.
* MS: u units (W=0.5 L=4, as m=u copies of the diode's unit, so that every ratio between
* copies holds at every corner: a W=12 copy against a W=3 one gave 2.65 to 2.96 instead of 4,
* moving with the trim code) against the trimmed diode's 10 to 17.75 units; L=4 for output
* resistance.
* Threshold inverter L=1: the input ramps slowly, so long L limits its crossing current.
.subckt window_timer ENB PG OUT VDD VSS cff=100 u=6
XMS ns PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 m={u} ad=0.145 as=0.145 pd=1.58 ps=1.58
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

* Timer with its copy always on, for the short tau: while ENB=1 the reset switch holds C at
* VSS and takes the copy's current. With no series switch no drain charge is dumped onto C
* and the copy never leaves saturation, so it gives no kick into PG when it starts; with the
* series switch (window_timer) both were about a quarter of tau and moved with VCTL,
* temperature and the MIM corner: tau 29.0 to 34.7 ns over the corners against T_q within
* 3 %. It costs the copy's current (about 1.7 uA at tt) while the bias is on.
.subckt window_timer_on ENB PG OUT VDD VSS cff=100 u=24
XMS vc PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 m={u} ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset switch: W=1 discharges about 60 fF in under 1 ns and sinks the copy's 1.7 uA
XMR vc ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC vc VSS sky130_fd_pr__cap_mim_m3_1 W={sqrt(cff/2)} L={sqrt(cff/2)}
XMTP x1 vc VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTN x1 vc VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 x1 OUT VDD VSS bc_inv
.ends window_timer_on

* Ramp for the period check: charged by the mirror (gate PG) while ENB=0, reset by RST=1.
* OUTB is low once the ramp has passed the threshold. Two units (m=2 of the diode's unit, so
* that it follows the trim as the timers do): the 800/1200 ns capacitors are 154/236 fF (set
* from tt runs against the calibration ramp).
.subckt window_ramp RST ENB PG OUTB VDD VSS cff=300
XMS ns PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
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

* Switched parts of the trimmed diode, all of the one unit (pfet W=0.5 L=4; a W=0.5 device
* carries about three times the current per width of a W=5.25 one here, so only copies of one
* unit keep their ratios): n units in parallel (window_trim_unit), or 2 or 4 units in series
* for a half or a quarter unit. Each is diode-connected (gate PG) and its drain joins PG
* through an nfet switch while T=1; while T=0 the drain floats up to VDD and it carries no
* current. The nfet passes tens to hundreds of nA with VGS = VDD - V(PG), about 0.8 V or more;
* its drop only adds to the units' VSD, which stays above saturation.
.subckt window_trim_unit T PG VDD VSS n=1
XMU d PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 m={n} ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT d T PG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends window_trim_unit
.subckt window_trim_half T PG VDD VSS
XMU1 m1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2 d PG m1 VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT d T PG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends window_trim_half
.subckt window_trim_quarter T PG VDD VSS
XMU1 m1 PG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2 m2 PG m1 VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3 m3 PG m2 VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4 d PG m3 VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT d T PG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends window_trim_quarter

.subckt window ZS RUN OPEN CUT ARML_A ARML_B ARM_A ARM_B EPG ZS0 P8B TMO TEND ZA ZB ZCA ZCB
+ CLK CAL TW4 TW3 TW2 TW1 TW0 TF IB VCTL VSS
+ tq_ns=198 tau_ns=31

* ---- bias: IB sinks about 1 uA through the trimmed diode; every timer mirrors it ----
* Unit: W=0.5 L=4 (long L for mirror accuracy and output resistance). 10 units fixed; the
* code adds 4, 2, 1, 1/2 and 1/4 units, the two lowest bits as 2 and 4 units in series. The
* range, 10 to 17.75 units, scales every timer by 0.74 to 1.31 from the middle of the range.
XMD IB IB VCTL VCTL sky130_fd_pr__pfet_01v8 L=4 W=0.5 m=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4 TW4 IB VCTL VSS window_trim_unit n=4
XMD3 TW3 IB VCTL VSS window_trim_unit n=2
XMD2 TW2 IB VCTL VSS window_trim_unit n=1
XMD1 TW1 IB VCTL VSS window_trim_half
XMD0 TW0 IB VCTL VSS window_trim_quarter

* ---- calibration ramp: as the T_q timer (6 units, MIM, L=1 threshold inverter) ----
* Charges over a whole CLK period, rising edge to rising edge, so CLK's duty cycle does not
* enter: reset for a short pulse after each rising edge, held reset (no current) out of
* calibration. TF is read at the next rising edge, two gates before the reset reaches the ramp.
* reset pulse crp low = CLK and not CLK delayed: five delay stages, 4.6 ns at tt (3.6 to
* 6.3 ns over the corners), in which the W=1 reset empties the ramp to 2 mV or less
XCD1 CLK ckd1 VCTL VSS window_dly
XCD2 ckd1 ckd2 VCTL VSS window_dly
XCD3 ckd2 ckd3 VCTL VSS window_dly
XCD4 ckd3 ckd4 VCTL VSS window_dly
XCD5 ckd4 ckd5b VCTL VSS window_dly
XCKP CLK ckd5b crp VCTL VSS bc_nand2
XCKE crp CAL crb VCTL VSS bc_nand2
* 596 fF puts the code at tt at 12, so that the corners' codes stay inside the range; every
* other capacitor is sized against it
XCR crb IB tfr VCTL VSS window_timer cff=596 u=6
XCF1 tfr tfb VCTL VSS bc_inv
XCF2 tfb TF VCTL VSS bc_inv

* ---- inputs ----
XIR1 RUN runb VCTL VSS bc_inv
XIR2 runb runi VCTL VSS bc_inv
* ZS level taps: ZS0 is the level the logic samples at EPG's rising edge (the side of the edge)
XIZ1 ZS zsb VCTL VSS bc_inv
XIZ2 zsb ZS0 VCTL VSS bc_inv
XIZ3 ZS0 zs1b VCTL VSS bc_inv
XIZ4 zs1b zs2 VCTL VSS bc_inv

* ---- edge pulse: ep = (zs2 delayed about 2 ns) XOR (zs2 delayed about 5 ns) ----
* The pulse starts two delay stages after zs2, so ZS0, which the logic samples at EPG's rising
* edge, has settled about 2.1 ns before it (tt). Taken from zs2 itself the margin was five
* gate delays, 0.29 to 0.32 ns at tt: less than the standard cells' setup time at the slow
* corner (up to 0.35 ns for the reset flip-flop at ss, -40 C, 1.60 V), and a run with the step
* tolerance loosened (set xtrtol=7) switched ZS0 and EPG within one 0.22 ns step, so the logic
* read every edge as the other side, judged every period short and opened no window (failure
* log). A delay stage's slow edge is resolved by the step control, where a chain of fast gates
* can be stepped over.
XD1 zs2 d1 VCTL VSS window_dly
XD2 d1 d2 VCTL VSS window_dly
XD3 d2 d3 VCTL VSS window_dly
* six stages: the pulse starts at d2 and still spans four stages (d2 to zsd) as it spanned
* zs2 to zsd before, so its width stays about 4 ns
XD4 d3 d4 VCTL VSS window_dly
XD5 d4 d5 VCTL VSS window_dly
XD6 d5 zsd VCTL VSS window_dly
* d2's complement for the XOR's second NAND: minimum inverter, one gate load
XFB d2 d2b VCTL VSS bc_inv
XID zsd zsdb VCTL VSS bc_inv
XX1 d2 zsdb x1 VCTL VSS bc_nand2
XX2 d2b zsd x2 VCTL VSS bc_nand2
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
XP8 rpd runb IB P8B VCTL VSS window_ramp cff=154
* 1200 ns ramp: TMO high = no rising edge for 1200 ns (period too long, carrier lost)
XP12 rpd runb IB tmob VCTL VSS window_ramp cff=236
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

* ---- T_q: 6 units (the calibration ramp's copy) into 0.625 fF/ns x (tq_ns + 9.4 ns) - 10 fF
* tq_ns = 198: 200 less the 2 ns by which the edge pulse now starts later (see the edge pulse),
* so that the window opens where it did (16.736 against 16.734 us at tt before this change).
* When the series switch closes, the charge that the copy's drain held at VDD jumps onto the
* capacitor: worth about 8 ns of every timer here, hence the offset (fitted from tt runs).
XTQ gob IB tq VCTL VSS window_timer cff={0.625*(tq_ns+9.4)-10} u=6
XTQI tq tqb VCTL VSS bc_inv
* ---- tau: 24 units (4 x T_q's current), always on, into 2.13 fF/ns x tau_ns - 10 fF ----
* (scaled from crossing runs: 44.6 and 45.6 ns with 88 fF at ff_rc_high and ff_1v62_hot)
XTT tqb IB td VCTL VSS window_timer_on cff={2.13*tau_ns-10} u=24
XTDI td tdb VCTL VSS bc_inv
* TEND = td and blk: tau has run out and the 50 ns blanking after CUT has ended. The logic
* clears the armed side on it, so the logic and the ARM buffers switch 50 ns after the bridge
* has commutated, never during it (when the armed side fell one gate after CUT, the system
* run twice left a diode's gate stuck half on at the first window's end: failure log).
* While a side stays armed CUT stays high (td holds the NAND3 below), so the diode stays off.
XTE tdb blkb TEND VCTL VSS bc_nor2

* ---- current floor: no window unless the armed side's comparator reads the current's ----
* direction when T_q ends: zcd_a and zcd_b sense across S_R (i R_on, 4.8 mV at 23 mA) with
* their trip two codes up in service (2.6 mV at tt: 12 mA static, 9 to 16 mA over a residual
* offset of +-0.7 mV), against the 5.7 mA that a window takes; higher in time, as the
* comparator is slow near its trip (floor bench, tt: 11.8 mA refused, 21 mA opened).
* ok = (ARM_A and ZA) or (ARM_B and ZB).
* Minimum gates: they settle an enable long before tq rises and are off the edge path.
XFLA ARM_A ZA fa VCTL VSS bc_nand2
XFLB ARM_B ZB fb VCTL VSS bc_nand2
XFOK fa fb ok VCTL VSS bc_nand2
XFOI ok nok VCTL VSS bc_inv
* ZCA, ZCB: the diodes take their zero-current sense through the floor's own gates, one
* diode's enable NAND and its wire each (as ARM_A, ARM_B)
XFZA fa ZCA VCTL VSS bc_inv wn=0.84 wp=1.68
XFZB fb ZCB VCTL VSS bc_inv wn=0.84 wp=1.68
* held: high from the arm until tq is high with ok low; then low until the arm clears, so a
* window refused when T_q ends stays refused. A dynamic node that is only ever pulled down
* while armed: no feedback, so no other state to fall into (a latch here took its other state
* in one time step with its inputs steady, and an enable with no memory let a refused window
* open late and short: failure log).
* precharge pfet 0.42 um: about 15 fF back to VCTL within the idle time between arms
XFHP held go VCTL VCTL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down nok over tq, 0.42 um each: empties held in about 0.3 ns
XFHN1 held nok fh1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFHN2 fh1 tq VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate capacitor about 10 fF: holds held within 0.2 V against charge sharing and leakage
XFHC VSS held VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFHI held heldb VCTL VSS bc_inv
* en_w = RUN and ok and held
XFEN runb nok heldb en_w VCTL VSS bc_nor3

* ---- outputs: CUT straight from the NAND3, so CUT rises before OPEN falls ----
* NAND3 at 2x: drives CUT (latch SET, two diode drivers) and the OPEN inverter
XCUT tq tdb en_w CUT VCTL VSS bc_nand3 wn=2.52 wp=1.68
XOPN CUT OPEN VCTL VSS bc_inv wn=0.84 wp=1.68
XOPI CUT openi VCTL VSS bc_inv

* ---- blanking: ramp reset while OPEN, then the IB copy for about 50 ns after CUT rises ----
* 12 units into 82 fF - 10 fF (scaled as tau from the same tt runs)
XBL openi IB blk VCTL VSS window_timer cff=72 u=12
* blk high once the ramp has passed: blb = not blank
XBLI blk blkb VCTL VSS bc_inv
XBLJ blkb blb VCTL VSS bc_inv
.ends window
