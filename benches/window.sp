Broadcoil window timer with its bias block: hold-off, divide by 3, T_q, tau, arming, blanking, period check
* ZS: 1 MHz square wave through a bench inverter; 5 ns glitches 216 ns after the edge at
* 8.3 us (inside the window) and 250 ns after the edge at 9.8 us (after the window, inside
* the 50 ns blanking) test the blanking; the period that starts at 12.3 us
* lasts 700 ns (high for 200 ns), later edges come 300 ns early. RUN rises at 1 us and
* falls at 20.216 us, inside a window. N1 = 1 is not run here: the logic in d_cosim
* cannot be taken back for a second tran in one deck; the logic bench runs it (window_ctl_tb).
.param vdd=1.8
.temp 27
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
+ 0n {vdd} 300n {vdd} 302n 0 800n 0 802n {vdd} 1300n {vdd}
+ 1302n 0 1800n 0 1802n {vdd} 2300n {vdd} 2302n 0 2800n 0
+ 2802n {vdd} 3300n {vdd} 3302n 0 3800n 0 3802n {vdd} 4300n {vdd}
+ 4302n 0 4800n 0 4802n {vdd} 5300n {vdd} 5302n 0 5800n 0
+ 5802n {vdd} 6300n {vdd} 6302n 0 6800n 0 6802n {vdd} 7300n {vdd}
+ 7302n 0 7800n 0 7802n {vdd} 8300n {vdd} 8302n 0 8516n 0
+ 8518n {vdd} 8521n {vdd} 8523n 0 8800n 0 8802n {vdd} 9300n {vdd}
+ 9302n 0 9800n 0 9802n {vdd} 10050n {vdd} 10052n 0 10055n 0
+ 10057n {vdd} 10300n {vdd} 10302n 0 10800n 0 10802n {vdd} 11300n {vdd}
+ 11302n 0 11800n 0 11802n {vdd} 12300n {vdd} 12302n 0 12500n 0
+ 12502n {vdd} 13000n {vdd} 13002n 0 13500n 0 13502n {vdd} 14000n {vdd}
+ 14002n 0 14500n 0 14502n {vdd} 15000n {vdd} 15002n 0 15500n 0
+ 15502n {vdd} 16000n {vdd} 16002n 0 16500n 0 16502n {vdd} 17000n {vdd}
+ 17002n 0 17500n 0 17502n {vdd} 18000n {vdd} 18002n 0 18500n 0
+ 18502n {vdd} 19000n {vdd} 19002n 0 19500n 0 19502n {vdd} 20000n {vdd}
+ 20002n 0 20500n 0 20502n {vdd}
+ )
XZ zs_in zs vdrv 0 bc_inv
* RUN rises at 1 us, falls at 20.216 us
VR run_in 0 PWL(0 {vdd} 1000n {vdd} 1002n 0 20216n 0 20218n {vdd})
XRUN run_in run vdrv 0 bc_inv
* N1 low (N = 3) in the first run
VN1 n1_in 0 {vdd}
XN1 n1_in n1 vdrv 0 bc_inv

XW zs run open cut arml_a arml_b arm_a arm_b epg zs0 p8b tmo tend ib_wx vctlw 0 window

* The window's state logic, rtl/window_ctl.sv, through d_cosim (Icarus; `make rtl` builds it),
* with the receiver's bridges: inputs read at VCTL/2, outputs 0 / VCTL with 200 ps edges.
.model win_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/window_ctl.vvp"] delay=0.1n
.model bc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
awin_in [epg zs0 p8b tmo tend run n1] [d_epg d_zs0 d_p8b d_tmo d_tend d_run d_n1] bc_adc
awin [d_epg d_zs0 d_p8b d_tmo d_tend d_run d_n1] [d_arma d_armb d_hd] win_cosim
awin_out [d_arma d_armb d_hd] [arml_a arml_b hd] bc_dac
* the logic's inputs: a standard cell's input and a short wire each
CLepg epg 0 5f
CLzs0 zs0 0 5f
CLp8b p8b 0 5f
CLtmo tmo 0 5f
CLtend tend 0 5f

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
save v(zs) v(run) v(open) v(cut) v(arm_a) v(arm_b) v(hd) v(vdrv) i(VW) i(VB) i(VAS) i(VAA) i(VAB) i(VAW)
tran 1n 20.6u 0 5n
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
while k <= 12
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
  if tor < 12.3u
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
  if tze > 13.1u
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
let n_windows_1_to_12p3us = nbefore
let arm_alternation_errors = alt_err
let arm_unsteady_in_open = steady_err
print tq_ns tau_ns tq_ns_min tq_ns_max tau_ns_min tau_ns_max
print n_windows_1_to_12p3us arm_alternation_errors arm_unsteady_in_open

* ---- edges before the first window (hold-off), and from the short period to the next window ----
meas tran trun when v(run)=$&vh rise=1
meas tran tbad when v(zs)=$&vh rise=1 from=12.8u
let j = 1
let holdoff_edges = 0
let edges_to_window_after_bad = 0
while j <= 60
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

* ---- supply current over two whole 3-edge patterns from the first window ----
let tfrom = tze1
let tto = tze1 + 3u
meas tran ivw avg i(VW) from=$&tfrom to=$&tto
let i_vctl_ua = -ivw*1e6
print i_vctl_ua

* ---- RUN falls inside a window ----
meas tran trf when v(run)=$&vh fall=1
let tpre = trf - 1n
meas tran open_at_run_fall find v(open) at=$&tpre
let tlo = trf - 20n
meas tran tofr when v(open)=$&vh fall=1 from=$&tlo
let run_fall_to_open_low_ns = (tofr - trf)*1e9
meas tran cut_after_run_fall find v(cut) at=20.5u
meas tran arm_a_after_run_fall find v(arm_a) at=20.5u
meas tran arm_b_after_run_fall find v(arm_b) at=20.5u
meas tran hd_after_run_fall find v(hd) at=20.5u
print open_at_run_fall run_fall_to_open_low_ns cut_after_run_fall arm_a_after_run_fall arm_b_after_run_fall hd_after_run_fall

.endc
.end
