zcd: delay at steps of 20, 100 and 300 mV, on slow ramps, recovery, supply and pin currents
* One zcd at trim code 16. INP is held at 0 V; INN carries the signal (the zcd_a and
* zcd_b use: INP = VSS, INN = pin), so V(INP) - V(INN) = -V(INN). Each input is driven
* through 10 ohm with 3 pF to VSS, as a bridge pin behind S_R. The signal vrel is taken
* from the trip point at code 16 (found by a dc sweep): V(INN) = -(trip + vrel), so
* vrel > 0 means OUT = 1. Every delay runs from V(INP) - V(INN) crossing the trip point
* to OUT crossing VCTL/2; steps have 0.2 ns edges.
* Figures:
*   trip_mv                    trip point at code 16
*   delay_step_rise_ns, delay_step_fall_ns   vrel -10 mV -> +10 mV and back (20 mV step)
*   delay_rise20_ns, delay_rise100_ns, delay_rise300_ns   vrel -2 mV -> +20, +100, +300 mV:
*                              INN steps from about 0 V to -20, -100, -300 mV, OUT rises
*   delay_back20_ns, delay_back100_ns, delay_back300_ns   the return to -2 mV after each
*                              (INN back to about 0 V after 200 ns below), OUT falls
*   delay_fall20_ns, delay_fall100_ns, delay_fall300_ns   vrel +2 mV -> -20, -100, -300 mV
*                              (INN steps up), OUT falls
*   delay_ramp40_rise_ns, delay_ramp40_fall_ns   40 uV/ns ramps up and down through the trip
*   delay_ramp30_rise_ns, delay_ramp30_fall_ns   30 uV/ns ramps (zcd_s at the crossing)
*   delay_ramp_ns              the largest ramp delay
*   i_on_ua                    mean current from VCTL, EN = 1, OUT = 0 and inputs static
*   i_on1_ua                   the same with OUT = 1
*   i_off_na                   DC current from VCTL, EN = 0 (bias sink left on, the worst case)
*   i_pin_inp_ua, i_pin_inn_ua DC current out of the comparator into INP and into INN at
*                              V(INP) = V(INN) = 0
*   t_en_ns                    EN rising to OUT correct (vrel = +10 mV)
*   i_pin_exc_max_ua           largest current through the INN pin while it is held 35 ns at
*                              VCTL + 0.6 V and at -0.5 V
*   i_vctl_exc_peak_ua         largest supply current during those excursions
*   t_recover_hi_ns, t_recover_lo_ns  pin back near 0 V to OUT correct again

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gates.spice
.include ../ip/zcd.spice
.param vdd=1.8
.temp 27
.csparam vhalf={vdd/2}

VDD vctl 0 {vdd}

* bias block stand-in: a 1 uA sink at IB, an nfet output like the bias block's (W=4 L=8)
VREFS vref 0 {vdd}
IREF vref nref 1u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIB  ib   nref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EN: on at 50 ns; 1 kohm source, 1 ns edge
VEN en_p 0 PWL(0 0 50n 0 51n {vdd})
* VENDC holds EN high for the operating point and the dc sweep, 0 in the transient
VENDC en_s en_p {vdd}
REN en_s en 1k
VCAL cal 0 0
* code 16
VT4 t4 0 {vdd}
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

VINP inp_s 0 0
RINP inp_s inp 10
CINP inp 0 3p
VOFF inn_s inn_r 0
* vrel (each level held 200 ns, 0.2 ns edges):
*  0.0 us +10 mV (EN rises at 50 ns: OUT must rise)
*  1.0 us -10 mV, 1.2 us +10 mV             20 mV steps
*  1.4 us -2 mV, 1.6 us +20 mV, 1.8 us -2 mV, 2.0 us +100 mV, 2.2 us -2 mV,
*  2.4 us +300 mV, 2.6 us -2 mV             INN steps down and back
*  2.8 us +2 mV, 3.0 us -20 mV, 3.2 us +2 mV, 3.4 us -100 mV, 3.6 us +2 mV,
*  3.8 us -300 mV, 4.0 us +2 mV             INN steps up and back
*  4.2 us -4 mV, 4.3-4.5 us ramp to +4 mV (40 uV/ns), 4.7-4.9 us ramp to -4 mV
*  5.0-5.2667 us ramp to +4 mV (30 uV/ns), 5.5-5.7667 us ramp to -4 mV
*  5.9 us +10 mV; 6.0 us INN to VCTL + 0.6 V for 35 ns (1 ns edges), back to +10 mV
*  (OUT must return to 1); 6.3 us -10 mV; 6.4 us INN to -0.5 V for 35 ns, back to -10 mV
VREL 0 inn_r PWL(0 0 10n 10m 1.0u 10m 1.0002u -10m 1.2u -10m 1.2002u 10m
+ 1.4u 10m 1.4002u -2m 1.6u -2m 1.6002u 20m 1.8u 20m 1.8002u -2m 2.0u -2m 2.0002u 100m
+ 2.2u 100m 2.2002u -2m 2.4u -2m 2.4002u 300m 2.6u 300m 2.6002u -2m
+ 2.8u -2m 2.8002u 2m 3.0u 2m 3.0002u -20m 3.2u -20m 3.2002u 2m 3.4u 2m 3.4002u -100m
+ 3.6u -100m 3.6002u 2m 3.8u 2m 3.8002u -300m 4.0u -300m 4.0002u 2m
+ 4.2u 2m 4.2002u -4m 4.3u -4m 4.5u 4m 4.7u 4m 4.9u -4m
+ 5.0u -4m 5.26667u 4m 5.5u 4m 5.76667u -4m
+ 5.9u -4m 5.9002u 10m 6.0u 10m 6.001u {-vdd-0.6} 6.035u {-vdd-0.6} 6.036u 10m
+ 6.3u 10m 6.3002u -10m 6.4u -10m 6.401u 0.5 6.435u 0.5 6.436u -10m)
RINN inn_s inn 10
CINN inn 0 3p

* VPIN measures the current into the comparator's INN pin alone (not the pin capacitance)
VPIN inn inn_d 0
XDUT inp inn_d out en cal t4 t3 t2 t1 t0 ib vctl 0 zcd
* next stage: about 50 fF
CL out 0 50f
.save v(inp) v(inn) v(out) i(vdd) i(vpin) i(vinp)

.control
set num_threads=1
* pin currents at V(INP) = V(INN) = 0
op
let i_pin_inp_ua = i(vinp)*1e6
let i_pin_inn_ua = -i(vpin)*1e6
echo i_pin_inp_ua = $&i_pin_inp_ua
echo i_pin_inn_ua = $&i_pin_inn_ua
* trip point at code 16; the sweep moves INN: V(INP) - V(INN) = -VOFF
dc VOFF -0.03 0.03 0.0001
meas dc vt when v(out)=$&vhalf cross=1
if vt = 0
  echo trip_not_found = 1
  quit 1
end
let vtrip = -vt
let trip_mv = vtrip*1000
set vtrip = $&vtrip
echo trip_mv = $&trip_mv
alter VOFF dc = -$vtrip
alter VENDC dc = 0
tran 0.1n 6.6u 0 0.2n
let vd = v(inp) - v(inn)
let allfound = 1
* a failed measure keeps an old value: each OUT edge is searched only inside its own
* 200 to 500 ns slot and must come after the input crossing
meas tran ti_step_fall when vd=$vtrip fall=1 from=1.0u to=1.2u
meas tran to_step_fall when v(out)=$&vhalf fall=1 from=1.0u to=1.2u
if to_step_fall > ti_step_fall
  let delay_step_fall_ns = (to_step_fall - ti_step_fall)*1e9
  echo delay_step_fall_ns = $&delay_step_fall_ns
else
  echo event_not_found_step_fall = 1
  let allfound = 0
end
meas tran ti_step_rise when vd=$vtrip rise=1 from=1.2u to=1.4u
meas tran to_step_rise when v(out)=$&vhalf rise=1 from=1.2u to=1.4u
if to_step_rise > ti_step_rise
  let delay_step_rise_ns = (to_step_rise - ti_step_rise)*1e9
  echo delay_step_rise_ns = $&delay_step_rise_ns
else
  echo event_not_found_step_rise = 1
  let allfound = 0
end
meas tran ti_rise20 when vd=$vtrip rise=1 from=1.6u to=1.8u
meas tran to_rise20 when v(out)=$&vhalf rise=1 from=1.6u to=1.8u
if to_rise20 > ti_rise20
  let delay_rise20_ns = (to_rise20 - ti_rise20)*1e9
  echo delay_rise20_ns = $&delay_rise20_ns
else
  echo event_not_found_rise20 = 1
  let allfound = 0
end
meas tran ti_back20 when vd=$vtrip fall=1 from=1.8u to=2.0u
meas tran to_back20 when v(out)=$&vhalf fall=1 from=1.8u to=2.0u
if to_back20 > ti_back20
  let delay_back20_ns = (to_back20 - ti_back20)*1e9
  echo delay_back20_ns = $&delay_back20_ns
else
  echo event_not_found_back20 = 1
  let allfound = 0
end
meas tran ti_rise100 when vd=$vtrip rise=1 from=2.0u to=2.2u
meas tran to_rise100 when v(out)=$&vhalf rise=1 from=2.0u to=2.2u
if to_rise100 > ti_rise100
  let delay_rise100_ns = (to_rise100 - ti_rise100)*1e9
  echo delay_rise100_ns = $&delay_rise100_ns
else
  echo event_not_found_rise100 = 1
  let allfound = 0
end
meas tran ti_back100 when vd=$vtrip fall=1 from=2.2u to=2.4u
meas tran to_back100 when v(out)=$&vhalf fall=1 from=2.2u to=2.4u
if to_back100 > ti_back100
  let delay_back100_ns = (to_back100 - ti_back100)*1e9
  echo delay_back100_ns = $&delay_back100_ns
else
  echo event_not_found_back100 = 1
  let allfound = 0
end
meas tran ti_rise300 when vd=$vtrip rise=1 from=2.4u to=2.6u
meas tran to_rise300 when v(out)=$&vhalf rise=1 from=2.4u to=2.6u
if to_rise300 > ti_rise300
  let delay_rise300_ns = (to_rise300 - ti_rise300)*1e9
  echo delay_rise300_ns = $&delay_rise300_ns
else
  echo event_not_found_rise300 = 1
  let allfound = 0
end
meas tran ti_back300 when vd=$vtrip fall=1 from=2.6u to=2.8u
meas tran to_back300 when v(out)=$&vhalf fall=1 from=2.6u to=2.8u
if to_back300 > ti_back300
  let delay_back300_ns = (to_back300 - ti_back300)*1e9
  echo delay_back300_ns = $&delay_back300_ns
else
  echo event_not_found_back300 = 1
  let allfound = 0
end
meas tran ti_fall20 when vd=$vtrip fall=1 from=3.0u to=3.2u
meas tran to_fall20 when v(out)=$&vhalf fall=1 from=3.0u to=3.2u
if to_fall20 > ti_fall20
  let delay_fall20_ns = (to_fall20 - ti_fall20)*1e9
  echo delay_fall20_ns = $&delay_fall20_ns
else
  echo event_not_found_fall20 = 1
  let allfound = 0
end
meas tran ti_fall100 when vd=$vtrip fall=1 from=3.4u to=3.6u
meas tran to_fall100 when v(out)=$&vhalf fall=1 from=3.4u to=3.6u
if to_fall100 > ti_fall100
  let delay_fall100_ns = (to_fall100 - ti_fall100)*1e9
  echo delay_fall100_ns = $&delay_fall100_ns
else
  echo event_not_found_fall100 = 1
  let allfound = 0
end
meas tran ti_fall300 when vd=$vtrip fall=1 from=3.8u to=4.0u
meas tran to_fall300 when v(out)=$&vhalf fall=1 from=3.8u to=4.0u
if to_fall300 > ti_fall300
  let delay_fall300_ns = (to_fall300 - ti_fall300)*1e9
  echo delay_fall300_ns = $&delay_fall300_ns
else
  echo event_not_found_fall300 = 1
  let allfound = 0
end
meas tran ti_ramp40_rise when vd=$vtrip rise=1 from=4.3u to=4.7u
meas tran to_ramp40_rise when v(out)=$&vhalf rise=1 from=4.3u to=4.7u
if to_ramp40_rise > ti_ramp40_rise
  let delay_ramp40_rise_ns = (to_ramp40_rise - ti_ramp40_rise)*1e9
  echo delay_ramp40_rise_ns = $&delay_ramp40_rise_ns
else
  echo event_not_found_ramp40_rise = 1
  let allfound = 0
end
meas tran ti_ramp40_fall when vd=$vtrip fall=1 from=4.7u to=5.0u
meas tran to_ramp40_fall when v(out)=$&vhalf fall=1 from=4.7u to=5.0u
if to_ramp40_fall > ti_ramp40_fall
  let delay_ramp40_fall_ns = (to_ramp40_fall - ti_ramp40_fall)*1e9
  echo delay_ramp40_fall_ns = $&delay_ramp40_fall_ns
else
  echo event_not_found_ramp40_fall = 1
  let allfound = 0
end
meas tran ti_ramp30_rise when vd=$vtrip rise=1 from=5.0u to=5.5u
meas tran to_ramp30_rise when v(out)=$&vhalf rise=1 from=5.0u to=5.5u
if to_ramp30_rise > ti_ramp30_rise
  let delay_ramp30_rise_ns = (to_ramp30_rise - ti_ramp30_rise)*1e9
  echo delay_ramp30_rise_ns = $&delay_ramp30_rise_ns
else
  echo event_not_found_ramp30_rise = 1
  let allfound = 0
end
meas tran ti_ramp30_fall when vd=$vtrip fall=1 from=5.5u to=5.9u
meas tran to_ramp30_fall when v(out)=$&vhalf fall=1 from=5.5u to=5.9u
if to_ramp30_fall > ti_ramp30_fall
  let delay_ramp30_fall_ns = (to_ramp30_fall - ti_ramp30_fall)*1e9
  echo delay_ramp30_fall_ns = $&delay_ramp30_fall_ns
else
  echo event_not_found_ramp30_fall = 1
  let allfound = 0
end
let dr = vector(4)
let dr[0] = delay_ramp40_rise_ns
let dr[1] = delay_ramp40_fall_ns
let dr[2] = delay_ramp30_rise_ns
let dr[3] = delay_ramp30_fall_ns
let delay_ramp_ns = vecmax(dr)
echo delay_ramp_ns = $&delay_ramp_ns
meas tran t_en when v(out)=$&vhalf rise=1 from=50n to=1u
meas tran iavg_on0 avg i(vdd) from=1.5u to=1.6u
meas tran iavg_on1 avg i(vdd) from=1.1u to=1.2u
meas tran ipin_hi max i(vpin) from=5.99u to=6.05u
meas tran ipin_lo min i(vpin) from=6.39u to=6.45u
meas tran ivdd_peak min i(vdd) from=5.99u to=6.5u
meas tran t_rec_hi when v(out)=$&vhalf rise=1 from=6.036u to=6.3u
meas tran t_rec_lo when v(out)=$&vhalf fall=1 from=6.436u to=6.6u
if t_en > 1u
  let allfound = 0
end
if t_rec_hi < 6.036u
  let allfound = 0
end
if t_rec_lo < 6.436u
  let allfound = 0
end
echo events_found = $&allfound
let i_on_ua = -iavg_on0*1e6
let i_on1_ua = -iavg_on1*1e6
let t_en_ns = (t_en - 51n)*1e9
let i_pin_exc_max_ua = ipin_hi*1e6
if -ipin_lo > ipin_hi
  let i_pin_exc_max_ua = -ipin_lo*1e6
end
let i_vctl_exc_peak_ua = -ivdd_peak*1e6
let t_recover_hi_ns = (t_rec_hi - 6.036u)*1e9
let t_recover_lo_ns = (t_rec_lo - 6.436u)*1e9
echo i_on_ua = $&i_on_ua
echo i_on1_ua = $&i_on1_ua
echo t_en_ns = $&t_en_ns
echo i_pin_exc_max_ua = $&i_pin_exc_max_ua
echo i_vctl_exc_peak_ua = $&i_vctl_exc_peak_ua
echo t_recover_hi_ns = $&t_recover_hi_ns
echo t_recover_lo_ns = $&t_recover_lo_ns
* leakage with EN = 0 (the sources' value at t = 0), from the operating point
op
let i_off_na = -i(vdd)*1e9
echo i_off_na = $&i_off_na
.endc
.end
