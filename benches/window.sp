Broadcoil window timer with its bias block: timer trim against CLK, hold-off, divide by 3, T_q, tau, arming, blanking, period check
* The logic top (rtl/broadcoil_logic.sv: cal_sar and the window's state logic) runs through
* one d_cosim instance. CLK: 1 MHz through 50 ohm, 2 ns edges, rising at every whole us, high
* for clk_duty of its period (`make review-window-duty`: 30 and 70 %). The logic's EN rises at
* 1.5 us; the search (three comparator codes on tied inputs, and the window's timer trim on its
* calibration ramp) raises DONE on the 12th rising CLK edge, at 13 us, and DONE is the window's
* RUN.
* ZS: 1 MHz square wave through a bench inverter; 5 ns glitches 216 ns after the edge at
* 20.3 us (inside the window) and 250 ns after the edge at 21.8 us (after the window, inside
* the 50 ns blanking) test the blanking; the period that starts at 24.3 us lasts 700 ns (high
* for 200 ns), later edges come 300 ns early. After the rising edge at 32.0 us no edge comes
* for 2 us (P8B and TMO trip, printed from that edge; TMO restarts the hold-off); from 34.0 us
* edges every 500 ns again, and the logic's EN falls at 38.718 us, 216 ns after the edge that
* gets the first window after the new hold-off (inside it). N1 = 1 is not run here: the logic
* in d_cosim cannot be taken back for a second tran in one deck; the logic bench runs it
* (window_ctl_tb).
.param vdd=1.8
.temp 27
* CLK's high time as a share of its period
.param clk_duty=0.5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gates.spice
.include ../ip/bias.spice
.include ../ip/window.spice

* supplies: one source a block so that each block's current is seen alone
VW vctlw 0 {vdd}
VB vctlb 0 {vdd}
VD vdrv 0 {vdd}

* reference current: 1 uA with 10 Mohm in parallel (stand-in for the external reference)
IREF 0 ibias 1u
RREF ibias 0 10Meg
* bias EN rises at 0.2 us
VEN en_in 0 PWL(0 {vdd} 200n {vdd} 202n 0)
XEN en_in en vdrv 0 bc_inv
XBIAS ibias en ib_s ib_a ib_b ib_w vctlb 0 bias
* stand-ins for the three zcd bias inputs: diode pfets to VCTL as in the zcd, current sensed
VAS ib_s ib_sx 0
VAA ib_a ib_ax 0
VAB ib_b ib_bx 0
XLS ib_sx ib_sx vdrv vdrv sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLA ib_ax ib_ax vdrv vdrv sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB ib_bx ib_bx vdrv vdrv sky130_fd_pr__pfet_01v8 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VAW ib_w ib_wx 0

* ZS through a bench inverter (real edges)
VZ zs_in 0 PWL(
+ 0n {vdd} 12300n {vdd} 12302n 0 12800n 0 12802n {vdd} 13300n {vdd}
+ 13302n 0 13800n 0 13802n {vdd} 14300n {vdd} 14302n 0 14800n 0
+ 14802n {vdd} 15300n {vdd} 15302n 0 15800n 0 15802n {vdd} 16300n {vdd}
+ 16302n 0 16800n 0 16802n {vdd} 17300n {vdd} 17302n 0 17800n 0
+ 17802n {vdd} 18300n {vdd} 18302n 0 18800n 0 18802n {vdd} 19300n {vdd}
+ 19302n 0 19800n 0 19802n {vdd} 20300n {vdd} 20302n 0 20516n 0
+ 20518n {vdd} 20521n {vdd} 20523n 0 20800n 0 20802n {vdd} 21300n {vdd}
+ 21302n 0 21800n 0 21802n {vdd} 22050n {vdd} 22052n 0 22055n 0
+ 22057n {vdd} 22300n {vdd} 22302n 0 22800n 0 22802n {vdd} 23300n {vdd}
+ 23302n 0 23800n 0 23802n {vdd} 24300n {vdd} 24302n 0 24500n 0
+ 24502n {vdd} 25000n {vdd} 25002n 0 25500n 0 25502n {vdd} 26000n {vdd}
+ 26002n 0 26500n 0 26502n {vdd} 27000n {vdd} 27002n 0 27500n 0
+ 27502n {vdd} 28000n {vdd} 28002n 0 28500n 0 28502n {vdd} 29000n {vdd}
+ 29002n 0 29500n 0 29502n {vdd} 30000n {vdd} 30002n 0 30500n 0
+ 30502n {vdd} 31000n {vdd} 31002n 0 31500n 0 31502n {vdd} 32000n {vdd}
+ 32002n 0 32500n 0 32502n {vdd} 34000n {vdd} 34002n 0 34500n 0
+ 34502n {vdd} 35000n {vdd} 35002n 0 35500n 0 35502n {vdd} 36000n {vdd}
+ 36002n 0 36500n 0 36502n {vdd} 37000n {vdd} 37002n 0 37500n 0
+ 37502n {vdd} 38000n {vdd} 38002n 0 38500n 0 38502n {vdd} 39000n {vdd}
+ 39002n 0 39500n 0 39502n {vdd}
+ )
XZ zs_in zs vdrv 0 bc_inv
* the logic's EN rises at 1.5 us (after a CLK edge with EN low, which takes the logic out of its
* unknown power-up state), falls at 38.718 us
VL enl_in 0 PWL(0 {vdd} 1500n {vdd} 1502n 0 38718n 0 38720n {vdd})
XENL enl_in enl vdrv 0 bc_inv
* CLK: 1 MHz, 50 ohm, 2 ns edges, crossing mid-rail rising at 1, 2, 3 ... us, high for clk_duty
VCK clk_s 0 PULSE(0 {vdd} 999n 2n 2n {clk_duty*1u-2n} 1u)
RCK clk_s clk 50
* the comparator inputs of the search, tied: zcd_s reads 1 (code 31), zcd_a and zcd_b 0 (0)
VCH cmph 0 {vdd}
* N1 low (N = 3) in the first run
VN1 n1_in 0 {vdd}
XN1 n1_in n1 vdrv 0 bc_inv

* ZA, ZB at VCTL: the current floor always passes here
XW zs run open cut arml_a arml_b arm_a arm_b epg zs0 p8b tmo tend vctlw vctlw zca zcb
+ clk cal tw4 tw3 tw2 tw1 tw0 tf ib_wx vctlw 0 window

* The logic top, rtl/broadcoil_logic.sv, through one d_cosim instance (Icarus; `make rtl`
* builds it), with the receiver's bridges: inputs read at VCTL/2, outputs 0 / VCTL with
* 200 ps edges. Vectors follow the top's ports, MSB first; the comparators' codes T_S, T_A,
* T_B are left as digital nodes (no load).
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/broadcoil_logic.vvp"] delay=0.1n
.model bc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
alog_in [clk enl 0 0 cmph tf epg zs0 p8b tmo tend n1]
+ [d_clk d_en d_c2 d_c1 d_c0 d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1] bc_adc
alog [d_clk d_en d_c2 d_c1 d_c0 d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1]
+ [d_s4 d_s3 d_s2 d_s1 d_s0 d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd] logic_cosim
alog_out [d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd]
+ [tw4 tw3 tw2 tw1 tw0 cal run arml_a arml_b hd] bc_dac
* the logic's inputs: a standard cell's input and a short wire each
CLclk clk 0 5f
CLepg epg 0 5f
CLzs0 zs0 0 5f
CLp8b p8b 0 5f
CLtmo tmo 0 5f
CLtend tend 0 5f
CLtf tf 0 5f

* loads as the next stages have: latch RST on OPEN; latch SET and two diode drivers on
* CUT; one diode driver on each ARM
XLO open lo1 vdrv 0 bc_inv
XLC1 cut lc1 vdrv 0 bc_inv
XLC2 cut lc2 vdrv 0 bc_inv
XLC3 cut lc3 vdrv 0 bc_inv
XLAA arm_a la1 vdrv 0 bc_inv
XLAB arm_b lb1 vdrv 0 bc_inv

* gear integration and reltol=1e-4: with the trapezoidal rule, and with gear at the default
* reltol, the flip-flops of the first cut (transistors then) were seen to flip on large steps;
* trtol=1 keeps the step short at every logic edge
.option method=gear trtol=1 reltol=1e-4

.control
set num_threads=1
save v(zs) v(enl) v(run) v(open) v(cut) v(arm_a) v(arm_b) v(hd) v(vdrv) v(clk) v(cal) v(tf) v(p8b) v(tmo) v(zs0) v(epg)
+ v(tw4) v(tw3) v(tw2) v(tw1) v(tw0) i(VW) i(VB) i(VAS) i(VAA) i(VAB) i(VAW)
tran 1n 39.1u 0 5n
meas tran vsup avg v(vdrv) from=0.5u to=0.9u
let vh = 0.5*vsup

* ---- bias block: output currents and its own supply current, settled (3 to 5 us) ----
meas tran ias avg i(VAS) from=3u to=5u
meas tran iaa avg i(VAA) from=3u to=5u
meas tran iab avg i(VAB) from=3u to=5u
meas tran iaw avg i(VAW) from=3u to=5u
meas tran ivb avg i(VB) from=3u to=5u
let ib_s_ua = -ias*1e6
let ib_a_ua = -iaa*1e6
let ib_b_ua = -iab*1e6
let ib_w_ua = -iaw*1e6
let i_bias_own_ua = -ivb*1e6
print ib_s_ua ib_a_ua ib_b_ua ib_w_ua i_bias_own_ua
* bias EN low (0.05 to 0.19 us): outputs off
meas tran ias0 avg i(VAS) from=0.05u to=0.19u
let ib_s_off_na = -ias0*1e9
print ib_s_off_na
* window block with RUN low (bias on since 0.2 us, its lines still settling)
meas tran ivw0 avg i(VW) from=0.7u to=0.95u
let i_vctl_idle_ua = -ivw0*1e6
print i_vctl_idle_ua

* ---- the trim search: DONE (RUN) at the 12th rising CLK edge after EN, the code, and the
* calibration ramp's crossing in each CLK period before a decision (1000 ns: on time) ----
meas tran tenr when v(enl)=$&vh rise=1
meas tran tdone when v(run)=$&vh rise=1
let t_done_after_en_us = (tdone - tenr)*1e6
meas tran w4 find v(tw4) at=14u
meas tran w3 find v(tw3) at=14u
meas tran w2 find v(tw2) at=14u
meas tran w1 find v(tw1) at=14u
meas tran w0 find v(tw0) at=14u
let t_w_code = 16*(w4 gt vh) + 8*(w3 gt vh) + 4*(w2 gt vh) + 2*(w1 gt vh) + (w0 gt vh)
print t_done_after_en_us t_w_code
* the ramp's crossing after the rising CLK edge that starts the period before each of the five
* decisions (MSB first; -1: no crossing, the trial code was slow)
let kd = 4
while kd >= 0
  let tcl = tdone - kd*1u - 1.1u
  let tch = tdone - kd*1u
  meas tran tckr when v(clk)=$&vh rise=1 from=$&tcl
  let tcx = -1
  meas tran tcx when v(tf)=$&vh rise=1 from=$&tckr to=$&tch
  let cal_ramp_ns = -1
  if tcx > 0
    let cal_ramp_ns = (tcx - tckr)*1e9
  end
  let bit = kd
  echo cal ramp before decision of bit $&bit: cal_ramp_ns = $&cal_ramp_ns
  let kd = kd - 1
end
* code held in service (read again before EN falls)
meas tran w4e find v(tw4) at=38u
meas tran w3e find v(tw3) at=38u
meas tran w2e find v(tw2) at=38u
meas tran w1e find v(tw1) at=38u
meas tran w0e find v(tw0) at=38u
let t_w_code_at_38us = 16*(w4e gt vh) + 8*(w3e gt vh) + 4*(w2e gt vh) + 2*(w1e gt vh) + (w0e gt vh)
print t_w_code_at_38us

* ---- every window: start edge, T_q, tau, armed side ----
let k = 1
let nwin = 0
let nbefore = 0
let alt_err = 0
let steady_err = 0
let prevside = 0
let tze1 = -1
let tq1 = -1
let tau1 = -1
let tqmin = 1
let tqmax = 0
let taumin = 1
let taumax = 0
let tnext = -1
while k <= 14
  let tor = -1
  meas tran tor when v(open)=$&vh rise=$&k
  if tor < 0
    break
  end
  let tof = -1
  meas tran tof when v(open)=$&vh fall=$&k
  let tze = -1
  meas tran tze when v(zs)=$&vh cross=LAST from=0 to=$&tor
  let tmid = 0.5*(tor+tof)
  meas tran aa find v(arm_a) at=$&tmid
  meas tran ab find v(arm_b) at=$&tmid
  let tofm = tof - 0.5n
  meas tran aamin min v(arm_a) from=$&tor to=$&tofm
  meas tran aamax max v(arm_a) from=$&tor to=$&tofm
  meas tran abmin min v(arm_b) from=$&tor to=$&tofm
  meas tran abmax max v(arm_b) from=$&tor to=$&tofm
  let side = 0
  if aa > vh
    let side = 1
  end
  if ab > vh
    let side = side + 2
  end
  if (aamax - aamin) > 0.1*vsup
    let steady_err = steady_err + 1
  end
  if (abmax - abmin) > 0.1*vsup
    let steady_err = steady_err + 1
  end
  let tq = (tor - tze)*1e9
  let tau = (tof - tor)*1e9
  let t_us = tor*1e6
  echo window $&k: t_open_us = $&t_us tq_ns = $&tq tau_ns = $&tau arm = $&side (1 = A, 2 = B)
  let nwin = nwin + 1
  if tor < 24.3u
    let nbefore = nbefore + 1
    if side = prevside
      let alt_err = alt_err + 1
    end
    if side = 3
      let alt_err = alt_err + 1
    end
    if side = 0
      let alt_err = alt_err + 1
    end
    let prevside = side
    if tq < tqmin*1e3
      let tqmin = tq/1e3
    end
    if tq > tqmax*1e3
      let tqmax = tq/1e3
    end
    if tau < taumin*1e3
      let taumin = tau/1e3
    end
    if tau > taumax*1e3
      let taumax = tau/1e3
    end
  end
  if k = 1
    let tze1 = tze
    let tq1 = tq
    let tau1 = tau
    let tlo1 = tor + 5n
    meas tran tcr1 when v(cut)=$&vh rise=1 from=$&tlo1
    meas tran taf1 when v(arm_a)=$&vh fall=1 from=$&tlo1
    let arm_fall_after_cut_rise_ns = (taf1 - tcr1)*1e9
    print arm_fall_after_cut_rise_ns
  end
  if tze > 25.1u
    if tnext < 0
      let tnext = tze
    end
  end
  let k = k + 1
end
let tq_ns = tq1
let tau_ns = tau1
let tq_ns_min = tqmin*1e3
let tq_ns_max = tqmax*1e3
let tau_ns_min = taumin*1e3
let tau_ns_max = taumax*1e3
let n_windows_13_to_24p3us = nbefore
let arm_alternation_errors = alt_err
let arm_unsteady_in_open = steady_err
print tq_ns tau_ns tq_ns_min tq_ns_max tau_ns_min tau_ns_max
* tau's law, N vEMF / (8 vBAT f) at N = 3, 150 mV, 1 MHz, vBAT = VCTL here; errors in %
let tau_law_ns = 3*0.15/(8*vsup*1e6)*1e9
let tq_err_pct_min = (tq_ns_min/200 - 1)*100
let tq_err_pct_max = (tq_ns_max/200 - 1)*100
let tau_err_pct_min = (tau_ns_min/tau_law_ns - 1)*100
let tau_err_pct_max = (tau_ns_max/tau_law_ns - 1)*100
print tau_law_ns tq_err_pct_min tq_err_pct_max tau_err_pct_min tau_err_pct_max
print n_windows_13_to_24p3us arm_alternation_errors arm_unsteady_in_open

* ---- edges before the first window (hold-off), and from the short period to the next window ----
meas tran trun when v(run)=$&vh rise=1
meas tran tbad when v(zs)=$&vh rise=1 from=24.8u
let j = 1
let holdoff_edges = 0
let edges_to_window_after_bad = 0
while j <= 80
  let tz = -1
  meas tran tz when v(zs)=$&vh cross=$&j
  if tz < 0
    break
  end
  if tz > trun
    if tz < (tze1 - 1n)
      let holdoff_edges = holdoff_edges + 1
    end
  end
  if tz > (tbad + 1n)
    if tz < (tnext - 1n)
      let edges_to_window_after_bad = edges_to_window_after_bad + 1
    end
  end
  let j = j + 1
end
let t_bad_period_end_us = tbad*1e6
let t_first_window_after_bad_us = tnext*1e6
print holdoff_edges t_bad_period_end_us t_first_window_after_bad_us edges_to_window_after_bad

* ---- period ramps: P8B falls (800 ns passed) and TMO rises (1200 ns passed) after the rising
* edge at 32.0 us, the last before a 2 us gap; both must trip well inside the 1000 ns period ----
meas tran tzlast when v(zs)=$&vh rise=1 from=31.9u
let tp8 = -1
let ttmo = -1
meas tran tp8 when v(p8b)=$&vh fall=1 from=$&tzlast to=33.9u
meas tran ttmo when v(tmo)=$&vh rise=1 from=$&tzlast to=33.9u
let p8b_trip_ns = (tp8 - tzlast)*1e9
let tmo_trip_ns = (ttmo - tzlast)*1e9
print p8b_trip_ns tmo_trip_ns

* ---- the logic's inputs against EPG (the flow's constraints): ZS0 settles before EPG rises,
* at a rising (30.0 us) and a falling (30.5 us) ZS edge; P8B rises after the EPG of the rising
* edge at 30.0 us (ramps reset, 800 ns passed before it); TMO falls after the EPG of the rising
* edge at 34.0 us (1200 ns passed before it) ----
meas tran tzr when v(zs0)=$&vh rise=1 from=29.9u
meas tran ter when v(epg)=$&vh rise=1 from=29.9u
meas tran tzf when v(zs0)=$&vh fall=1 from=30.4u
meas tran tef when v(epg)=$&vh rise=1 from=30.4u
meas tran tp8r when v(p8b)=$&vh rise=1 from=29.9u
meas tran tet when v(epg)=$&vh rise=1 from=33.9u
meas tran ttmf when v(tmo)=$&vh fall=1 from=33.9u
let zs0_setup_rise_ns = (ter - tzr)*1e9
let zs0_setup_fall_ns = (tef - tzf)*1e9
let p8b_rise_after_epg_ns = (tp8r - ter)*1e9
let tmo_fall_after_epg_ns = (ttmf - tet)*1e9
print zs0_setup_rise_ns zs0_setup_fall_ns p8b_rise_after_epg_ns tmo_fall_after_epg_ns

* ---- supply current over two whole 3-edge patterns from the first window ----
let tfrom = tze1
let tto = tze1 + 3u
meas tran ivw avg i(VW) from=$&tfrom to=$&tto
let i_vctl_ua = -ivw*1e6
print i_vctl_ua

* ---- RUN (DONE) falls inside a window, with the logic's EN ----
meas tran trf when v(run)=$&vh fall=1
let tpre = trf - 1n
meas tran open_at_run_fall find v(open) at=$&tpre
let tlo = trf - 20n
meas tran tofr when v(open)=$&vh fall=1 from=$&tlo
let run_fall_to_open_low_ns = (tofr - trf)*1e9
meas tran cut_after_run_fall find v(cut) at=39.0u
meas tran arm_a_after_run_fall find v(arm_a) at=39.0u
meas tran arm_b_after_run_fall find v(arm_b) at=39.0u
meas tran hd_after_run_fall find v(hd) at=39.0u
print open_at_run_fall run_fall_to_open_low_ns cut_after_run_fall arm_a_after_run_fall arm_b_after_run_fall hd_after_run_fall

.endc
.end
