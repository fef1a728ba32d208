zcd: untrimmed offset over mismatch samples
* 20 zcd instances in one deck, each with its own mismatch draw (models tt_mm, seed 1),
* at trim code 16, driven by one differential source at common mode 0 V (INP = +vd/2,
* INN = -vd/2, 10 ohm each). A dc sweep of vd from -20 to +20 mV (0.2 mV steps) finds each
* instance's trip point (OUT crossing VCTL/2). Figures:
*   offset_mv_sK                     sample K's trip point at code 16 (untrimmed offset)
*   offset_mean_mv, offset_sigma_mv  over the samples
* Each bias sink is the bench's stand-in for the bias block: 1 uA from IB to VSS.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../ip/gates.spice
.include ../ip/zcd.spice
.param vdd=1.8
.temp 27
.csparam vhalf={vdd/2}
.option klu

VDD vctl 0 {vdd}
VEN en 0 {vdd}
* code 16
VT4 t4 0 {vdd}
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
Vvd vd 0 0
EP inp_s 0 vd 0 0.5
EN inn_s 0 vd 0 -0.5
RP inp_s inp 10
RN inn_s inn 10

IIB1 ib1 0 1u
X1 inp inn out1 en 0 t4 t3 t2 t1 t0 ib1 vctl 0 zcd
CL1 out1 0 50f
IIB2 ib2 0 1u
X2 inp inn out2 en 0 t4 t3 t2 t1 t0 ib2 vctl 0 zcd
CL2 out2 0 50f
IIB3 ib3 0 1u
X3 inp inn out3 en 0 t4 t3 t2 t1 t0 ib3 vctl 0 zcd
CL3 out3 0 50f
IIB4 ib4 0 1u
X4 inp inn out4 en 0 t4 t3 t2 t1 t0 ib4 vctl 0 zcd
CL4 out4 0 50f
IIB5 ib5 0 1u
X5 inp inn out5 en 0 t4 t3 t2 t1 t0 ib5 vctl 0 zcd
CL5 out5 0 50f
IIB6 ib6 0 1u
X6 inp inn out6 en 0 t4 t3 t2 t1 t0 ib6 vctl 0 zcd
CL6 out6 0 50f
IIB7 ib7 0 1u
X7 inp inn out7 en 0 t4 t3 t2 t1 t0 ib7 vctl 0 zcd
CL7 out7 0 50f
IIB8 ib8 0 1u
X8 inp inn out8 en 0 t4 t3 t2 t1 t0 ib8 vctl 0 zcd
CL8 out8 0 50f
IIB9 ib9 0 1u
X9 inp inn out9 en 0 t4 t3 t2 t1 t0 ib9 vctl 0 zcd
CL9 out9 0 50f
IIB10 ib10 0 1u
X10 inp inn out10 en 0 t4 t3 t2 t1 t0 ib10 vctl 0 zcd
CL10 out10 0 50f
IIB11 ib11 0 1u
X11 inp inn out11 en 0 t4 t3 t2 t1 t0 ib11 vctl 0 zcd
CL11 out11 0 50f
IIB12 ib12 0 1u
X12 inp inn out12 en 0 t4 t3 t2 t1 t0 ib12 vctl 0 zcd
CL12 out12 0 50f
IIB13 ib13 0 1u
X13 inp inn out13 en 0 t4 t3 t2 t1 t0 ib13 vctl 0 zcd
CL13 out13 0 50f
IIB14 ib14 0 1u
X14 inp inn out14 en 0 t4 t3 t2 t1 t0 ib14 vctl 0 zcd
CL14 out14 0 50f
IIB15 ib15 0 1u
X15 inp inn out15 en 0 t4 t3 t2 t1 t0 ib15 vctl 0 zcd
CL15 out15 0 50f
IIB16 ib16 0 1u
X16 inp inn out16 en 0 t4 t3 t2 t1 t0 ib16 vctl 0 zcd
CL16 out16 0 50f
IIB17 ib17 0 1u
X17 inp inn out17 en 0 t4 t3 t2 t1 t0 ib17 vctl 0 zcd
CL17 out17 0 50f
IIB18 ib18 0 1u
X18 inp inn out18 en 0 t4 t3 t2 t1 t0 ib18 vctl 0 zcd
CL18 out18 0 50f
IIB19 ib19 0 1u
X19 inp inn out19 en 0 t4 t3 t2 t1 t0 ib19 vctl 0 zcd
CL19 out19 0 50f
IIB20 ib20 0 1u
X20 inp inn out20 en 0 t4 t3 t2 t1 t0 ib20 vctl 0 zcd
CL20 out20 0 50f

.control
set num_threads=1
set rndseed=1
let nsamp = 20
let vstart = -0.02
let vstop = 0.02
dc Vvd -0.02 0.02 0.0002
let npts = length(v(vd))
let s = 0
let s2 = 0
let k = 1
while k <= nsamp
  set kk = "$&k"
  * OUT is low below the trip point and high above: count the points above VCTL/2
  let nabove = mean(v(out$kk) gt vhalf)*npts
  if nabove < 0.5
    echo trip_not_found = 1
  end
  if nabove > npts - 0.5
    echo trip_not_found = 1
  end
  let o = (vstart + (npts - nabove)*(vstop - vstart)/(npts - 1))*1000
  echo offset_mv_s$kk = $&o
  let s = s + o
  let s2 = s2 + o*o
  let k = k + 1
end
let offset_mean_mv = s/nsamp
let offset_sigma_mv = sqrt(s2/nsamp - offset_mean_mv*offset_mean_mv)
echo offset_mean_mv = $&offset_mean_mv
echo offset_sigma_mv = $&offset_sigma_mv
.endc
.end
