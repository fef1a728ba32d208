ground_pair: on-resistance of the conducting nfet and off-leakage of the other, at the corner
* Corner: change the three lines below (tt 1.8 V 27 C; ss 1.62 V -20/85 C; ff 1.98 V 85 C).
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../ip/ground_pair.spice

* Inside a window on side A: LA at vBAT (the gate of MGB), LB 20 mV off VSS, as the loop
* current returns through MGB. The ammeter on LB gives R_on of MGB (20 mV / I); the one on
* LA the off-leakage of MGA (drain at vBAT, gate at LB).
Vla la 0 {vdd}
Vlb lb 0 0.02
XGP la lb 0 ground_pair

.control
set num_threads=1
op
* The source delivers the drain current of MGB out of its + terminal, so i(vlb) < 0.
let ron = -0.02/i(vlb)
let leak_ua = -i(vla)*1e6
echo ron_gpair_ohm = $&ron
echo leak_off_ua = $&leak_ua
.endc
.end
