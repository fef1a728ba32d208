Window current floor: the power path, zcd_a and zcd_b, the window block and the logic, on a decaying tank with no carrier
* Runs in the sign-off at each corner (signoff/broadcoil.toml, bench floor: the project's row
* floor_reverse_charge), and by hand with `bash benches/run_block.sh floor CORNER`.
* The receiver's top without zcd_s: the bench gives the window block the vC-peak edges that
* zcd_s would give (ZS, 68 ns after each vC peak: the extracted zcd_s's delay at tt), and
* the logic (cal_sar, window_ctl, the floor's two codes) runs through d_cosim as in the top.
* EN at 1 us; DONE on the 12th CLK edge after it (12.5 us). The tank is released at t0 = 13 us
* from a vC peak of 2.72 V (43 mA to come) with no EMF, and rings down (2L/R about 6 us). The
* logic ignores the first 8 edges; from the 9th (17.1 us) every third edge arms a side. A
* window takes about 5.7 mA; the windows come at about 21, 12 and 5 mA (tt), and the floor
* refuses those under it. The run ends before the next, below 1 mA: with no floor its pins
* stopped the run there (time step too small at a pad diode's internal node).
* Figures: reverse_pct_worst (charge out of the VBAT pin over charge in, each 1.5 us cycle
* with a window), windows, windows_refused, i_open_min_ma (lowest tank current at an
* opening), i_refused_max_ma (highest tank peak in a cycle whose window was refused).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../ip/gates.spice
.include ../ip/bias.spice
.include ../ip/zcd.spice
.include ../ip/window.spice
.include ../ip/sr_latch.spice
.include ../ip/sr_driver.spice
.include ../ip/sr_switch.spice
.include ../ip/ground_pair.spice
.include ../ip/cm_clamp.spice
.include ../ip/active_diode.spice
.include ../ip/esd.spice

.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/broadcoil_logic.vvp"] delay=0.1n
.model bc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.param t0=13u
.param vic=2.72
.param emf=0
.param dzs=68n

* ---- tank: EMF -- 3.14 ohm -- 10 uH -- LA ; LB -- 2.53 nF -- back to the EMF ----
* Vic holds C_R at vic through the operating point and steps to 0 at t0, a vC peak.
Bemf ep n3 V = {emf}*sin(2*pi*1e6*time)*(time > {t0})
Vic n2 n3 pwl(0 {vic} {t0} {vic} {t0+1n} 0)
Rser ep x1 3.14
Lr x1 xl 10u
Vil xl la 0
Cr lb n2 2.53n
Cst n3 0 1p

* ---- battery through 1 ohm; ammeters on the VBAT and VCTL pins ----
Vbat bat 0 {vdd}
Rbat bat vrail 1
Vibat vrail vbat 0
Victl vrail vctl 0

* ---- bias, clock, enable, strap ----
Iref 0 ibias 1u
Rref ibias 0 10meg
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_src en 1k
Vn1 n1 0 0
* vC-peak edges as zcd_s gives them: high while the current flows from LA to LB
Vzs zs_src 0 pulse(0 {vdd} {t0+dzs} 1n 1n 499n 1u)
Rzs zs_src zs 1k
Cwzs zs 0 5f

* ---- the receiver's blocks, wired as in the top ----
XCKI1 clk clk_b vctl 0 bc_inv
XCKI2 clk_b clk_i vctl 0 bc_inv wn=0.84 wp=1.68
alog_in [clk_i en zb za zs tf epg zs0 p8b tmo tend n1]
+ [d_clk d_en d_zb d_za d_zs d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1] bc_adc
alog [d_clk d_en d_zb d_za d_zs d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1]
+ [d_s4 d_s3 d_s2 d_s1 d_s0 d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd] logic_cosim
alog_out [d_s4 d_s3 d_s2 d_s1 d_s0 d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd]
+ [ts4 ts3 ts2 ts1 ts0 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 tw4 tw3 tw2 tw1 tw0
+  cal cal_done arml_a arml_b hd] bc_dac

xbias ibias en ib_s ib_a ib_b ib_w vctl 0 bias
* zcd_s's bias input: its diode pfet (L=4 W=2 units, as in zcd)
XLS ib_s ib_s vctl vctl sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xza la_s lb_s za en cal ta4 ta3 ta2 ta1 ta0 ib_a vctl 0 zcd
xzb lb_s la_s zb en cal tb4 tb3 tb2 tb1 tb0 ib_b vctl 0 zcd
xwin zs cal_done open cut arml_a arml_b arm_a arm_b epg zs0 p8b tmo tend za zb zca zcb
+ clk_i cal tw4 tw3 tw2 tw1 tw0 tf ib_w vctl 0 window tq_ns=163
xlat cut open en q vctl 0 sr_latch
xdrv q g_drv m pga pgb goff vctl 0 sr_driver
xsw la_p lb_p g m 0 sr_switch
xgp la_p lb_p 0 ground_pair
xcl la_p lb_p g 0 cm_clamp
xda la_p vbat arm_a zca goff cut pga vctl 0 active_diode
xdb lb_p vbat arm_b zcb goff cut pgb vctl 0 active_diode
xesa la_p vbat 0 esd
xesb lb_p vbat 0 esd
* the top's estimated wire loads
RwLA la la_p 0.02
RwLB lb lb_p 0.02
CwLA la_p 0 0.5p
CwLB lb_p 0 0.5p
RwSA la_p la_s 2
RwSB lb_p lb_s 2
CwSA la_s 0 20f
CwSB lb_s 0 20f
RwG g_drv g 1
CwG g 0 0.2p
Cwopen open 0 5f
Cwcut cut 0 5f
Cwq q 0 5f
Cwepg epg 0 5f
Cwzs0 zs0 0 5f
Cwp8b p8b 0 5f
Cwtmo tmo 0 5f
Cwtend tend 0 5f
Cwtf tf 0 5f
XCdec vctl 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=60

.save v(bat) v(la_p) v(lb_p) v(open) v(cut) v(za) v(zb) v(arm_a) v(arm_b) v(cal_done)
+ i(vil) i(vibat) i(victl)
* Gear, reltol 1e-3 and bypass, as the system bench.
.options method=gear reltol=1e-3 bypass=1
.control
set num_threads=1
tran 1n 21.5u 0 5n
write floor.raw
let vdd = v(bat)[0]
let half = vdd/2
* The first window: a run where none opens fails here.
meas tran topen1 when v(open)=$&half rise=1
let ia = abs(i(vil))
* Current into the chip's VBAT pin: positive is reverse charge.
let ipos = -i(vibat)*(i(vibat) lt 0)
let ineg = i(vibat)*(i(vibat) gt 0)
let tend_run = time[length(time)-1]
let rev_worst = 0
let nwin = 0
let nref = 0
let iopen_min = 1
let iopen_max = 0
let iref_max = 0
let k = 0
let tc = topen1
while tc + 0.75u < tend_run
  let ta = tc - 0.75u
  let tb = tc + 0.75u
  let tp1 = tc - 0.2u
  let tp2 = tc + 0.2u
  meas tran omax max v(open) from=$&ta to=$&tb
  meas tran ipk max ia from=$&tp1 to=$&tp2
  if omax > half
    meas tran tok when v(open)=$&half rise=1 td=$&ta
    meas tran iop find ia at=$&tok
    meas tran qin integ ipos from=$&ta to=$&tb
    meas tran qout integ ineg from=$&ta to=$&tb
    let rev = 1000
    if qin > 1e-15
      let rev = qout/qin*100
    end
    if rev > rev_worst
      let rev_worst = rev
    end
    if iop < iopen_min
      let iopen_min = iop
    end
    if iop > iopen_max
      let iopen_max = iop
    end
    let nwin = nwin + 1
    let iop_ma = iop*1e3
    let qin_pc = qin*1e12
    let qout_pc = qout*1e12
    echo cycle $&k : window i_open_ma = $&iop_ma q_in_pc = $&qin_pc q_out_pc = $&qout_pc reverse_pct = $&rev
  else
    let nref = nref + 1
    if ipk > iref_max
      let iref_max = ipk
    end
    let ipk_ma = ipk*1e3
    echo cycle $&k : refused i_peak_ma = $&ipk_ma
  end
  let k = k + 1
  let tc = tc + 1.5u
end
let iopen_min_ma = iopen_min*1e3
let iopen_max_ma = iopen_max*1e3
let iref_max_ma = iref_max*1e3
echo windows = $&nwin
echo windows_refused = $&nref
echo i_open_max_ma = $&iopen_max_ma
echo i_open_min_ma = $&iopen_min_ma
echo i_refused_max_ma = $&iref_max_ma
echo reverse_pct_worst = $&rev_worst
.endc
.end
