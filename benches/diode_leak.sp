active_diode off-leakage from VBAT into a grounded pin, and its share of the delivered charge
* Corner of record: ff, 1.98 V, 85 C (ff_hot). Other corners: change the three lines below.
.param vdd=1.98
.temp 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff

.include ../ip/gates.spice
.include ../ip/active_diode.spice

* Delivered charge per window period: about 24 mA x 31 ns per 1.5 us.
.param qdel=744p
.param tper=1.5u

Vbat vbat 0 {vdd}
Vctl vctl 0 {vdd}
* Pin held at 0 V (S_R closed, clamp on); the ammeter takes what the pin receives.
Vpin pin 0 0

* Off state: ARM = ZC = GOFF = 0, CUT = 1, each from a small inverter (real drivers).
Xarm vctl arm vctl 0 bc_inv
Xzc vctl zc vctl 0 bc_inv
Xgoff vctl goff vctl 0 bc_inv
Xcut 0 cut vctl 0 bc_inv
XD pin vbat arm zc goff cut pgoff vctl 0 active_diode
* PGOFF load: one input of the driver's nand3.
Xl pgoff vctl vctl pl vctl 0 bc_nand3

.save v(vctl) i(vbat) i(vpin) i(vctl) v(pgoff) v(xd.pg) v(xd.nw)
.tran 1n 2u

.control
set num_threads=1
run
let vdd = v(vctl)[0]
* Currents averaged over the second microsecond (settled).
meas tran ibat avg i(vbat) from=1u to=2u
meas tran ipin avg i(vpin) from=1u to=2u
meas tran ictl avg i(vctl) from=1u to=2u
meas tran pgoff_v find v(pgoff) at=2u
meas tran pg_v find v(xd.pg) at=2u
meas tran nw_v find v(xd.nw) at=2u
let leak_na = -ibat*1e9
let pin_na = ipin*1e9
let ctl_na = -ictl*1e9
let share = -ibat*1.5e-6/744e-12*100
echo leak_vbat_na = $&leak_na
echo leak_into_pin_na = $&pin_na
echo i_vctl_na = $&ctl_na
echo leak_share_pct = $&share
echo pgoff_v = $&pgoff_v
echo gate_v = $&pg_v
echo nwell_v = $&nw_v
.endc
.end
