zcd: delay at a 20 mV step and on a 40 uV/ns ramp, supply and pin currents
* One zcd at trim code 16. INP is held at 0 V; INN carries the signal (the zcd_a and
* zcd_b use: INP = VSS, INN = pin), so V(INP) - V(INN) = -V(INN).
* Each input is driven through 10 ohm with 3 pF to VSS, as a bridge pin behind S_R.
* Figures:
*   trip_mv             trip point at code 16 from a dc sweep
*   delay_step_fall_ns  V(INP)-V(INN) steps from trip + 10 mV to trip - 10 mV (0.2 ns edge),
*                       from the input crossing the trip point to OUT crossing VCTL/2
*   delay_step_rise_ns  the reverse step
*   delay_ramp_rise_ns  40 uV/ns ramp up through the trip point, same reference points
*   delay_ramp_fall_ns  40 uV/ns ramp down
*   delay_ramp_ns       the larger of the two ramp delays
*   i_on_ua             mean current from VCTL, EN = 1, inputs static
*   i_off_na            DC current from VCTL, EN = 0 (bias sink left on, the worst case)
*   i_pin_inp_ua, i_pin_inn_ua  DC current out of the comparator into INP and into INN at
*                       V(INP) = V(INN) = 0
*   t_en_ns             EN rising to OUT correct (input held at trip + 10 mV)
*   i_pin_exc_max_ua    largest current through the INN pin while it is held 35 ns at
*                       VCTL + 0.6 V and at -0.5 V
*   i_vctl_exc_peak_ua  largest supply current during those excursions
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

* inputs: INN = -(vtrip + vrel); vtrip is set from the dc sweep, vrel is the test signal
VINP inp_s 0 0
RINP inp_s inp 10
CINP inp 0 3p
VOFF inn_s inn_r 0
* vrel: 0 at the operating point, +10 mV from 10 ns (EN rises at 50 ns: OUT must rise);
* step to -10 mV at 2.0 us (0.2 ns edge), back to +10 mV at 2.2 us; -4 mV at 2.3 us, then
* a 40 uV/ns ramp up from 2.4 us to 2.6 us (+4 mV), hold, ramp down 3.0 us to 3.2 us
* Pin excursions (1 ns edges, 35 ns long): INN to VCTL + 0.6 V from 3.4 us (OUT 0), back to
* +10 mV (OUT must return to 1); INN to -0.5 V from 3.7 us (OUT 1), back to -10 mV (OUT 0)
VREL 0 inn_r PWL(0 0 10n 10m 2.0u 10m 2.0002u -10m 2.2u -10m 2.2002u 10m 2.3u 10m 2.3002u -4m
+ 2.4u -4m 2.6u 4m 3.0u 4m 3.2u -4m 3.3u -4m 3.3002u 10m 3.4u 10m 3.401u {-vdd-0.6}
+ 3.435u {-vdd-0.6} 3.436u 10m 3.6u 10m 3.6002u -10m 3.7u -10m 3.701u 0.5 3.735u 0.5 3.736u -10m)
RINN inn_s inn 10
CINN inn 0 3p

* VPIN measures the current into the comparator's INN pin alone (not the pin capacitance)
VPIN inn inn_d 0
XDUT inp inn_d out en cal t4 t3 t2 t1 t0 ib vctl 0 zcd
* next stage: about 50 fF
CL out 0 50f

.control
set num_threads=1
* pin currents at V(INP) = V(INN) = 0
op
let i_pin_inp_ua = i(vinp)*1e6
let i_pin_inn_ua = -i(vpin)*1e6
echo i_pin_inp_ua = $&i_pin_inp_ua
echo i_pin_inn_ua = $&i_pin_inn_ua
* trip point at code 16 (V(INP) - V(INN) at which OUT crosses VCTL/2);
* the sweep moves INN: V(INP) - V(INN) = -VOFF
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
tran 0.5n 3.9u
* reference crossings of the input: V(INP) - V(INN) = trip when vrel = 0
let vd = v(inp) - v(inn)
meas tran t_in_f when vd=$vtrip fall=1 from=1.9u
meas tran t_out_f when v(out)=$&vhalf fall=1 from=1.9u
meas tran t_in_r when vd=$vtrip rise=1 from=2.1u
meas tran t_out_r when v(out)=$&vhalf rise=1 from=2.1u
meas tran t_in_rr when vd=$vtrip rise=1 from=2.35u
meas tran t_out_rr when v(out)=$&vhalf rise=1 from=2.35u
meas tran t_in_rf when vd=$vtrip fall=1 from=2.9u
meas tran t_out_rf when v(out)=$&vhalf fall=1 from=2.9u
meas tran t_en when v(out)=$&vhalf rise=1 from=50n
meas tran iavg_on avg i(vdd) from=1.5u to=1.95u
* excursions: largest current out of / into the INN pin, recovery after the pin returns
meas tran ipin_hi max i(vpin) from=3.39u to=3.45u
meas tran ipin_lo min i(vpin) from=3.69u to=3.75u
meas tran ivdd_peak min i(vdd) from=3.39u to=3.8u
meas tran t_rec_hi when v(out)=$&vhalf rise=1 from=3.436u
meas tran t_rec_lo when v(out)=$&vhalf fall=1 from=3.736u
* each event must be found before its window closes
let ok = (t_out_f < 2.2u) & (t_out_r < 2.3u) & (t_out_rr < 3.0u) & (t_out_rf < 3.3u) & (t_en < 1.9u) & (t_rec_hi < 3.6u) & (t_rec_lo < 3.9u)
if ok = 0
  echo events_found = 0
end
let delay_step_rise_ns = (t_out_r - t_in_r)*1e9
let delay_step_fall_ns = (t_out_f - t_in_f)*1e9
let delay_ramp_rise_ns = (t_out_rr - t_in_rr)*1e9
let delay_ramp_fall_ns = (t_out_rf - t_in_rf)*1e9
let delay_ramp_ns = delay_ramp_rise_ns
if delay_ramp_fall_ns > delay_ramp_ns
  let delay_ramp_ns = delay_ramp_fall_ns
end
let i_on_ua = -iavg_on*1e6
let t_en_ns = (t_en - 51n)*1e9
let i_pin_exc_max_ua = ipin_hi*1e6
if -ipin_lo > ipin_hi
  let i_pin_exc_max_ua = -ipin_lo*1e6
end
let i_vctl_exc_peak_ua = -ivdd_peak*1e6
let t_recover_hi_ns = (t_rec_hi - 3.436u)*1e9
let t_recover_lo_ns = (t_rec_lo - 3.736u)*1e9
echo delay_step_rise_ns = $&delay_step_rise_ns
echo delay_step_fall_ns = $&delay_step_fall_ns
echo delay_ramp_rise_ns = $&delay_ramp_rise_ns
echo delay_ramp_fall_ns = $&delay_ramp_fall_ns
echo delay_ramp_ns = $&delay_ramp_ns
echo i_on_ua = $&i_on_ua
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
