* broadcoil: top level of the Broadcoil inductive power receiver.
*
* Pins: LA, LB    coil and resonant capacitor (the series tank closes through S_R)
*       VBAT      power output into the storage rail
*       VCTL      control supply (vBAT outside), VSS ground
*       IBIAS     1 uA reference current in
*       CLK       1 MHz clock for the calibration logic and the window's timer trim
*       EN        enable; low: S_R closed, diodes off, comparators off
*       N1        strap: 0 = a window every third vC peak (the design), 1 = every peak
*       CAL_DONE  calibration finished; TRIM_S/A/B[4:0] the three comparators' trim codes
*
* The logic (cal_sar and the window's state logic, SystemVerilog under rtl/broadcoil_logic.sv)
* runs in ngspice through one d_cosim instance; the bench supplies the model line
* `.model logic_cosim d_cosim simulation="ivlng" sim_args=[...]` and the bridge models bc_adc
* (threshold vBAT/2, in_low = in_high) and bc_dac (0 / vBAT). Everything else is transistors,
* in the leaf blocks named below.
*
* Wire loads are estimates until the top is drawn (Rw*, Cw*): the pin straps are wide top
* metal (20 mohm, 0.5 pF a pin), the S_R gate net is 1 ohm and 0.2 pF, logic nets 5 fF.
.subckt broadcoil LA LB VBAT VCTL VSS IBIAS CLK EN N1 CAL_DONE
+ TRIM_S4 TRIM_S3 TRIM_S2 TRIM_S1 TRIM_S0
+ TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+ TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0

* ---- logic (d_cosim): cal_sar and the window's state logic under one top ----------------
* rtl/broadcoil_logic.sv. Inputs CLK, EN, CMP[2:0] = {zcd_b, zcd_a, zcd_s}, the window's
* calibration ramp TF, then the window's EPG, ZS0, P8B, TMO, TEND and the strap N1; outputs the
* comparators' trim codes, the window's timer trim T_W[4:0], CAL, DONE, the armed side and HD
* (hold-off done, for the benches). Vectors are listed MSB first.
alog_in [clk_i EN zb za zs tf epg zs0 p8b tmo tend N1]
+ [d_clk d_en d_zb d_za d_zs d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1] bc_adc
alog [d_clk d_en d_zb d_za d_zs d_tf d_epg d_zs0 d_p8b d_tmo d_tend d_n1]
+ [d_s4 d_s3 d_s2 d_s1 d_s0 d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd] logic_cosim
alog_out [d_s4 d_s3 d_s2 d_s1 d_s0 d_a4 d_a3 d_a2 d_a1 d_a0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_w4 d_w3 d_w2 d_w1 d_w0 d_cal d_done d_arma d_armb d_hd]
+ [TRIM_S4 TRIM_S3 TRIM_S2 TRIM_S1 TRIM_S0 TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+  TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 tw4 tw3 tw2 tw1 tw0 cal CAL_DONE arml_a arml_b hd]
+ bc_dac

* ---- clock input buffer -------------------------------------------------------------------
* Two inverters square the pin's edge (2 ns through the bench's 50 ohm) before the logic and the
* window's calibration ramp take it, so both see one sharp edge. Without it, with the pin
* feeding both directly, d_cosim reported two time reversals at CLK edges at ss_hot (ngspice
* stepping back after the logic had advanced), which void the run; with it, none (failure log).
* first stage minimum: the pin sees one gate; second at 2x: it drives the logic's bridge, the
* window's CLK inverter and their wire (a few fF)
XCKI1 CLK clk_b VCTL VSS bc_inv
XCKI2 clk_b clk_i VCTL VSS bc_inv wn=0.84 wp=1.68

* ---- bias ---------------------------------------------------------------------------------
xbias IBIAS EN ib_s ib_a ib_b ib_w VCTL VSS bias

* ---- comparators ---------------------------------------------------------------------------
* zcd_s across S_R: high while the current flows LA -> LB; its edges are the vC peaks.
xzs la_s lb_s zs EN cal TRIM_S4 TRIM_S3 TRIM_S2 TRIM_S1 TRIM_S0 ib_s VCTL VSS zcd
* zcd_a: across S_R, high while the current flows LA -> LB; its trip two codes up in service
* (the logic), so it reads 1 at the end of T_q only above the window's current floor, and
* pfet A may conduct. Across S_R, not one pin against VSS: a pin alone also carries the pins'
* common mode (failure log).
* All three comparators are enabled by EN together, so their trim DACs settle from EN on before
* the search's first decision (the offset bench enables its comparator the same way).
xza la_s lb_s za EN cal TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0 ib_a VCTL VSS zcd
* zcd_b: the mirror, for pfet B.
xzb lb_s la_s zb EN cal TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 ib_b VCTL VSS zcd

* ---- window timer -------------------------------------------------------------------------
* its state logic is in the logic top above (EPG, ZS0, P8B, TMO, TEND in; ARML_A, ARML_B out);
* its timer current is trimmed against CLK during calibration (CAL, TW4..TW0 in; TF out)
* T_q = T/4 - tau/2 - delays (architecture, control law) with the drawn comparator's delays:
* zcd_s extracted trips its slow crossing about 35 ns later than its schematic, which put the
* windows' centre 36 ns after the free current peak at tt with T_q = 200 ns (efficiency 73.8
* against 76.2 %); 165 ns centred them at tt (-0.1 ns, 76.0 %; failure log). 163 ns: the same
* opening, after the edge pulse was moved 2 ns later (the window block's own default 198).
xwin zs CAL_DONE open cut arml_a arml_b arm_a arm_b epg zs0 p8b tmo tend za zb zca zcb
+ clk_i cal tw4 tw3 tw2 tw1 tw0 tf ib_w VCTL VSS window tq_ns=163

* ---- S_R: latch, driver, switch ------------------------------------------------------------
xlat cut open EN q VCTL VSS sr_latch
xdrv q g_drv m pga pgb goff VCTL VSS sr_driver
xsw la_p lb_p g m VSS sr_switch

* ---- bridge ---------------------------------------------------------------------------------
xgp la_p lb_p VSS ground_pair
xcl la_p lb_p g VSS cm_clamp
* ZC of each diode: its comparator through the window's floor gates
xda la_p VBAT arm_a zca goff cut pga VCTL VSS active_diode
xdb lb_p VBAT arm_b zcb goff cut pgb VCTL VSS active_diode

* ---- pads' ESD on the coil pins (ip/esd.spice) -----------------------------------------------
* In the netlist at the strap's inner end: at the pad the diodes' capacitance and the 20 mohm
* strap made a 10 fs time constant that stopped the run (failure log); the strap's 20 mohm
* between the two places is 0.5 mV at 24 mA. The rail clamp from VBAT to VSS that takes the
* VBAT diodes' current in a strike is not in this netlist.
xesa la_p VBAT VSS esd
xesb lb_p VBAT VSS esd

* ---- estimated wire loads --------------------------------------------------------------------
* Pin straps from the pads to the power devices.
RwLA LA la_p 0.02
RwLB LB lb_p 0.02
CwLA la_p VSS 0.5p
CwLB lb_p VSS 0.5p
* Kelvin sense lines from the power devices to the comparators (no load current flows).
RwSA la_p la_s 2
RwSB lb_p lb_s 2
CwSA la_s VSS 20f
CwSB lb_s VSS 20f
* S_R gate net, driver to the switch's gate fingers.
RwG g_drv g 1
CwG g VSS 0.2p
* Logic nets between blocks.
Cwzs zs VSS 5f
Cwopen open VSS 5f
Cwcut cut VSS 5f
Cwq q VSS 5f
* Window to logic: a standard cell's input and a short wire each.
Cwepg epg VSS 5f
Cwzs0 zs0 VSS 5f
Cwp8b p8b VSS 5f
Cwtmo tmo VSS 5f
Cwtend tend VSS 5f
Cwtf tf VSS 5f

* ---- decoupling of VBAT and VCTL (ip/supply_decap.spice): 1.0 nF on VBAT through 2 ohm;
* 108 pF on VCTL for the ~30 pC that S_R's gate takes at each closing, and 432 pF through 3 ohm
* damping it; both damped against the package.
xdec VBAT VCTL VSS supply_decap
.ends broadcoil
