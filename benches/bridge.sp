Bridge power path with a real coil: S_R, its driver, ground pair, clamp, two active diodes, the pads' ESD and the package
* Runs in the sign-off at each corner (signoff/broadcoil.toml, bench bridge: the project's row
* bridge_reverse_charge), which supplies the models, vdd and the temperature, and by hand with
* `bash benches/run_block.sh bridge CORNER`, which rewrites the .lib and vdd lines below and adds
* the corner's temperature (the deck sets none, so that the sign-off's stands).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../ip/gates.spice
.include ../ip/sr_switch.spice
.include ../ip/sr_driver.spice
.include ../ip/ground_pair.spice
.include ../ip/cm_clamp.spice
.include ../ip/active_diode.spice
.include ../ip/esd.spice
.include ../ip/supply_decap.spice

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

* The application's supplies. vBAT through 1 ohm; VCTL from the same voltage, its own source
* (through 1 ohm) so its draw is measured. Package: 1 nH and 0.1 ohm on each of VBAT, VCTL and
* VSS between the bench's supply and the chip's pin, and 1 pF from each of those pins to the
* board (without it the chip and the floating tank have no capacitance to the board, and the
* VSS inductance rings at the time step), and 10 ohm across each inductor for the package's
* loss at GHz (skin effect): without it the 1 nH rang with the pins' pF at 2 to 5 GHz with a
* Q near 150, and the run stopped at a window edge (time step too small). Below about
* 1.6 GHz the inductance acts in full. On chip: the top's decoupling of VBAT and VCTL (supply_decap).
* VSS is the chip's ground pin, vss; node 0 is the board's. For a run without the package,
* replace each inductor with a 0 V source between its outer node and the chip's pin, and
* remove the 0.1 ohm, 10 ohm and 1 pF elements (not a parameter: 1 fH and 1 uohm in their place
* made the run stiff).
Vbat vb0 0 {vdd}
Rbat vb0 vb1 1
Lpb vb1 vb2 1n
Rdb vb1 vb2 10
Rpb vb2 vbat 0.1
Cpb vbat 0 1p
Vctl vc0 0 {vdd}
Rctl vc0 vc1 1
Lpc vc1 vc2 1n
Rdc vc1 vc2 10
Rpc vc2 vctl 0.1
Cpc vctl 0 1p
Lps 0 vs2 1n
Rds 0 vs2 10
Rps vs2 vss 0.1
Cps vss 0 1p
XDEC vbat vctl vss supply_decap
* The coil's stray capacitance to the board, 1 pF at its EMF end.
Cst n3 0 1p

* The pads' ESD on LA and LB.
XEA la vbat vss esd
XEB lb vbat vss esd

* The blocks. Vsr measures the current of S_R.
Vsr la la_sr 0
XSW la_sr lb g m vss sr_switch
XDRV in g m pga pgb goff vctl vss sr_driver
XGP la lb vss ground_pair
XCL la lb g vss cm_clamp
XDA la vbat arm_a zc_a goff cut pga vctl vss active_diode
XDB lb vbat arm_b zc_b goff cut pgb vctl vss active_diode

* Control: pulse sources (1 ns edges) through 1 kohm into small inverters.
* OPEN (50 % to 50 %: tau); IN = CUT = not OPEN.
Vopen sop 0 pulse(0 {vdd} {tc0-tau/2-0.5n} 1n 1n {tau-1n} 1.5u)
Ropen sop sop_r 1k
Xin sop_r in vctl vss bc_inv
Xcut sop_r cut vctl vss bc_inv wn=0.84 wp=1.68
* ARM of the rising side from 200 ns before the window centre to 100 ns after; ZC = ARM.
Varma sarma 0 pulse({vdd} 0 {tc0-200n} 1n 1n 300n {tpat})
Rarma sarma sarma_r 1k
Xarma sarma_r arm_a vctl vss bc_inv
Xzca sarma_r zc_a vctl vss bc_inv
Varmb sarmb 0 pulse({vdd} 0 {tc0+tpat/2-200n} 1n 1n 300n {tpat})
Rarmb sarmb sarmb_r 1k
Xarmb sarmb_r arm_b vctl vss bc_inv
Xzcb sarmb_r zc_b vctl vss bc_inv

* Junction current of each main pfet's drain into its nwell (R6: in silicon, a forward
* drain junction injects into the substrate), as the device model reports it; the ESD diodes'
* currents.
.save v(vb1) v(vc1) v(vb0) v(la) v(lb) v(g) v(m) v(vbat) v(vctl) v(vss) v(xda.pg) v(xdb.pg) v(goff) v(pga) v(pgb)
.save i(vbat) i(vctl) i(vil) i(vsr)
.save @m.xda.xmp.msky130_fd_pr__pfet_01v8[ibd] @m.xdb.xmp.msky130_fd_pr__pfet_01v8[ibd]
.save v(xda.sd) v(xda.sn) v(xda.nw) v(xda.g0) v(xda.a1) v(xdb.sd) v(xdb.sn) v(xdb.nw) v(xdb.g0) v(xdb.a1)
* The channel current of each diode's last gate-drive pfet (its source is VCTL).
.save @m.xda.xg2p.msky130_fd_pr__pfet_01v8[id] @m.xdb.xg2p.msky130_fd_pr__pfet_01v8[id]
.save @d.xea.xdn.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xea.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
.save @d.xeb.xdn.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xeb.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
.options method=gear
* Run length: 36 us; figures over the last four whole 3 us patterns (24 us to 36 us).
.tran 20p 36u 0 2n

.control
set num_threads=1
run
let vdd = v(vb0)[0]
* Every voltage below is taken at the chip, against its own VSS pin.
let vsc = v(vss)
let la_c = v(la) - vsc
let lb_c = v(lb) - vsc
let g_c = v(g) - vsc
let m_c = v(m) - vsc
let vb_c = v(vbat) - vsc
let vc_c = v(vctl) - vsc
let pga_c = v(xda.pg) - vsc
let pgb_c = v(xdb.pg) - vsc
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
* The diodes' gate drive: the mean channel current of both last-stage pull-ups, from VCTL (a
* part of i_vctl_ua), and as a share of the current delivered into vBAT.
let igp = abs(@m.xda.xg2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdb.xg2p.msky130_fd_pr__pfet_01v8[id])
meas tran igate avg igp from=$&t1 to=$&t2
let igate_ua = igate*1e6
let igate_pct = igate/ibat*100
echo i_gate_drive_ua = $&igate_ua
echo i_gate_drive_share_pct = $&igate_pct
* Tank current peak and pin extremes over the same patterns.
meas tran ilmax max i(vil) from=$&t1 to=$&t2
meas tran ilmin min i(vil) from=$&t1 to=$&t2
let ipk = 0.5*(ilmax - ilmin)*1e3
echo i_pk_ma = $&ipk
meas tran la_min min la_c from=$&t1 to=$&t2
meas tran la_max max la_c from=$&t1 to=$&t2
meas tran lb_min min lb_c from=$&t1 to=$&t2
meas tran lb_max max lb_c from=$&t1 to=$&t2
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
let vhi = vb_c + 0.3
let pinhi = (la_c gt vhi) + (lb_c gt vhi)
let pinlo = (la_c lt -0.2) + (lb_c lt -0.2)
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
let vsga = vb_c - pga_c
let vsgb = vb_c - pgb_c
let both = (g_c gt 0.35)*((vsga gt 0.45) + (vsgb gt 0.45))
meas tran t_both integ both from=$&t1 to=$&t2
let tboth_ps = t_both/nwin*1e12
echo t_both_ps_per_window = $&tboth_ps
* Stress table: for each device on a pin, its largest |VDS|, |VGS| and |VGD| over the four
* patterns, and the time per window (1.5 us) that the largest of the three spends above
* 1.95 V (the 1.8 V devices' modelled range) and above 2.2 V. A device across the supply sees
* vBAT itself: at ff_hot (1.98 V) that is above 1.95 V all the time.
* S_R half on LA (D LA, G G, S M)
let sr_a_ds = abs(la_c - m_c)
let sr_a_gs = abs(g_c - m_c)
let sr_a_gd = abs(g_c - la_c)
let sr_a_mx = sr_a_ds*(sr_a_ds ge sr_a_gs) + sr_a_gs*(sr_a_ds lt sr_a_gs)
let sr_a_mx = sr_a_mx*(sr_a_mx ge sr_a_gd) + sr_a_gd*(sr_a_mx lt sr_a_gd)
let sr_a_o1 = sr_a_mx gt 1.95
let sr_a_o2 = sr_a_mx gt 2.2
meas tran sr_a_vds max sr_a_ds from=$&t1 to=$&t2
meas tran sr_a_vgs max sr_a_gs from=$&t1 to=$&t2
meas tran sr_a_vgd max sr_a_gd from=$&t1 to=$&t2
meas tran sr_a_t1 integ sr_a_o1 from=$&t1 to=$&t2
meas tran sr_a_t2 integ sr_a_o2 from=$&t1 to=$&t2
let sr_a_n1 = sr_a_t1/nwin*1e9
let sr_a_n2 = sr_a_t2/nwin*1e9
echo stress_sr_a_vds_max_v = $&sr_a_vds
echo stress_sr_a_vgs_max_v = $&sr_a_vgs
echo stress_sr_a_vgd_max_v = $&sr_a_vgd
echo stress_sr_a_ns_above_1v95_per_window = $&sr_a_n1
echo stress_sr_a_ns_above_2v2_per_window = $&sr_a_n2
* S_R half on LB
let sr_b_ds = abs(lb_c - m_c)
let sr_b_gs = abs(g_c - m_c)
let sr_b_gd = abs(g_c - lb_c)
let sr_b_mx = sr_b_ds*(sr_b_ds ge sr_b_gs) + sr_b_gs*(sr_b_ds lt sr_b_gs)
let sr_b_mx = sr_b_mx*(sr_b_mx ge sr_b_gd) + sr_b_gd*(sr_b_mx lt sr_b_gd)
let sr_b_o1 = sr_b_mx gt 1.95
let sr_b_o2 = sr_b_mx gt 2.2
meas tran sr_b_vds max sr_b_ds from=$&t1 to=$&t2
meas tran sr_b_vgs max sr_b_gs from=$&t1 to=$&t2
meas tran sr_b_vgd max sr_b_gd from=$&t1 to=$&t2
meas tran sr_b_t1 integ sr_b_o1 from=$&t1 to=$&t2
meas tran sr_b_t2 integ sr_b_o2 from=$&t1 to=$&t2
let sr_b_n1 = sr_b_t1/nwin*1e9
let sr_b_n2 = sr_b_t2/nwin*1e9
echo stress_sr_b_vds_max_v = $&sr_b_vds
echo stress_sr_b_vgs_max_v = $&sr_b_vgs
echo stress_sr_b_vgd_max_v = $&sr_b_vgd
echo stress_sr_b_ns_above_1v95_per_window = $&sr_b_n1
echo stress_sr_b_ns_above_2v2_per_window = $&sr_b_n2
* ground nfet MGA (D LA, G LB, S VSS)
let gp_a_ds = abs(la_c)
let gp_a_gs = abs(lb_c)
let gp_a_gd = abs(lb_c - la_c)
let gp_a_mx = gp_a_ds*(gp_a_ds ge gp_a_gs) + gp_a_gs*(gp_a_ds lt gp_a_gs)
let gp_a_mx = gp_a_mx*(gp_a_mx ge gp_a_gd) + gp_a_gd*(gp_a_mx lt gp_a_gd)
let gp_a_o1 = gp_a_mx gt 1.95
let gp_a_o2 = gp_a_mx gt 2.2
meas tran gp_a_vds max gp_a_ds from=$&t1 to=$&t2
meas tran gp_a_vgs max gp_a_gs from=$&t1 to=$&t2
meas tran gp_a_vgd max gp_a_gd from=$&t1 to=$&t2
meas tran gp_a_t1 integ gp_a_o1 from=$&t1 to=$&t2
meas tran gp_a_t2 integ gp_a_o2 from=$&t1 to=$&t2
let gp_a_n1 = gp_a_t1/nwin*1e9
let gp_a_n2 = gp_a_t2/nwin*1e9
echo stress_gp_a_vds_max_v = $&gp_a_vds
echo stress_gp_a_vgs_max_v = $&gp_a_vgs
echo stress_gp_a_vgd_max_v = $&gp_a_vgd
echo stress_gp_a_ns_above_1v95_per_window = $&gp_a_n1
echo stress_gp_a_ns_above_2v2_per_window = $&gp_a_n2
* ground nfet MGB (D LB, G LA, S VSS)
let gp_b_ds = abs(lb_c)
let gp_b_gs = abs(la_c)
let gp_b_gd = abs(la_c - lb_c)
let gp_b_mx = gp_b_ds*(gp_b_ds ge gp_b_gs) + gp_b_gs*(gp_b_ds lt gp_b_gs)
let gp_b_mx = gp_b_mx*(gp_b_mx ge gp_b_gd) + gp_b_gd*(gp_b_mx lt gp_b_gd)
let gp_b_o1 = gp_b_mx gt 1.95
let gp_b_o2 = gp_b_mx gt 2.2
meas tran gp_b_vds max gp_b_ds from=$&t1 to=$&t2
meas tran gp_b_vgs max gp_b_gs from=$&t1 to=$&t2
meas tran gp_b_vgd max gp_b_gd from=$&t1 to=$&t2
meas tran gp_b_t1 integ gp_b_o1 from=$&t1 to=$&t2
meas tran gp_b_t2 integ gp_b_o2 from=$&t1 to=$&t2
let gp_b_n1 = gp_b_t1/nwin*1e9
let gp_b_n2 = gp_b_t2/nwin*1e9
echo stress_gp_b_vds_max_v = $&gp_b_vds
echo stress_gp_b_vgs_max_v = $&gp_b_vgs
echo stress_gp_b_vgd_max_v = $&gp_b_vgd
echo stress_gp_b_ns_above_1v95_per_window = $&gp_b_n1
echo stress_gp_b_ns_above_2v2_per_window = $&gp_b_n2
* main pfet A (D LA, G PG, S VBAT)
let pf_a_ds = abs(la_c - vb_c)
let pf_a_gs = abs(pga_c - vb_c)
let pf_a_gd = abs(pga_c - la_c)
let pf_a_mx = pf_a_ds*(pf_a_ds ge pf_a_gs) + pf_a_gs*(pf_a_ds lt pf_a_gs)
let pf_a_mx = pf_a_mx*(pf_a_mx ge pf_a_gd) + pf_a_gd*(pf_a_mx lt pf_a_gd)
let pf_a_o1 = pf_a_mx gt 1.95
let pf_a_o2 = pf_a_mx gt 2.2
meas tran pf_a_vds max pf_a_ds from=$&t1 to=$&t2
meas tran pf_a_vgs max pf_a_gs from=$&t1 to=$&t2
meas tran pf_a_vgd max pf_a_gd from=$&t1 to=$&t2
meas tran pf_a_t1 integ pf_a_o1 from=$&t1 to=$&t2
meas tran pf_a_t2 integ pf_a_o2 from=$&t1 to=$&t2
let pf_a_n1 = pf_a_t1/nwin*1e9
let pf_a_n2 = pf_a_t2/nwin*1e9
echo stress_pf_a_vds_max_v = $&pf_a_vds
echo stress_pf_a_vgs_max_v = $&pf_a_vgs
echo stress_pf_a_vgd_max_v = $&pf_a_vgd
echo stress_pf_a_ns_above_1v95_per_window = $&pf_a_n1
echo stress_pf_a_ns_above_2v2_per_window = $&pf_a_n2
* main pfet B
let pf_b_ds = abs(lb_c - vb_c)
let pf_b_gs = abs(pgb_c - vb_c)
let pf_b_gd = abs(pgb_c - lb_c)
let pf_b_mx = pf_b_ds*(pf_b_ds ge pf_b_gs) + pf_b_gs*(pf_b_ds lt pf_b_gs)
let pf_b_mx = pf_b_mx*(pf_b_mx ge pf_b_gd) + pf_b_gd*(pf_b_mx lt pf_b_gd)
let pf_b_o1 = pf_b_mx gt 1.95
let pf_b_o2 = pf_b_mx gt 2.2
meas tran pf_b_vds max pf_b_ds from=$&t1 to=$&t2
meas tran pf_b_vgs max pf_b_gs from=$&t1 to=$&t2
meas tran pf_b_vgd max pf_b_gd from=$&t1 to=$&t2
meas tran pf_b_t1 integ pf_b_o1 from=$&t1 to=$&t2
meas tran pf_b_t2 integ pf_b_o2 from=$&t1 to=$&t2
let pf_b_n1 = pf_b_t1/nwin*1e9
let pf_b_n2 = pf_b_t2/nwin*1e9
echo stress_pf_b_vds_max_v = $&pf_b_vds
echo stress_pf_b_vgs_max_v = $&pf_b_vgs
echo stress_pf_b_vgd_max_v = $&pf_b_vgd
echo stress_pf_b_ns_above_1v95_per_window = $&pf_b_n1
echo stress_pf_b_ns_above_2v2_per_window = $&pf_b_n2
* clamp nfet on LA (D LA, G G, S VSS)
let cl_a_ds = abs(la_c)
let cl_a_gs = abs(g_c)
let cl_a_gd = abs(g_c - la_c)
let cl_a_mx = cl_a_ds*(cl_a_ds ge cl_a_gs) + cl_a_gs*(cl_a_ds lt cl_a_gs)
let cl_a_mx = cl_a_mx*(cl_a_mx ge cl_a_gd) + cl_a_gd*(cl_a_mx lt cl_a_gd)
let cl_a_o1 = cl_a_mx gt 1.95
let cl_a_o2 = cl_a_mx gt 2.2
meas tran cl_a_vds max cl_a_ds from=$&t1 to=$&t2
meas tran cl_a_vgs max cl_a_gs from=$&t1 to=$&t2
meas tran cl_a_vgd max cl_a_gd from=$&t1 to=$&t2
meas tran cl_a_t1 integ cl_a_o1 from=$&t1 to=$&t2
meas tran cl_a_t2 integ cl_a_o2 from=$&t1 to=$&t2
let cl_a_n1 = cl_a_t1/nwin*1e9
let cl_a_n2 = cl_a_t2/nwin*1e9
echo stress_cl_a_vds_max_v = $&cl_a_vds
echo stress_cl_a_vgs_max_v = $&cl_a_vgs
echo stress_cl_a_vgd_max_v = $&cl_a_vgd
echo stress_cl_a_ns_above_1v95_per_window = $&cl_a_n1
echo stress_cl_a_ns_above_2v2_per_window = $&cl_a_n2
* clamp nfet on LB
let cl_b_ds = abs(lb_c)
let cl_b_gs = abs(g_c)
let cl_b_gd = abs(g_c - lb_c)
let cl_b_mx = cl_b_ds*(cl_b_ds ge cl_b_gs) + cl_b_gs*(cl_b_ds lt cl_b_gs)
let cl_b_mx = cl_b_mx*(cl_b_mx ge cl_b_gd) + cl_b_gd*(cl_b_mx lt cl_b_gd)
let cl_b_o1 = cl_b_mx gt 1.95
let cl_b_o2 = cl_b_mx gt 2.2
meas tran cl_b_vds max cl_b_ds from=$&t1 to=$&t2
meas tran cl_b_vgs max cl_b_gs from=$&t1 to=$&t2
meas tran cl_b_vgd max cl_b_gd from=$&t1 to=$&t2
meas tran cl_b_t1 integ cl_b_o1 from=$&t1 to=$&t2
meas tran cl_b_t2 integ cl_b_o2 from=$&t1 to=$&t2
let cl_b_n1 = cl_b_t1/nwin*1e9
let cl_b_n2 = cl_b_t2/nwin*1e9
echo stress_cl_b_vds_max_v = $&cl_b_vds
echo stress_cl_b_vgs_max_v = $&cl_b_vgs
echo stress_cl_b_vgd_max_v = $&cl_b_vgd
echo stress_cl_b_ns_above_1v95_per_window = $&cl_b_n1
echo stress_cl_b_ns_above_2v2_per_window = $&cl_b_n2
let sd_a_c = v(xda.sd) - vsc
let sn_a_c = v(xda.sn) - vsc
let nw_a_c = v(xda.nw) - vsc
let g0_a_c = v(xda.g0) - vsc
let a1_a_c = v(xda.a1) - vsc
* pin-high sense pfet XS, side A (D SD, G VBAT, S pin)
let xs_a_ds = abs(sd_a_c - la_c)
let xs_a_gs = abs(vb_c - la_c)
let xs_a_gd = abs(vb_c - sd_a_c)
let xs_a_mx = xs_a_ds*(xs_a_ds ge xs_a_gs) + xs_a_gs*(xs_a_ds lt xs_a_gs)
let xs_a_mx = xs_a_mx*(xs_a_mx ge xs_a_gd) + xs_a_gd*(xs_a_mx lt xs_a_gd)
let xs_a_o1 = xs_a_mx gt 1.95
let xs_a_o2 = xs_a_mx gt 2.2
meas tran xs_a_vds max xs_a_ds from=$&t1 to=$&t2
meas tran xs_a_vgs max xs_a_gs from=$&t1 to=$&t2
meas tran xs_a_vgd max xs_a_gd from=$&t1 to=$&t2
meas tran xs_a_t1 integ xs_a_o1 from=$&t1 to=$&t2
meas tran xs_a_t2 integ xs_a_o2 from=$&t1 to=$&t2
let xs_a_n1 = xs_a_t1/nwin*1e9
let xs_a_n2 = xs_a_t2/nwin*1e9
echo stress_xs_a_vds_max_v = $&xs_a_vds
echo stress_xs_a_vgs_max_v = $&xs_a_vgs
echo stress_xs_a_vgd_max_v = $&xs_a_vgd
echo stress_xs_a_ns_above_1v95_per_window = $&xs_a_n1
echo stress_xs_a_ns_above_2v2_per_window = $&xs_a_n2
* SN limit XSN (D SD, G VCTL, S SN)
let xsn_a_ds = abs(sd_a_c - sn_a_c)
let xsn_a_gs = abs(vc_c - sn_a_c)
let xsn_a_gd = abs(vc_c - sd_a_c)
let xsn_a_mx = xsn_a_ds*(xsn_a_ds ge xsn_a_gs) + xsn_a_gs*(xsn_a_ds lt xsn_a_gs)
let xsn_a_mx = xsn_a_mx*(xsn_a_mx ge xsn_a_gd) + xsn_a_gd*(xsn_a_mx lt xsn_a_gd)
let xsn_a_o1 = xsn_a_mx gt 1.95
let xsn_a_o2 = xsn_a_mx gt 2.2
meas tran xsn_a_vds max xsn_a_ds from=$&t1 to=$&t2
meas tran xsn_a_vgs max xsn_a_gs from=$&t1 to=$&t2
meas tran xsn_a_vgd max xsn_a_gd from=$&t1 to=$&t2
meas tran xsn_a_t1 integ xsn_a_o1 from=$&t1 to=$&t2
meas tran xsn_a_t2 integ xsn_a_o2 from=$&t1 to=$&t2
let xsn_a_n1 = xsn_a_t1/nwin*1e9
let xsn_a_n2 = xsn_a_t2/nwin*1e9
echo stress_xsn_a_vds_max_v = $&xsn_a_vds
echo stress_xsn_a_vgs_max_v = $&xsn_a_vgs
echo stress_xsn_a_vgd_max_v = $&xsn_a_vgd
echo stress_xsn_a_ns_above_1v95_per_window = $&xsn_a_n1
echo stress_xsn_a_ns_above_2v2_per_window = $&xsn_a_n2
* SN load XSL (D SN, G VCTL, S VSS)
let xsl_a_ds = abs(sn_a_c)
let xsl_a_gs = abs(vc_c)
let xsl_a_gd = abs(vc_c - sn_a_c)
let xsl_a_mx = xsl_a_ds*(xsl_a_ds ge xsl_a_gs) + xsl_a_gs*(xsl_a_ds lt xsl_a_gs)
let xsl_a_mx = xsl_a_mx*(xsl_a_mx ge xsl_a_gd) + xsl_a_gd*(xsl_a_mx lt xsl_a_gd)
let xsl_a_o1 = xsl_a_mx gt 1.95
let xsl_a_o2 = xsl_a_mx gt 2.2
meas tran xsl_a_vds max xsl_a_ds from=$&t1 to=$&t2
meas tran xsl_a_vgs max xsl_a_gs from=$&t1 to=$&t2
meas tran xsl_a_vgd max xsl_a_gd from=$&t1 to=$&t2
meas tran xsl_a_t1 integ xsl_a_o1 from=$&t1 to=$&t2
meas tran xsl_a_t2 integ xsl_a_o2 from=$&t1 to=$&t2
let xsl_a_n1 = xsl_a_t1/nwin*1e9
let xsl_a_n2 = xsl_a_t2/nwin*1e9
echo stress_xsl_a_vds_max_v = $&xsl_a_vds
echo stress_xsl_a_vgs_max_v = $&xsl_a_vgs
echo stress_xsl_a_vgd_max_v = $&xsl_a_vgd
echo stress_xsl_a_ns_above_1v95_per_window = $&xsl_a_n1
echo stress_xsl_a_ns_above_2v2_per_window = $&xsl_a_n2
* pre-driver sense nfet XA1 (D G0, G SN, S A1)
let xa1_a_ds = abs(g0_a_c - a1_a_c)
let xa1_a_gs = abs(sn_a_c - a1_a_c)
let xa1_a_gd = abs(sn_a_c - g0_a_c)
let xa1_a_mx = xa1_a_ds*(xa1_a_ds ge xa1_a_gs) + xa1_a_gs*(xa1_a_ds lt xa1_a_gs)
let xa1_a_mx = xa1_a_mx*(xa1_a_mx ge xa1_a_gd) + xa1_a_gd*(xa1_a_mx lt xa1_a_gd)
let xa1_a_o1 = xa1_a_mx gt 1.95
let xa1_a_o2 = xa1_a_mx gt 2.2
meas tran xa1_a_vds max xa1_a_ds from=$&t1 to=$&t2
meas tran xa1_a_vgs max xa1_a_gs from=$&t1 to=$&t2
meas tran xa1_a_vgd max xa1_a_gd from=$&t1 to=$&t2
meas tran xa1_a_t1 integ xa1_a_o1 from=$&t1 to=$&t2
meas tran xa1_a_t2 integ xa1_a_o2 from=$&t1 to=$&t2
let xa1_a_n1 = xa1_a_t1/nwin*1e9
let xa1_a_n2 = xa1_a_t2/nwin*1e9
echo stress_xa1_a_vds_max_v = $&xa1_a_vds
echo stress_xa1_a_vgs_max_v = $&xa1_a_vgs
echo stress_xa1_a_vgd_max_v = $&xa1_a_vgd
echo stress_xa1_a_ns_above_1v95_per_window = $&xa1_a_n1
echo stress_xa1_a_ns_above_2v2_per_window = $&xa1_a_n2
* nwell selector XW1 (D NW, G VBAT, S pin)
let xw1_a_ds = abs(nw_a_c - la_c)
let xw1_a_gs = abs(vb_c - la_c)
let xw1_a_gd = abs(vb_c - nw_a_c)
let xw1_a_mx = xw1_a_ds*(xw1_a_ds ge xw1_a_gs) + xw1_a_gs*(xw1_a_ds lt xw1_a_gs)
let xw1_a_mx = xw1_a_mx*(xw1_a_mx ge xw1_a_gd) + xw1_a_gd*(xw1_a_mx lt xw1_a_gd)
let xw1_a_o1 = xw1_a_mx gt 1.95
let xw1_a_o2 = xw1_a_mx gt 2.2
meas tran xw1_a_vds max xw1_a_ds from=$&t1 to=$&t2
meas tran xw1_a_vgs max xw1_a_gs from=$&t1 to=$&t2
meas tran xw1_a_vgd max xw1_a_gd from=$&t1 to=$&t2
meas tran xw1_a_t1 integ xw1_a_o1 from=$&t1 to=$&t2
meas tran xw1_a_t2 integ xw1_a_o2 from=$&t1 to=$&t2
let xw1_a_n1 = xw1_a_t1/nwin*1e9
let xw1_a_n2 = xw1_a_t2/nwin*1e9
echo stress_xw1_a_vds_max_v = $&xw1_a_vds
echo stress_xw1_a_vgs_max_v = $&xw1_a_vgs
echo stress_xw1_a_vgd_max_v = $&xw1_a_vgd
echo stress_xw1_a_ns_above_1v95_per_window = $&xw1_a_n1
echo stress_xw1_a_ns_above_2v2_per_window = $&xw1_a_n2
* nwell selector XW2 (D NW, G pin, S VBAT)
let xw2_a_ds = abs(nw_a_c - vb_c)
let xw2_a_gs = abs(la_c - vb_c)
let xw2_a_gd = abs(la_c - nw_a_c)
let xw2_a_mx = xw2_a_ds*(xw2_a_ds ge xw2_a_gs) + xw2_a_gs*(xw2_a_ds lt xw2_a_gs)
let xw2_a_mx = xw2_a_mx*(xw2_a_mx ge xw2_a_gd) + xw2_a_gd*(xw2_a_mx lt xw2_a_gd)
let xw2_a_o1 = xw2_a_mx gt 1.95
let xw2_a_o2 = xw2_a_mx gt 2.2
meas tran xw2_a_vds max xw2_a_ds from=$&t1 to=$&t2
meas tran xw2_a_vgs max xw2_a_gs from=$&t1 to=$&t2
meas tran xw2_a_vgd max xw2_a_gd from=$&t1 to=$&t2
meas tran xw2_a_t1 integ xw2_a_o1 from=$&t1 to=$&t2
meas tran xw2_a_t2 integ xw2_a_o2 from=$&t1 to=$&t2
let xw2_a_n1 = xw2_a_t1/nwin*1e9
let xw2_a_n2 = xw2_a_t2/nwin*1e9
echo stress_xw2_a_vds_max_v = $&xw2_a_vds
echo stress_xw2_a_vgs_max_v = $&xw2_a_vgs
echo stress_xw2_a_vgd_max_v = $&xw2_a_vgd
echo stress_xw2_a_ns_above_1v95_per_window = $&xw2_a_n1
echo stress_xw2_a_ns_above_2v2_per_window = $&xw2_a_n2
let sd_b_c = v(xdb.sd) - vsc
let sn_b_c = v(xdb.sn) - vsc
let nw_b_c = v(xdb.nw) - vsc
let g0_b_c = v(xdb.g0) - vsc
let a1_b_c = v(xdb.a1) - vsc
* pin-high sense pfet XS, side B (D SD, G VBAT, S pin)
let xs_b_ds = abs(sd_b_c - lb_c)
let xs_b_gs = abs(vb_c - lb_c)
let xs_b_gd = abs(vb_c - sd_b_c)
let xs_b_mx = xs_b_ds*(xs_b_ds ge xs_b_gs) + xs_b_gs*(xs_b_ds lt xs_b_gs)
let xs_b_mx = xs_b_mx*(xs_b_mx ge xs_b_gd) + xs_b_gd*(xs_b_mx lt xs_b_gd)
let xs_b_o1 = xs_b_mx gt 1.95
let xs_b_o2 = xs_b_mx gt 2.2
meas tran xs_b_vds max xs_b_ds from=$&t1 to=$&t2
meas tran xs_b_vgs max xs_b_gs from=$&t1 to=$&t2
meas tran xs_b_vgd max xs_b_gd from=$&t1 to=$&t2
meas tran xs_b_t1 integ xs_b_o1 from=$&t1 to=$&t2
meas tran xs_b_t2 integ xs_b_o2 from=$&t1 to=$&t2
let xs_b_n1 = xs_b_t1/nwin*1e9
let xs_b_n2 = xs_b_t2/nwin*1e9
echo stress_xs_b_vds_max_v = $&xs_b_vds
echo stress_xs_b_vgs_max_v = $&xs_b_vgs
echo stress_xs_b_vgd_max_v = $&xs_b_vgd
echo stress_xs_b_ns_above_1v95_per_window = $&xs_b_n1
echo stress_xs_b_ns_above_2v2_per_window = $&xs_b_n2
* SN limit XSN (D SD, G VCTL, S SN)
let xsn_b_ds = abs(sd_b_c - sn_b_c)
let xsn_b_gs = abs(vc_c - sn_b_c)
let xsn_b_gd = abs(vc_c - sd_b_c)
let xsn_b_mx = xsn_b_ds*(xsn_b_ds ge xsn_b_gs) + xsn_b_gs*(xsn_b_ds lt xsn_b_gs)
let xsn_b_mx = xsn_b_mx*(xsn_b_mx ge xsn_b_gd) + xsn_b_gd*(xsn_b_mx lt xsn_b_gd)
let xsn_b_o1 = xsn_b_mx gt 1.95
let xsn_b_o2 = xsn_b_mx gt 2.2
meas tran xsn_b_vds max xsn_b_ds from=$&t1 to=$&t2
meas tran xsn_b_vgs max xsn_b_gs from=$&t1 to=$&t2
meas tran xsn_b_vgd max xsn_b_gd from=$&t1 to=$&t2
meas tran xsn_b_t1 integ xsn_b_o1 from=$&t1 to=$&t2
meas tran xsn_b_t2 integ xsn_b_o2 from=$&t1 to=$&t2
let xsn_b_n1 = xsn_b_t1/nwin*1e9
let xsn_b_n2 = xsn_b_t2/nwin*1e9
echo stress_xsn_b_vds_max_v = $&xsn_b_vds
echo stress_xsn_b_vgs_max_v = $&xsn_b_vgs
echo stress_xsn_b_vgd_max_v = $&xsn_b_vgd
echo stress_xsn_b_ns_above_1v95_per_window = $&xsn_b_n1
echo stress_xsn_b_ns_above_2v2_per_window = $&xsn_b_n2
* SN load XSL (D SN, G VCTL, S VSS)
let xsl_b_ds = abs(sn_b_c)
let xsl_b_gs = abs(vc_c)
let xsl_b_gd = abs(vc_c - sn_b_c)
let xsl_b_mx = xsl_b_ds*(xsl_b_ds ge xsl_b_gs) + xsl_b_gs*(xsl_b_ds lt xsl_b_gs)
let xsl_b_mx = xsl_b_mx*(xsl_b_mx ge xsl_b_gd) + xsl_b_gd*(xsl_b_mx lt xsl_b_gd)
let xsl_b_o1 = xsl_b_mx gt 1.95
let xsl_b_o2 = xsl_b_mx gt 2.2
meas tran xsl_b_vds max xsl_b_ds from=$&t1 to=$&t2
meas tran xsl_b_vgs max xsl_b_gs from=$&t1 to=$&t2
meas tran xsl_b_vgd max xsl_b_gd from=$&t1 to=$&t2
meas tran xsl_b_t1 integ xsl_b_o1 from=$&t1 to=$&t2
meas tran xsl_b_t2 integ xsl_b_o2 from=$&t1 to=$&t2
let xsl_b_n1 = xsl_b_t1/nwin*1e9
let xsl_b_n2 = xsl_b_t2/nwin*1e9
echo stress_xsl_b_vds_max_v = $&xsl_b_vds
echo stress_xsl_b_vgs_max_v = $&xsl_b_vgs
echo stress_xsl_b_vgd_max_v = $&xsl_b_vgd
echo stress_xsl_b_ns_above_1v95_per_window = $&xsl_b_n1
echo stress_xsl_b_ns_above_2v2_per_window = $&xsl_b_n2
* pre-driver sense nfet XA1 (D G0, G SN, S A1)
let xa1_b_ds = abs(g0_b_c - a1_b_c)
let xa1_b_gs = abs(sn_b_c - a1_b_c)
let xa1_b_gd = abs(sn_b_c - g0_b_c)
let xa1_b_mx = xa1_b_ds*(xa1_b_ds ge xa1_b_gs) + xa1_b_gs*(xa1_b_ds lt xa1_b_gs)
let xa1_b_mx = xa1_b_mx*(xa1_b_mx ge xa1_b_gd) + xa1_b_gd*(xa1_b_mx lt xa1_b_gd)
let xa1_b_o1 = xa1_b_mx gt 1.95
let xa1_b_o2 = xa1_b_mx gt 2.2
meas tran xa1_b_vds max xa1_b_ds from=$&t1 to=$&t2
meas tran xa1_b_vgs max xa1_b_gs from=$&t1 to=$&t2
meas tran xa1_b_vgd max xa1_b_gd from=$&t1 to=$&t2
meas tran xa1_b_t1 integ xa1_b_o1 from=$&t1 to=$&t2
meas tran xa1_b_t2 integ xa1_b_o2 from=$&t1 to=$&t2
let xa1_b_n1 = xa1_b_t1/nwin*1e9
let xa1_b_n2 = xa1_b_t2/nwin*1e9
echo stress_xa1_b_vds_max_v = $&xa1_b_vds
echo stress_xa1_b_vgs_max_v = $&xa1_b_vgs
echo stress_xa1_b_vgd_max_v = $&xa1_b_vgd
echo stress_xa1_b_ns_above_1v95_per_window = $&xa1_b_n1
echo stress_xa1_b_ns_above_2v2_per_window = $&xa1_b_n2
* nwell selector XW1 (D NW, G VBAT, S pin)
let xw1_b_ds = abs(nw_b_c - lb_c)
let xw1_b_gs = abs(vb_c - lb_c)
let xw1_b_gd = abs(vb_c - nw_b_c)
let xw1_b_mx = xw1_b_ds*(xw1_b_ds ge xw1_b_gs) + xw1_b_gs*(xw1_b_ds lt xw1_b_gs)
let xw1_b_mx = xw1_b_mx*(xw1_b_mx ge xw1_b_gd) + xw1_b_gd*(xw1_b_mx lt xw1_b_gd)
let xw1_b_o1 = xw1_b_mx gt 1.95
let xw1_b_o2 = xw1_b_mx gt 2.2
meas tran xw1_b_vds max xw1_b_ds from=$&t1 to=$&t2
meas tran xw1_b_vgs max xw1_b_gs from=$&t1 to=$&t2
meas tran xw1_b_vgd max xw1_b_gd from=$&t1 to=$&t2
meas tran xw1_b_t1 integ xw1_b_o1 from=$&t1 to=$&t2
meas tran xw1_b_t2 integ xw1_b_o2 from=$&t1 to=$&t2
let xw1_b_n1 = xw1_b_t1/nwin*1e9
let xw1_b_n2 = xw1_b_t2/nwin*1e9
echo stress_xw1_b_vds_max_v = $&xw1_b_vds
echo stress_xw1_b_vgs_max_v = $&xw1_b_vgs
echo stress_xw1_b_vgd_max_v = $&xw1_b_vgd
echo stress_xw1_b_ns_above_1v95_per_window = $&xw1_b_n1
echo stress_xw1_b_ns_above_2v2_per_window = $&xw1_b_n2
* nwell selector XW2 (D NW, G pin, S VBAT)
let xw2_b_ds = abs(nw_b_c - vb_c)
let xw2_b_gs = abs(lb_c - vb_c)
let xw2_b_gd = abs(lb_c - nw_b_c)
let xw2_b_mx = xw2_b_ds*(xw2_b_ds ge xw2_b_gs) + xw2_b_gs*(xw2_b_ds lt xw2_b_gs)
let xw2_b_mx = xw2_b_mx*(xw2_b_mx ge xw2_b_gd) + xw2_b_gd*(xw2_b_mx lt xw2_b_gd)
let xw2_b_o1 = xw2_b_mx gt 1.95
let xw2_b_o2 = xw2_b_mx gt 2.2
meas tran xw2_b_vds max xw2_b_ds from=$&t1 to=$&t2
meas tran xw2_b_vgs max xw2_b_gs from=$&t1 to=$&t2
meas tran xw2_b_vgd max xw2_b_gd from=$&t1 to=$&t2
meas tran xw2_b_t1 integ xw2_b_o1 from=$&t1 to=$&t2
meas tran xw2_b_t2 integ xw2_b_o2 from=$&t1 to=$&t2
let xw2_b_n1 = xw2_b_t1/nwin*1e9
let xw2_b_n2 = xw2_b_t2/nwin*1e9
echo stress_xw2_b_vds_max_v = $&xw2_b_vds
echo stress_xw2_b_vgs_max_v = $&xw2_b_vgs
echo stress_xw2_b_vgd_max_v = $&xw2_b_vgd
echo stress_xw2_b_ns_above_1v95_per_window = $&xw2_b_n1
echo stress_xw2_b_ns_above_2v2_per_window = $&xw2_b_n2
* ESD diodes: the largest reverse voltage (pin to VSS diode: the pin; pin to VBAT diode:
* VBAT - pin), their mean current over the patterns (leakage, positive = forward), and the
* forward charge per window of the VSS diode (pin below VSS, over all windows) and of the VBAT
* diode (pin above VBAT: only at its own side's windows, every other one).
let esn_a_r = la_c
let esp_a_r = vb_c - la_c
meas tran esn_a_vr max esn_a_r from=$&t1 to=$&t2
meas tran esp_a_vr max esp_a_r from=$&t1 to=$&t2
let esn_a_i = @d.xea.xdn.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
let esp_a_i = @d.xea.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
meas tran esn_a_iav avg esn_a_i from=$&t1 to=$&t2
meas tran esp_a_iav avg esp_a_i from=$&t1 to=$&t2
let esn_a_f = esn_a_i*(esn_a_i gt 0)
let esp_a_f = esp_a_i*(esp_a_i gt 0)
meas tran esn_a_qf integ esn_a_f from=$&t1 to=$&t2
meas tran esp_a_qf integ esp_a_f from=$&t1 to=$&t2
let esn_a_ina = esn_a_iav*1e9
let esp_a_ina = esp_a_iav*1e9
let esn_a_qpc = esn_a_qf/nwin*1e12
let esp_a_qpc = esp_a_qf/(nwin/2)*1e12
echo stress_esd_a_vss_diode_vr_max_v = $&esn_a_vr
echo stress_esd_a_vbat_diode_vr_max_v = $&esp_a_vr
echo esd_a_vss_diode_i_mean_na = $&esn_a_ina
echo esd_a_vbat_diode_i_mean_na = $&esp_a_ina
echo esd_a_vss_diode_q_fwd_pc_per_window = $&esn_a_qpc
echo esd_a_vbat_diode_q_fwd_pc_per_window = $&esp_a_qpc
let esn_b_r = lb_c
let esp_b_r = vb_c - lb_c
meas tran esn_b_vr max esn_b_r from=$&t1 to=$&t2
meas tran esp_b_vr max esp_b_r from=$&t1 to=$&t2
let esn_b_i = @d.xeb.xdn.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
let esp_b_i = @d.xeb.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
meas tran esn_b_iav avg esn_b_i from=$&t1 to=$&t2
meas tran esp_b_iav avg esp_b_i from=$&t1 to=$&t2
let esn_b_f = esn_b_i*(esn_b_i gt 0)
let esp_b_f = esp_b_i*(esp_b_i gt 0)
meas tran esn_b_qf integ esn_b_f from=$&t1 to=$&t2
meas tran esp_b_qf integ esp_b_f from=$&t1 to=$&t2
let esn_b_ina = esn_b_iav*1e9
let esp_b_ina = esp_b_iav*1e9
let esn_b_qpc = esn_b_qf/nwin*1e12
let esp_b_qpc = esp_b_qf/(nwin/2)*1e12
echo stress_esd_b_vss_diode_vr_max_v = $&esn_b_vr
echo stress_esd_b_vbat_diode_vr_max_v = $&esp_b_vr
echo esd_b_vss_diode_i_mean_na = $&esn_b_ina
echo esd_b_vbat_diode_i_mean_na = $&esp_b_ina
echo esd_b_vss_diode_q_fwd_pc_per_window = $&esn_b_qpc
echo esd_b_vbat_diode_q_fwd_pc_per_window = $&esp_b_qpc
* Supplies at the chip: VCTL droop (lowest VCTL against VSS at the chip), VBAT at the chip,
* and the VSS pin against the board.
meas tran vctl_min min vc_c from=$&t1 to=$&t2
meas tran vctl_max max vc_c from=$&t1 to=$&t2
meas tran vbc_min min vb_c from=$&t1 to=$&t2
meas tran vbc_max max vb_c from=$&t1 to=$&t2
meas tran vss_min min vsc from=$&t1 to=$&t2
meas tran vss_max max vsc from=$&t1 to=$&t2
let droop = (vdd - vctl_min)*1e3
echo vctl_chip_min_v = $&vctl_min
echo vctl_chip_max_v = $&vctl_max
echo vctl_droop_mv = $&droop
echo vbat_chip_min_v = $&vbc_min
echo vbat_chip_max_v = $&vbc_max
echo vss_pin_min_v = $&vss_min
echo vss_pin_max_v = $&vss_max
* The chip's VBAT and VCTL against the board's (after the bench's 1 ohm, against node 0): the
* largest difference, from the package and the decoupling.
let dvb = abs(vb_c - v(vb1))
let dvc = abs(vc_c - v(vc1))
meas tran dvb_max max dvb from=$&t1 to=$&t2
meas tran dvc_max max dvc from=$&t1 to=$&t2
let dvb_mv = dvb_max*1e3
let dvc_mv = dvc_max*1e3
echo vbat_chip_vs_board_mv_max = $&dvb_mv
echo vctl_chip_vs_board_mv_max = $&dvc_mv
* Common mode of the pins while S_R is closed: from 200 ns after the centre of a window to 200 ns before
* the next (the vC peaks at +250, +750 and +1250 ns lie inside).
let vcm = 0.5*(la_c + lb_c)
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
let qesd_worst = 0
let qesd_share_worst = 0
let iesdp = esp_a_f + esp_b_f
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
  * Forward charge of the pads' pin-to-VBAT diodes in this cycle, and its share of q_in.
  meas tran qesd integ iesdp from=$&ta to=$&tb
  if qesd > qesd_worst
    let qesd_worst = qesd
  end
  if qesd/qin*100 > qesd_share_worst
    let qesd_share_worst = qesd/qin*100
  end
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
  meas tran tg_off when g_c=0.35 fall=1 td=$&tw
  meas tran tg_on when g_c=0.35 rise=1 td=$&tc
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
let qesdw = qesd_worst*1e12
echo esd_vbat_diode_q_fwd_pc_worst = $&qesdw
echo esd_vbat_diode_q_fwd_share_pct_worst = $&qesd_share_worst
let cmw = cm_worst*1e3
echo pin_cm_closed_mv_worst = $&cmw
.endc
.end
