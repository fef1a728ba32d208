Bridge power path with a real coil: S_R, its driver, ground pair, clamp and two active diodes
* Corner: change the three lines below (tt 1.8 V 27 C; ss 1.62 V -20/85 C; ff 1.98 V 85 C).
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../ip/gates.spice
.include ../ip/sr_switch.spice
.include ../ip/sr_driver.spice
.include ../ip/ground_pair.spice
.include ../ip/cm_clamp.spice
.include ../ip/active_diode.spice

* Window timing (the window block's role): every third half cycle (1.5 us) a window of
* tau = N vEMF / (8 vBAT f) with N = 3 (31 ns at 1.8 V, 35 ns at 1.62 V, 28 ns at 1.98 V)
* centred on the current peak; the first peak is at 250 ns (side A), the next windowed one
* at 1.75 us (side B), and so on.
.param tau={3*0.15/(8*vdd*1e6)}
.param tc0=250n
.param tpat=3u

* Tank: EMF 150 mV, 1 MHz -- 3.14 ohm -- 10 uH -- LA ; LB -- 2.53 nF -- back to the EMF.
* Vic holds the capacitor at -1.51 V (LB side) through the operating point and steps to 0
* in 1 ns: the tank starts at a vC peak with 24 mA to come, in phase with the EMF.
Vemf ep n3 sin(0 0.15 1meg)
Vic n2 n3 pwl(0 1.51 1n 0)
Rser ep x1 3.14
Lr x1 xl 10u
Vil xl la 0
Cr lb n2 2.53n

* vBAT through 1 ohm; VCTL from the same voltage, its own source so its draw is measured,
* with 100 pF of decoupling at the pin.
Vbat vb0 0 {vdd}
Rbat vb0 vbat 1
Vctl vc0 0 {vdd}
Rctl vc0 vctl 1
Cctl vctl 0 100p

* The blocks. Vsr measures the current of S_R.
Vsr la la_sr 0
XSW la_sr lb g m 0 sr_switch
XDRV in g m pga pgb goff vctl 0 sr_driver
XGP la lb 0 ground_pair
XCL la lb g 0 cm_clamp
XDA la vbat arm_a zc_a goff cut pga vctl 0 active_diode
XDB lb vbat arm_b zc_b goff cut pgb vctl 0 active_diode

* Control: pulse sources (1 ns edges) through 1 kohm into small inverters.
* OPEN (50 % to 50 %: tau); IN = CUT = not OPEN.
Vopen sop 0 pulse(0 {vdd} {tc0-tau/2-0.5n} 1n 1n {tau-1n} 1.5u)
Ropen sop sop_r 1k
Xin sop_r in vctl 0 bc_inv
Xcut sop_r cut vctl 0 bc_inv wn=0.84 wp=1.68
* ARM of the rising side from 200 ns before the window centre to 100 ns after; ZC = ARM.
Varma sarma 0 pulse({vdd} 0 {tc0-200n} 1n 1n 300n {tpat})
Rarma sarma sarma_r 1k
Xarma sarma_r arm_a vctl 0 bc_inv
Xzca sarma_r zc_a vctl 0 bc_inv
Varmb sarmb 0 pulse({vdd} 0 {tc0+tpat/2-200n} 1n 1n 300n {tpat})
Rarmb sarmb sarmb_r 1k
Xarmb sarmb_r arm_b vctl 0 bc_inv
Xzcb sarmb_r zc_b vctl 0 bc_inv

* Junction current of each main pfet's drain into its nwell (R6: in silicon, a forward
* drain junction injects into the substrate), as the device model reports it.
.save v(la) v(lb) v(g) v(m) v(vbat) v(vctl) v(xda.pg) v(xdb.pg) v(goff) v(pga) v(pgb)
.save i(vbat) i(vctl) i(vil) i(vsr)
.save @m.xda.xmp.msky130_fd_pr__pfet_01v8[ibd] @m.xdb.xmp.msky130_fd_pr__pfet_01v8[ibd]
* Gear integration: the trapezoidal rule rings from step to step after each pin edge (about
* 4 ns period, +-0.2 mA in VBAT, +-6 mA in S_R, while the coil current is smooth), and the
* rectified charge of that ringing read as 10 % reverse charge at ff_hot.
.options method=gear
* Run length: 36 us; figures over the last four whole 3 us patterns (24 us to 36 us).
.tran 20p 36u 0 2n

.control
set num_threads=1
run
let vdd = v(vctl)[0]
let t1 = 24u
let t2 = 36u
* Net power: into the vBAT source, less all that the VCTL source gives, over P_O (896 uW).
meas tran ibat avg i(vbat) from=$&t1 to=$&t2
meas tran ictl avg i(vctl) from=$&t1 to=$&t2
let eff = (vdd*ibat + vdd*ictl)/896u*100
let ictl_ua = -ictl*1e6
let pbat_uw = vdd*ibat*1e6
echo eff_pct = $&eff
echo pbat_uw = $&pbat_uw
echo i_vctl_ua = $&ictl_ua
* Tank current peak and pin extremes over the same patterns.
meas tran ilmax max i(vil) from=$&t1 to=$&t2
meas tran ilmin min i(vil) from=$&t1 to=$&t2
let ipk = 0.5*(ilmax - ilmin)*1e3
echo i_pk_ma = $&ipk
meas tran la_min min v(la) from=$&t1 to=$&t2
meas tran la_max max v(la) from=$&t1 to=$&t2
meas tran lb_min min v(lb) from=$&t1 to=$&t2
meas tran lb_max max v(lb) from=$&t1 to=$&t2
let pmin = la_min
if lb_min < la_min
  let pmin = lb_min
end
let pmax = la_max
if lb_max > la_max
  let pmax = lb_max
end
echo pin_min_v = $&pmin
echo pin_max_v = $&pmax
* Time per window that a pin spends above vBAT + 0.3 V (allowed: 1 ns at a window start)
* and below -0.2 V.
let vhi = v(vbat) + 0.3
let pinhi = (v(la) gt vhi) + (v(lb) gt vhi)
let pinlo = (v(la) lt -0.2) + (v(lb) lt -0.2)
meas tran t_pinhi integ pinhi from=$&t1 to=$&t2
meas tran t_pinlo integ pinlo from=$&t1 to=$&t2
let nwin = (t2 - t1)/1.5u
let tpinhi_ns = t_pinhi/nwin*1e9
let tpinlo_ns = t_pinlo/nwin*1e9
echo t_pin_above_vbat_0v3_ns_per_window = $&tpinhi_ns
echo t_pin_below_m0v2_ns_per_window = $&tpinlo_ns
* On-resistance of S_R at a current peak half a period after a window (S_R closed).
let tpk = t1 + 250n + 0.5u
meas tran vab find v(la) at=$&tpk
meas tran vba find v(lb) at=$&tpk
meas tran isr_pk find i(vsr) at=$&tpk
let ron = (vab - vba)/isr_pk
echo ron_sr_ohm = $&ron
* Conduction states: S_R while G > 0.35 V; a pfet while its source-gate voltage > 0.45 V.
let vsga = v(vbat) - v(xda.pg)
let vsgb = v(vbat) - v(xdb.pg)
let both = (v(g) gt 0.35)*((vsga gt 0.45) + (vsgb gt 0.45))
meas tran t_both integ both from=$&t1 to=$&t2
let tboth_ps = t_both/nwin*1e12
echo t_both_ps_per_window = $&tboth_ps
* Largest terminal voltages of the main devices over the same patterns:
* S_R halves (drains LA, LB; gate G; source M), pfets (drain pin, gate PG, source VBAT),
* ground nfets (drain one pin, gate the other, source VSS; so their largest V_GS is their largest V_DS).
let sr_vds = abs(v(la) - v(m)) * (abs(v(la) - v(m)) gt abs(v(lb) - v(m))) + abs(v(lb) - v(m)) * (abs(v(la) - v(m)) le abs(v(lb) - v(m)))
let sr_vgs = abs(v(g) - v(m))
let sr_vgd = abs(v(g) - v(la)) * (abs(v(g) - v(la)) gt abs(v(g) - v(lb))) + abs(v(g) - v(lb)) * (abs(v(g) - v(la)) le abs(v(g) - v(lb)))
let pa_vds = abs(v(la) - v(vbat))
let pb_vds = abs(v(lb) - v(vbat))
let pf_vds = pa_vds * (pa_vds gt pb_vds) + pb_vds * (pa_vds le pb_vds)
let pa_vgs = abs(v(xda.pg) - v(vbat))
let pb_vgs = abs(v(xdb.pg) - v(vbat))
let pf_vgs = pa_vgs * (pa_vgs gt pb_vgs) + pb_vgs * (pa_vgs le pb_vgs)
let pa_vgd = abs(v(xda.pg) - v(la))
let pb_vgd = abs(v(xdb.pg) - v(lb))
let pf_vgd = pa_vgd * (pa_vgd gt pb_vgd) + pb_vgd * (pa_vgd le pb_vgd)
let gp_vds = abs(v(la)) * (abs(v(la)) gt abs(v(lb))) + abs(v(lb)) * (abs(v(la)) le abs(v(lb)))
let gp_vgd = abs(v(la) - v(lb))
meas tran sr_vds_max max sr_vds from=$&t1 to=$&t2
meas tran sr_vgs_max max sr_vgs from=$&t1 to=$&t2
meas tran sr_vgd_max max sr_vgd from=$&t1 to=$&t2
meas tran pf_vds_max max pf_vds from=$&t1 to=$&t2
meas tran pf_vgs_max max pf_vgs from=$&t1 to=$&t2
meas tran pf_vgd_max max pf_vgd from=$&t1 to=$&t2
meas tran gp_vds_max max gp_vds from=$&t1 to=$&t2
meas tran gp_vgd_max max gp_vgd from=$&t1 to=$&t2
echo sr_vds_max_v = $&sr_vds_max
echo sr_vgs_max_v = $&sr_vgs_max
echo sr_vgd_max_v = $&sr_vgd_max
echo pfet_vds_max_v = $&pf_vds_max
echo pfet_vgs_max_v = $&pf_vgs_max
echo pfet_vgd_max_v = $&pf_vgd_max
echo gpair_vds_max_v = $&gp_vds_max
echo gpair_vgs_max_v = $&gp_vds_max
echo gpair_vgd_max_v = $&gp_vgd_max
* Common mode of the pins while S_R is closed: from 200 ns after the centre of a window to 200 ns before
* the next (the vC peaks at +250, +750 and +1250 ns lie inside).
let vcm = 0.5*(v(la) + v(lb))
* Forward drain-to-nwell junction current of both main pfets.
let ijf = @m.xda.xmp.msky130_fd_pr__pfet_01v8[ibd]*(@m.xda.xmp.msky130_fd_pr__pfet_01v8[ibd] gt 0) + @m.xdb.xmp.msky130_fd_pr__pfet_01v8[ibd]*(@m.xdb.xmp.msky130_fd_pr__pfet_01v8[ibd] gt 0)
* Reverse charge: out of the vBAT source over into it, per 1.5 us switching cycle.
let ipos = i(vbat)*(i(vbat) gt 0)
let ineg = -i(vbat)*(i(vbat) lt 0)
let rev_worst = 0
let dto_min = 1
let dto_max = -1
let dtc_min = 1
let dtc_max = -1
let isr2_worst = 0
let thi_start_worst = 0
let thi_end_worst = 0
let qj_worst = 0
let cm_worst = 0
let nfound = 0
let k = 0
while k < nwin
  let tc = t1 + 250n + k*1.5u
  let ta = tc - 0.75u
  let tb = tc + 0.75u
  meas tran qin integ ipos from=$&ta to=$&tb
  meas tran qout integ ineg from=$&ta to=$&tb
  let rev = qout/qin*100
  if rev > rev_worst
    let rev_worst = rev
  end
  * Pin above vBAT + 0.3 V in the first and the second half of the window (to 20 ns after).
  let tws = tc - 30n
  let twe = tc + 30n
  meas tran thi_s integ pinhi from=$&tws to=$&tc
  meas tran thi_e integ pinhi from=$&tc to=$&twe
  if thi_s > thi_start_worst
    let thi_start_worst = thi_s
  end
  if thi_e > thi_end_worst
    let thi_end_worst = thi_e
  end
  * Drain-to-nwell junction charge of this cycle.
  meas tran qj integ ijf from=$&ta to=$&tb
  if qj > qj_worst
    let qj_worst = qj
  end
  * Common mode while S_R is closed.
  let tcm1 = tc + 200n
  let tcm2 = tc + 1.3u
  if tcm2 < t2
    meas tran cm_hi max vcm from=$&tcm1 to=$&tcm2
    meas tran cm_lo min vcm from=$&tcm1 to=$&tcm2
    if abs(cm_hi) > cm_worst
      let cm_worst = abs(cm_hi)
    end
    if abs(cm_lo) > cm_worst
      let cm_worst = abs(cm_lo)
    end
  end
  * Gate timing of this window: S_R off, pfet on, pfet off, S_R on. Each time is reset first,
  * so a measure that finds no event leaves a value that fails the checks below.
  let tg_off = 0
  let tg_on = 0
  let tp_on = 0
  let tp_off = 0
  let tw = tc - 40n
  meas tran tg_off when v(g)=0.35 fall=1 td=$&tw
  meas tran tg_on when v(g)=0.35 rise=1 td=$&tc
  let tsr2 = tg_off + 2n
  meas tran isr2 find i(vsr) at=$&tsr2
  if k % 2 eq 0
    meas tran tp_on when vsga=0.45 rise=1 td=$&tw
    meas tran tp_off when vsga=0.45 fall=1 td=$&tc
  else
    meas tran tp_on when vsgb=0.45 rise=1 td=$&tw
    meas tran tp_off when vsgb=0.45 fall=1 td=$&tc
  end
  if tg_off > tw
    if tp_on > tg_off
      if tp_off > tp_on
        if tg_on > tp_off
          let nfound = nfound + 1
        end
      end
    end
  end
  let dt_open = (tp_on - tg_off)*1e9
  let dt_close = (tg_on - tp_off)*1e9
  let isr2_ma = isr2*1e3
  let qin_pc = qin*1e12
  let qj_pc = qj*1e12
  let thi_s_ns = thi_s*1e9
  let thi_e_ns = thi_e*1e9
  echo window $&k : dead_open_ns = $&dt_open dead_close_ns = $&dt_close i_sr_2ns_ma = $&isr2_ma q_in_pc = $&qin_pc reverse_pct = $&rev qj_pc = $&qj_pc t_hi_start_ns = $&thi_s_ns t_hi_end_ns = $&thi_e_ns
  if dt_open < dto_min
    let dto_min = dt_open
  end
  if dt_open > dto_max
    let dto_max = dt_open
  end
  if dt_close < dtc_min
    let dtc_min = dt_close
  end
  if dt_close > dtc_max
    let dtc_max = dt_close
  end
  if abs(isr2_ma) > abs(isr2_worst)
    let isr2_worst = isr2_ma
  end
  let k = k + 1
end
* Every window must show all four gate events in order.
let nmissing = nwin - nfound
echo windows_missing_gate_events = $&nmissing
echo reverse_pct_worst = $&rev_worst
echo dead_open_ns_min = $&dto_min
echo dead_open_ns_max = $&dto_max
echo dead_close_ns_min = $&dtc_min
echo dead_close_ns_max = $&dtc_max
echo i_sr_2ns_ma_worst = $&isr2_worst
let ths = thi_start_worst*1e9
let the = thi_end_worst*1e9
echo t_pin_high_window_start_ns_worst = $&ths
echo t_pin_high_window_end_ns_worst = $&the
let qjw = qj_worst*1e12
let qjs = qj_worst/(ibat*1.5u)*100
echo qj_drain_nwell_pc_worst = $&qjw
echo qj_share_of_delivered_pct = $&qjs
let cmw = cm_worst*1e3
echo pin_cm_closed_mv_worst = $&cmw
.endc
.end
