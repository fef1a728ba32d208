zcd: trip point against trim code, and the calibration search
* One zcd (models tt, no mismatch), inputs at common mode 0 V: INP = +vd/2, INN = -vd/2,
* each through 10 ohm. First, with CAL = 1 (inputs tied to VSS inside the comparator), one
* transient in 1 us steps: code 0, code 31, then the five decisions of the calibration
* search (MSB first; a trial bit is kept while OUT reads 1), then code 31, the code found
* (c) and c + 1. Then, with CAL = 0, for every code 0..31 a dc sweep of vd (0.1 mV steps,
* OUT crossing VCTL/2) gives the trip point in use. The half unit that CAL steers puts the
* trip point in use half an LSB above the one the search sees, so the search's code leaves
* a residual trip point in use within about +-0.5 LSB.
* Figures:
*   trip_mv_codeN        trip point in use at code N (N = 0, 8, 15, 16, 24, 31)
*   lsb_mv               (trip(31) - trip(0)) / 31
*   lsb_min_mv, lsb_max_mv  smallest and largest step between adjacent codes
*   monotonic            1 when the trip point rises at every code step 0..31
*   cal_code             c, the code the search (CAL = 1) ends on
*   cal_residual_mv      trip(c) in use: what is left after the trim
*   cal_residual_lsb     the same in LSB (lsb_mv)
*   cal_residual_next_mv trip(c + 1) in use: the search's zero lies between the two
*   t_cal_settle_ns      longest time from a code change to OUT settled (CAL = 1), over
*                        the steps 0 -> 31, 31 -> c and c -> c + 1
*   cal_out_ok           1 when OUT (CAL = 1) reads 1 at codes 0 and c and 0 at codes 31
*                        and c + 1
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
* ---- calibration search, CAL = 1, vd = 0: one transient, the code changed at each
* 1 us stop (the bits switch through 1 kohm). Its vectors live in the transient plot.
alter VCAL dc = $&vsup
stop when time = 1u
stop when time = 2u
stop when time = 3u
stop when time = 4u
stop when time = 5u
stop when time = 6u
stop when time = 7u
stop when time = 8u
stop when time = 9u
* 0 - 1 us: code 0
tran 1n 10u
let o_code0 = v(out)[length(v(out))-1] gt vhalf
* 1 - 2 us: code 31
alter VT4 dc = $&vsup
alter VT3 dc = $&vsup
alter VT2 dc = $&vsup
alter VT1 dc = $&vsup
alter VT0 dc = $&vsup
resume
let o_code31 = v(out)[length(v(out))-1] gt vhalf
* 2 - 7 us: the search; ptr is the bit under trial
let kept = 0
let ptr = 16
while ptr > 0.5
  let trial = kept + ptr
  let b4 = floor(trial/16)*vsup
  let b3 = (floor(trial/8) - 2*floor(trial/16))*vsup
  let b2 = (floor(trial/4) - 2*floor(trial/8))*vsup
  let b1 = (floor(trial/2) - 2*floor(trial/4))*vsup
  let b0 = (trial - 2*floor(trial/2))*vsup
  alter VT4 dc = b4
  alter VT3 dc = b3
  alter VT2 dc = b2
  alter VT1 dc = b1
  alter VT0 dc = b0
  resume
  if v(out)[length(v(out))-1] gt vhalf
    let kept = trial
  end
  let ptr = floor(ptr/2)
end
let cc = kept
let cn = kept + 1
let at_top = 0
if cn > 31
  let cn = 31
  let at_top = 1
end
set cal_c = "$&cc"
set cal_n = "$&cn"
* 7 - 8 us: code 31 again, 8 - 9 us: code c, 9 - 10 us: code c + 1
alter VT4 dc = $&vsup
alter VT3 dc = $&vsup
alter VT2 dc = $&vsup
alter VT1 dc = $&vsup
alter VT0 dc = $&vsup
resume
let b4 = floor(cc/16)*vsup
let b3 = (floor(cc/8) - 2*floor(cc/16))*vsup
let b2 = (floor(cc/4) - 2*floor(cc/8))*vsup
let b1 = (floor(cc/2) - 2*floor(cc/4))*vsup
let b0 = (cc - 2*floor(cc/2))*vsup
alter VT4 dc = b4
alter VT3 dc = b3
alter VT2 dc = b2
alter VT1 dc = b1
alter VT0 dc = b0
resume
let o_codec = v(out)[length(v(out))-1] gt vhalf
let b4 = floor(cn/16)*vsup
let b3 = (floor(cn/8) - 2*floor(cn/16))*vsup
let b2 = (floor(cn/4) - 2*floor(cn/8))*vsup
let b1 = (floor(cn/2) - 2*floor(cn/4))*vsup
let b0 = (cn - 2*floor(cn/2))*vsup
alter VT4 dc = b4
alter VT3 dc = b3
alter VT2 dc = b2
alter VT1 dc = b1
alter VT0 dc = b0
resume
let o_coden = v(out)[length(v(out))-1] gt vhalf
let calok = 1
if o_code0 = 0
  let calok = 0
end
if o_code31 = 1
  let calok = 0
end
if o_codec = 0
  let calok = 0
end
if at_top = 0
  if o_coden = 1
    let calok = 0
  end
end
echo cal_code = $&cc
echo cal_out_ok = $&calok
* settling: last crossing of VCTL/2 in each 1 us step after its code change; each of
* these steps changes OUT's sign when cal_out_ok = 1, and each crossing must fall inside
* its own step
if calok = 1
  meas tran tc1 when v(out)=$&vhalf cross=LAST from=1u to=2u
  meas tran tc8 when v(out)=$&vhalf cross=LAST from=8u to=9u
  let ts = vector(3)
  let ts[0] = tc1 - 1u
  let ts[1] = tc8 - 8u
  let ts[2] = 0
  if at_top = 0
    meas tran tc9 when v(out)=$&vhalf cross=LAST from=9u to=10u
    let ts[2] = tc9 - 9u
  end
  let t_cal_settle_ns = vecmax(ts)*1e9
  if vecmin(ts) < 0
    echo settle_event_not_found = 1
  end
  echo t_cal_settle_ns = $&t_cal_settle_ns
else
  echo settle_not_measured = 1
end

* ---- trip point in use against code, CAL = 0 --------------------------------------
* the stops belong to the transient; vectors made in the const plot are seen from every
* dc plot
delete all
setplot const
alter VCAL dc = 0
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
let lsb_min_mv = dmin*1000
let lsb_max_mv = dmax*1000
echo lsb_mv = $&lsb_mv
echo lsb_min_mv = $&lsb_min_mv
echo lsb_max_mv = $&lsb_max_mv
echo monotonic = $&mono
let res = trips[$cal_c]*1000
let resn = trips[$cal_n]*1000
let resl = res/lsb_mv
echo cal_residual_mv = $&res
echo cal_residual_lsb = $&resl
echo cal_residual_next_mv = $&resn
.endc
.end
