sr_switch with sr_driver: on-resistance, drive charge per open-close cycle, gate edges
* Corner: change the three lines below (tt 1.8 V 27 C; ss 1.62 V -20/85 C; ff 1.98 V 85 C).
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../ip/gates.spice
.include ../ip/sr_switch.spice
.include ../ip/sr_driver.spice

* Supplies. VCTL has its own source so the driver's charge is measured alone.
Vctl vctl 0 {vdd}

* Pins: LA 10 mV above LB; the ammeters give the switch current (R_on = 10 mV / I).
Vla la 0 0.01
Vlb lb 0 0

* IN: a pulse source through 1 kohm into a small inverter (real edges).
* The source is high 200 ns to 300 ns, so IN = 0 (S_R open) for those 100 ns.
Vin sin 0 pulse(0 {vdd} 200n 1n 1n 100n 10u)
Rin sin sin_r 1k
Xin sin_r in vctl 0 bc_inv
* PGA = PGB = 1 (both pfet gates off) from inverters with grounded inputs.
Xpga 0 pga vctl 0 bc_inv
Xpgb 0 pgb vctl 0 bc_inv

XDRV in g m pga pgb goff vctl 0 sr_driver
XSW la lb g m 0 sr_switch
* GOFF load: one nand3 input, as in the diode driver.
Xgl goff vctl vctl gl vctl 0 bc_nand3

.save v(g) v(m) v(goff) v(in) v(vctl) i(vctl) i(vla)
.tran 10p 500n 0 0.5n

.control
set num_threads=1
run
let vdd = v(vctl)[0]
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd
* On-resistance LA-LB with S_R closed, 10 ns before the window.
meas tran ila find i(vla) at=190n
* Gate edges (10 % to 90 % of its swing), delays from IN to G (50 %), GOFF after G at 0.4 V.
meas tran vg_lo find v(g) at=290n
let vlo10 = vg_lo + 0.1*(vdd-vg_lo)
let vlo90 = vg_lo + 0.9*(vdd-vg_lo)
meas tran tf_g trig v(g) val=$&vlo90 fall=1 targ v(g) val=$&vlo10 fall=1
meas tran tr_g trig v(g) val=$&vlo10 rise=1 targ v(g) val=$&vlo90 rise=1
meas tran td_off trig v(in) val=$&v50 fall=1 targ v(g) val=$&v50 fall=1
meas tran td_on trig v(in) val=$&v50 rise=1 targ v(g) val=$&v50 rise=1
meas tran t_goff trig v(g) val=0.4 fall=1 targ v(goff) val=$&v50 rise=1
* Charge from VCTL over one open-close cycle (150 ns to 450 ns), less idle (0 to 150 ns).
meas tran q_cyc integ i(vctl) from=150n to=450n
meas tran q_idle integ i(vctl) from=0 to=150n
meas tran vm_open find v(m) at=290n
* A figure is printed only when its measure found its event.
let ron = -0.01/ila
echo ron_sr_ohm = $&ron
let q_pc = -(q_cyc - 2*q_idle)*1e12
let i_idle_na = -q_idle/150n*1e9
echo q_drive_pc = $&q_pc
* Against the kit figure for S_R's gate: 2 x 7000 um x 2.3 fC/um from 0 to 1.8 V, scaled to vdd.
let q_gate_pc = 2*7000*2.3e-3*vdd/1.8
let q_ratio = q_pc/q_gate_pc
echo q_drive_over_cgv = $&q_ratio
echo i_idle_na = $&i_idle_na
let tfg = tf_g*1e9
let trg = tr_g*1e9
let tdoff = td_off*1e9
let tdon = td_on*1e9
let tgoff = t_goff*1e9
echo tf_g_ns = $&tfg
echo tr_g_ns = $&trg
echo td_off_ns = $&tdoff
echo td_on_ns = $&tdon
echo t_goff_ns = $&tgoff
echo vg_open_v = $&vg_lo
echo vm_open_v = $&vm_open
.endc
.end
