Broadcoil system bench: the whole receiver from a dead tank, 50 us
* Coil 10 uH with 3.14 ohm (Q = 20 at 1 MHz), EMF 150 mV peak at 1 MHz, C_R 2.53 nF off chip.
* vBAT through 1 ohm; VCTL from the same rail after that 1 ohm, so the power into the battery
* is net of every supply current. 1 uA bias through 10 Mohm; CLK 1 MHz through 50 ohm with
* 2 ns edges; EN rises at 1 us. The tank starts dead (all initial conditions zero).
* Figures: benches/system_post.py reads system.raw and prints t_cal_us, eff_pct, t_start_us,
* reverse_pct, i_ctrl_ua and the review figures.

.include $ROOT/ip/broadcoil.spice

* The logic top (cal_sar and the window's state logic) through d_cosim (Icarus), built by
* `make rtl`; outputs 0.1 ns after the input event that causes them.
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/broadcoil_logic.vvp"] delay=0.1n
* Analog to digital at vBAT/2 with in_low = in_high: a comparator output is never 'unknown'.
.model bc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.param nstrap=0
* Review variants (signoff sim ... --at NAME=VALUE): emf, the EMF peak; t_off, EN falls there
* and rises 5 us later (beyond the run: never); iglitch, a 50 ns current pulse into LA at
* t_glitch, just after calibration ends (12.5 us at tt): a glitch on zcd_s; trig with t_arm,
* EN falls at an event after t_arm and rises 5 us later (see EN below).
.param emf=0.15
.param t_off=1
.param iglitch=0
.param t_glitch=12.52e-6
.param trig=0
.param t_arm=30e-6
* Bench values off nominal: rser, the coil's series resistance; clk_duty, CLK's high time as a
* share of its period; the carrier removed from t_emf_off to t_emf_on (beyond the run: never;
* whole microseconds, where the EMF crosses zero).
.param rser=3.14
.param clk_duty=0.5
.param t_emf_off=1
.param t_emf_on=1
* Run length: 50 us for the rows; longer for a carrier gap
.param t_stop=50u
.csparam t_stop={t_stop}

* ---- tank: a floating loop LA - L_R - R_SER - EMF - C_R - LB ----
Lr la n0 10u
* ammeter of the tank current (into LA is negative)
Vil n0 n1 0
Rser n1 n2 {rser}
Vemf n2 n2c sin(0 {emf} 1meg 0 0 0)
* carrier removed: cancels the EMF from t_emf_off to t_emf_on (0 V outside)
Bemfoff n2c n3 V = -{emf}*sin(2*pi*1e6*time)*(time > {t_emf_off})*(time < {t_emf_on})
Cr n3 lb 2.53n
* DC reference for the floating loop only (1 Gohm, no load at 1 MHz).
Rfl n3 0 1g

* ---- battery through 1 ohm, then the package; ammeters on the VBAT and VCTL package pins ----
* Package: 1 nH and 0.1 ohm on each of VBAT, VCTL and VSS between the board and
* the chip's pin, 10 ohm across each inductor for the package's loss at GHz (without it the
* 1 nH rang with the pins' pF; the bridge bench's header), and 1 pF from each chip pin to the
* board. The chip's ground is vss_chip; node 0 is the board's. The coil's stray capacitance to
* the board, 1 pF at its EMF end.
Vbat bat 0 {vdd}
Rbat bat vrail 1
Vibat vrail vb1 0
Lpb vb1 vb2 1n
Rdb vb1 vb2 10
Rpb vb2 vbat_chip 0.1
Cpb vbat_chip 0 1p
Victl vrail vc1 0
Lpc vc1 vc2 1n
Rdc vc1 vc2 10
Rpc vc2 vctl_chip 0.1
Cpc vctl_chip 0 1p
Lps 0 vs2 1n
Rds 0 vs2 10
Rps vs2 vss_chip 0.1
Cps vss_chip 0 1p
Cst n3 0 1p

* ---- bias, clock, enable, strap ----
Iref 0 ibias 1u
Rref ibias 0 10meg
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n {clk_duty*1u-2n} 1u)
Rclk clk_src clk 50
Ven en_pwl 0 pwl(0 0 1u 0 1.002u {vdd} {t_off} {vdd} {t_off+2n} 0 {t_off+5u} 0 {t_off+5.002u} {vdd})
* EN off on an event (review variant trig): after t_arm, the first rising edge of zcd_s
* (trig = 1: a vC peak) or the first window opening plus 15 ns (trig = 2: the current
* peak, half of tau) takes EN low for 5 us. hit latches the event; ramp counts 1 V/us from
* it; off has a 1 ns edge. trig = 0 (the rows): off stays 0 and EN is the pwl above.
Btrg trg 0 V = (time > {t_arm}) * ( ({trig} == 1) * (v(xdut.zs) > {vdd/2}) + ({trig} == 2) * (v(xdut.open) > {vdd/2}) )
Bhit hit0 0 V = (v(hit) > 0.5) + (v(hit) <= 0.5) * (v(trg) > 0.5)
Rhit hit0 hit 1k
Chit hit 0 10f
Gramp 0 ramp hit 0 1u
Cramp ramp 0 1p
Boff off0 0 V = (v(ramp) > {0.015*(trig == 2)}) * (v(ramp) < {0.015*(trig == 2) + 5})
Roff off0 off 1k
Coff off 0 1p
Ben en_src 0 V = v(en_pwl) * (1 - v(off))
Ren en_src en 1k
Vn1 n1_src 0 {nstrap*vdd}
Rn1 n1_src n1s 1k
Iglitch 0 la pulse(0 {iglitch} {t_glitch} 2n 2n 50n 1)

xdut la lb vbat_chip vctl_chip vss_chip ibias clk en n1s cal_done
+ ts4 ts3 ts2 ts1 ts0 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 broadcoil

.save v(vss_chip) v(vbat_chip) v(vctl_chip) i(vil) v(en) v(cal_done) i(vbat) i(vibat) i(victl) v(vrail)
+ v(xdut.la_p) v(xdut.lb_p) v(xdut.g) v(xdut.m) v(xdut.zs) v(xdut.open) v(xdut.cut)
+ v(xdut.xda.pg) v(xdut.xdb.pg) v(ts4) v(ts0) v(ta4) v(tb4)
+ v(xdut.hd) v(xdut.epg) v(xdut.zs0)
+ @m.xdut.xda.xmp.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xdb.xmp.msky130_fd_pr__pfet_01v8[ibd]
* every device with a terminal on a pin, a sense line or a diode's sense node (ratings), and the
* pads' pin-to-VBAT diodes' current
.save v(xdut.xda.sd) v(xdut.xda.sn) v(xdut.xda.nw) v(xdut.xda.g0) v(xdut.xda.a1)
+ v(xdut.xdb.sd) v(xdut.xdb.sn) v(xdut.xdb.nw) v(xdut.xdb.g0) v(xdut.xdb.a1)
+ v(xdut.la_s) v(xdut.lb_s) v(xdut.xzs.grun) v(xdut.xzs.nps) v(xdut.xzs.nns)
+ v(xdut.xza.grun) v(xdut.xza.nns) v(xdut.xzb.grun) v(xdut.xzb.nns)
+ @d.xdut.xesa.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xesb.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]

* Gear integration: trapezoidal steps rang after each pin edge and the ringing read as reverse
* charge. reltol 1e-3: against 1e-4 the four corners' 50 us runs gave every row within 0.2
* points, the same 23 windows, dead times within 15 ps, in about 35 % less time (failure log).
* An earlier run at 1e-3 with a 20 ns step cap, when the armed side was still cleared one gate
* after CUT, held a diode's gate half on after the first window. The 5 ns cap stays: 20 ns read
* the power 2 to 3 % low. chgtol stays at its default: with 1e-13 no window opened. bypass:
* devices whose terminal voltages did not move are not evaluated again (17 % faster at reltol
* 1e-4, the same windows).
* The step tolerance trtol stays at 1: ngspice lowers it from 7 to 1 in any deck with XSPICE
* devices (the logic's bridges; the log says "Reducing trtol to 1"), so `.options trtol` has no
* effect here. That bound sets the points: once the bridge switches, about 1,000 a microsecond,
* mostly 10 to 20 ps steps through each edge of zcd_s (about 170 points) and each window (about
* 480). Raised with `set xtrtol`, single steps of 0.6 to 2 ns jumped across S_R's closing (the
* gate and a pin moved over 1 V in one step): 2, 3 and 7 (7 with a 1.5 ns cap) took 259,000
* iterations at tt down to 223,000, 198,000 and 174,000, and moved reverse_pct from 0.50 % to
* 0.57, 0.57 and 0.62 % (failure log). The post-processor prints the largest swing in one step
* (step_swing_v_max): under 0.65 V at every corner with trtol 1.
.options method=gear reltol=1e-3 bypass=1
.control
set num_threads=1
tran 1n $&t_stop 0 5n
write system.raw
.endc
.end
