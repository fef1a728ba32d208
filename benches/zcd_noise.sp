zcd: input-referred noise at the trip point (.noise), against the trim's residual budget
* An estimate: ngspice has no periodic noise analysis and its devices are silent in
* transient, so the comparator is linearised at its trip point (a DC operating point) and its
* noise taken from .noise. One zcd, no mismatch, CAL = 0, EN = 1, at code 16 and 17.
* Each input is driven through 10 ohm with 3 pF to VSS, as a bridge pin behind S_R; INP at
* 0 V, VOFF in INN's path sets V(INP) - V(INN) = -VOFF. The operating point is the trip point
* at code 16, found by a coarse and a fine dc sweep. The output of the noise analysis is X,
* the high-gain node (MN2's drain): at the trip point both followers are off and X sits in its
* dead band, so the whole gain up to the decision is in front of it. Input-referred noise is
* referred to VOFF, the differential input.
* Bandwidth: the search decides each bit from a static input (its pins tied to VSS), and a
* decision that noise can turn is one at an overdrive of about a code or less. At a code
* (1.2 mV) the comparator resolves in about its delay on a 40 uV/ns ramp (it is 1.2 mV past
* its trip after 30 ns): 22 ns at ff_hot to 40 ns at ss_cold (zcd delay bench). A decision
* averages its input over that time t_d, a window whose noise bandwidth is 1 / (2 t_d); the
* bench integrates to 23 MHz (1 / (2 x 22 ns), the widest over the corners) and prints the
* figure to 100 MHz (1 / (2 x 5 ns), a 20 mV step's delay) as a bound; a decision nearer its
* trip takes longer and sees less. Below 1 kHz the noise is drift over a millisecond or
* more, which a trim found once sees not as noise but as offset moving after calibration
* (as with temperature); the bench integrates from 1 kHz and prints the 10 Hz figure.
* Figures:
*   trip_mv              trip point at code 16 (mV)
*   lsb_mv               trip at code 17 minus trip at code 16 (mV)
*   gain_x_db            gain from the differential input to X at the trip point, 1 kHz (dB)
*   f3db_x_khz, funity_x_mhz  its -3 dB and unity-gain frequencies: between them X integrates
*                        its input, so a decision is the input averaged since the code step
*   noise_rms_uv         input-referred noise, 1 kHz to 23 MHz (uV rms)
*   noise_100meg_rms_uv  the same as noise_rms_uv to 100 MHz
*   noise_10hz_rms_uv    the same from 10 Hz to 23 MHz
*   budget_mv            lsb_mv / 2 + 3 noise_rms_uv / 1000: the residual after the search
*                        (half a code of quantisation plus three sigma of the noise that
*                        each decision sees), at most 2 mV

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

* EN high, CAL low, code 16 (VT0 moves to code 17 for the code step); logic levels through
* 1 kohm
VEN en_s 0 {vdd}
REN en_s en 1k
VCAL cal 0 0
VT4 t4 0 {vdd}
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0_s 0 0
RT0 t0_s t0 1k

VINP inp_s 0 0
RINP inp_s inp 10
CINP inp 0 3p
VOFF 0 inn_s dc 0 ac 1
RINN inn_s inn 10
CINN inn 0 3p
XDUT inp inn out en cal t4 t3 t2 t1 t0 ib vctl 0 zcd
* next stage: about 50 fF
CL out 0 50f

.control
set num_threads=1
* trip points at code 17 and code 16 (the operating point of the noise analyses): a coarse
* sweep (0.5 mV), then 10 uV steps within 0.5 mV of its crossing, then 0.5 uV steps within
* 10 uV. V(INP) - V(INN) = VOFF; OUT rises with it. A failed measure leaves no vector, and
* the echo of a missing figure prints nothing after its name.
let vt0hi = 2 * vhalf
alter VT0 dc = $&vt0hi
dc VOFF -0.03 0.03 0.0005
meas dc c17 when v(out)=$&vhalf rise=1
let lo = c17 - 0.0005
let hi = c17 + 0.0005
dc VOFF $&lo $&hi 0.00001
meas dc m17 when v(out)=$&vhalf rise=1
let lo = m17 - 0.00001
let hi = m17 + 0.00001
dc VOFF $&lo $&hi 0.0000005
meas dc t17 when v(out)=$&vhalf rise=1
set trip17 = $&t17
alter VT0 dc = 0
dc VOFF -0.03 0.03 0.0005
meas dc c16 when v(out)=$&vhalf rise=1
let lo = c16 - 0.0005
let hi = c16 + 0.0005
dc VOFF $&lo $&hi 0.00001
meas dc m16 when v(out)=$&vhalf rise=1
let lo = m16 - 0.00001
let hi = m16 + 0.00001
dc VOFF $&lo $&hi 0.0000005
meas dc t16 when v(out)=$&vhalf rise=1
set trip16 = $&t16
let trip_mv = t16 * 1000
let lsb_mv = ($trip17 - t16) * 1000
set lsb = $&lsb_mv
echo trip_mv = $&trip_mv
echo lsb_mv = $&lsb_mv
* at the trip point: the gain to X, then the noise over three bands
alter VOFF dc = $trip16
ac dec 10 1k 10g
let gx = vdb(xdut.x)[0]
echo gain_x_db = $&gx
let g3 = gx - 3
meas ac f3db_x when vdb(xdut.x)=$&g3 fall=1
meas ac funity_x when vdb(xdut.x)=0 fall=1
let f3db_x_khz = f3db_x / 1e3
let funity_x_mhz = funity_x / 1e6
echo f3db_x_khz = $&f3db_x_khz
echo funity_x_mhz = $&funity_x_mhz
noise v(xdut.x) VOFF dec 20 1k 23meg
let n23 = inoise_total * 1e6
set nrms = $&n23
echo noise_rms_uv = $&n23
noise v(xdut.x) VOFF dec 20 1k 100meg
let n100 = inoise_total * 1e6
echo noise_100meg_rms_uv = $&n100
noise v(xdut.x) VOFF dec 20 10 23meg
let n10 = inoise_total * 1e6
echo noise_10hz_rms_uv = $&n10
let budget_mv = $lsb / 2 + 3 * $nrms / 1000
echo budget_mv = $&budget_mv
.endc
.end
