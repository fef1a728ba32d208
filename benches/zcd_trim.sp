zcd: trip point against trim code, and settling in calibration
* One zcd (models tt, no mismatch), inputs at common mode 0 V: INP = +vd/2, INN = -vd/2,
* each through 10 ohm. For every code 0..31 a dc sweep of vd (0.1 mV steps, OUT crossing
* VCTL/2) gives the trip point. Then CAL = 1 (inputs tied to VSS inside the comparator)
* and the code steps every 1 us, as the calibration search does: 0, 31, c_lo, c_hi, c_lo,
* where c_lo is the last code with its trip point below 0 and c_hi the next one.
* Figures:
*   trip_mv_codeN        trip point at code N (N = 0, 8, 15, 16, 24, 31)
*   lsb_mv               (trip(31) - trip(0)) / 31
*   lsb_min_mv, lsb_max_mv  smallest and largest step between adjacent codes
*   monotonic            1 when the trip point rises at every code step 0..31
*   cal_code             c_hi, the code the search ends on at this sample
*   cal_residual_lo_mv, cal_residual_hi_mv  trip(c_lo), trip(c_hi): what is left to trim
*   t_cal_settle_ns      longest time from a code change to OUT settled (CAL = 1)
*   cal_out_ok           1 when OUT ends each 1 us step at the sign the trip point gives
* The bias sink is the bench's stand-in for the bias block: 1 uA from IB to VSS.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gates.spice
.include ../ip/zcd.spice
.param vdd=1.8
.temp 27
.csparam vhalf={vdd/2}
.csparam vsup={vdd}

VDD vctl 0 {vdd}
VEN en 0 {vdd}
VCAL cal_s 0 0
RCAL cal_s cal 1k
VT4 t4_s 0 0
VT3 t3_s 0 0
VT2 t2_s 0 0
VT1 t1_s 0 0
VT0 t0_s 0 0
* trim bits through 1 kohm, as from a logic output
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k
Vvd vd 0 0
EP inp_s 0 vd 0 0.5
EN inn_s 0 vd 0 -0.5
RP inp_s inp 10
RN inn_s inn 10
CP inp 0 3p
CN inn 0 3p
IIB ib 0 1u
XDUT inp inn out en cal t4 t3 t2 t1 t0 ib vctl 0 zcd
CL out 0 50f

.control
set num_threads=1
let vstart = -0.03
let vstop = 0.03
let trips = vector(32)*0
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter VT4 dc = b4*vsup
  alter VT3 dc = b3*vsup
  alter VT2 dc = b2*vsup
  alter VT1 dc = b1*vsup
  alter VT0 dc = b0*vsup
  dc Vvd -0.03 0.03 0.0001
  let npts = length(v(vd))
  * OUT is low below the trip point and high above: count the points above VCTL/2
  let nabove = mean(v(out) gt vhalf)*npts
  if nabove < 0.5
    echo trip_not_found = 1
  end
  if nabove > npts - 0.5
    echo trip_not_found = 1
  end
  let trips[code] = vstart + (npts - nabove)*(vstop - vstart)/(npts - 1)
  let code = code + 1
end
foreach c 0 8 15 16 24 31
  let m = trips[$c]*1000
  echo trip_mv_code$c = $&m
end
let lsb_mv = (trips[31] - trips[0])/31*1000
let mono = 1
let dmin = 1
let dmax = 0
let clo = -1
let c = 1
while c < 32
  let d = trips[c] - trips[c-1]
  if d <= 0
    let mono = 0
  end
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let c = c + 1
end
let c = 0
while c < 31
  if trips[c] < 0
    let clo = c
  end
  let c = c + 1
end
let lsb_min_mv = dmin*1000
let lsb_max_mv = dmax*1000
echo lsb_mv = $&lsb_mv
echo lsb_min_mv = $&lsb_min_mv
echo lsb_max_mv = $&lsb_max_mv
echo monotonic = $&mono
if clo < 0
  echo cal_code_found = 0
  let clo = 0
end
let chi = clo + 1
let rlo = trips[clo]*1000
let rhi = trips[chi]*1000
echo cal_code = $&chi
echo cal_residual_lo_mv = $&rlo
echo cal_residual_hi_mv = $&rhi

* calibration: CAL = 1, vd = 0; OUT must be 1 when the code's trip point is below 0.
* Vectors of the dc plots are not seen from the transient plot: keep what the transient
* needs in variables.
alter Vvd dc = 0
alter VCAL dc = $&vsup
let code = 0
let b4 = floor(code/16)*vsup
let b3 = (floor(code/8) - 2*floor(code/16))*vsup
let b2 = (floor(code/4) - 2*floor(code/8))*vsup
let b1 = (floor(code/2) - 2*floor(code/4))*vsup
let b0 = (code - 2*floor(code/2))*vsup
set b0_0 = "$&b0"
set b1_0 = "$&b1"
set b2_0 = "$&b2"
set b3_0 = "$&b3"
set b4_0 = "$&b4"
let w = trips[0] lt 0
set want_0 = "$&w"
let code = 31
let b4 = floor(code/16)*vsup
let b3 = (floor(code/8) - 2*floor(code/16))*vsup
let b2 = (floor(code/4) - 2*floor(code/8))*vsup
let b1 = (floor(code/2) - 2*floor(code/4))*vsup
let b0 = (code - 2*floor(code/2))*vsup
set b0_1 = "$&b0"
set b1_1 = "$&b1"
set b2_1 = "$&b2"
set b3_1 = "$&b3"
set b4_1 = "$&b4"
let w = trips[31] lt 0
set want_1 = "$&w"
let code = clo
let b4 = floor(code/16)*vsup
let b3 = (floor(code/8) - 2*floor(code/16))*vsup
let b2 = (floor(code/4) - 2*floor(code/8))*vsup
let b1 = (floor(code/2) - 2*floor(code/4))*vsup
let b0 = (code - 2*floor(code/2))*vsup
set b0_2 = "$&b0"
set b1_2 = "$&b1"
set b2_2 = "$&b2"
set b3_2 = "$&b3"
set b4_2 = "$&b4"
let w = trips[clo] lt 0
set want_2 = "$&w"
let code = chi
let b4 = floor(code/16)*vsup
let b3 = (floor(code/8) - 2*floor(code/16))*vsup
let b2 = (floor(code/4) - 2*floor(code/8))*vsup
let b1 = (floor(code/2) - 2*floor(code/4))*vsup
let b0 = (code - 2*floor(code/2))*vsup
set b0_3 = "$&b0"
set b1_3 = "$&b1"
set b2_3 = "$&b2"
set b3_3 = "$&b3"
set b4_3 = "$&b4"
let w = trips[chi] lt 0
set want_3 = "$&w"
let code = clo
let b4 = floor(code/16)*vsup
let b3 = (floor(code/8) - 2*floor(code/16))*vsup
let b2 = (floor(code/4) - 2*floor(code/8))*vsup
let b1 = (floor(code/2) - 2*floor(code/4))*vsup
let b0 = (code - 2*floor(code/2))*vsup
set b0_4 = "$&b0"
set b1_4 = "$&b1"
set b2_4 = "$&b2"
set b3_4 = "$&b3"
set b4_4 = "$&b4"
let w = trips[clo] lt 0
set want_4 = "$&w"
alter VT4 dc = $b4_0
alter VT3 dc = $b3_0
alter VT2 dc = $b2_0
alter VT1 dc = $b1_0
alter VT0 dc = $b0_0
stop when time = 1u
stop when time = 2u
stop when time = 3u
stop when time = 4u
* one transient, the code changed at each 1 us stop; the bits switch through 1 kohm
tran 1n 5u
let last = v(out)[length(v(out))-1] gt vhalf
set got_0 = "$&last"
alter VT4 dc = $b4_1
alter VT3 dc = $b3_1
alter VT2 dc = $b2_1
alter VT1 dc = $b1_1
alter VT0 dc = $b0_1
resume
let last = v(out)[length(v(out))-1] gt vhalf
set got_1 = "$&last"
alter VT4 dc = $b4_2
alter VT3 dc = $b3_2
alter VT2 dc = $b2_2
alter VT1 dc = $b1_2
alter VT0 dc = $b0_2
resume
let last = v(out)[length(v(out))-1] gt vhalf
set got_2 = "$&last"
alter VT4 dc = $b4_3
alter VT3 dc = $b3_3
alter VT2 dc = $b2_3
alter VT1 dc = $b1_3
alter VT0 dc = $b0_3
resume
let last = v(out)[length(v(out))-1] gt vhalf
set got_3 = "$&last"
alter VT4 dc = $b4_4
alter VT3 dc = $b3_4
alter VT2 dc = $b2_4
alter VT1 dc = $b1_4
alter VT0 dc = $b0_4
resume
let last = v(out)[length(v(out))-1] gt vhalf
set got_4 = "$&last"
let calok = 1
if $got_0 != $want_0
  let calok = 0
end
if $got_1 != $want_1
  let calok = 0
end
if $got_2 != $want_2
  let calok = 0
end
if $got_3 != $want_3
  let calok = 0
end
if $got_4 != $want_4
  let calok = 0
end
* settling: last crossing of VCTL/2 in each 1 us step after its code change; every
* step of the sequence changes OUT's sign, so each must have one
let tsettle = 0
meas tran tc1 when v(out)=$&vhalf cross=LAST from=1u to=2u
meas tran tc2 when v(out)=$&vhalf cross=LAST from=2u to=3u
meas tran tc3 when v(out)=$&vhalf cross=LAST from=3u to=4u
meas tran tc4 when v(out)=$&vhalf cross=LAST from=4u to=5u
let ts = vector(4)
let ts[0] = tc1 - 1u
let ts[1] = tc2 - 2u
let ts[2] = tc3 - 3u
let ts[3] = tc4 - 4u
let t_cal_settle_ns = vecmax(ts)*1e9
echo t_cal_settle_ns = $&t_cal_settle_ns
echo cal_out_ok = $&calok
.endc
.end
