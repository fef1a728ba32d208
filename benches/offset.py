"""Offset bench of the zero-current comparator zcd, one mismatch sample at one corner.

A command bench: signoff runs it once for each corner and sample, from the project's root,
with SIGNOFF_HEADER (models, corner, temperature, mismatch seed), SIGNOFF_NETLIST (the cells)
and SIGNOFF_DIR (this run's folder) set. It runs ngspice twice on the same header and cells,
so that both runs draw the same mismatch sample, and checks that they did:

1. offset.sp, transient, the search. Until 1 us everything is off and the clock runs
   (cal_sar leaves its unknown power-up state at the first clock edge with EN low). At 1 us
   the comparator and cal_sar are enabled together: in the receiver EN enables all three
   comparators and cal_sar at once, so this comparator stands for zcd_s, zcd_a and zcd_b, and
   the search runs while it settles from cold. cal_sar (rtl/cal_sar.sv, through d_cosim)
   raises CAL, which ties the comparator's inputs to VSS behind its own switches, searches the
   5-bit trim, holds the code and raises DONE (12.5 us); the run ends at 13 us.
2. offset_dc.sp, the comparator on and CAL low, its trim pins held by the logic's output
   bridges, no logic in the circuit (a second analysis with d_cosim in it can hang ngspice).
   - The operating point of run 1's final state (code held, inputs at 0): IB's voltage, set
     by the mismatch of the bias diode, must equal run 1's, or the runs drew different samples.
   - Trip points by DC sweeps of the difference: a coarse sweep (1 mV steps over +-30 mV)
     brackets the trip, a mid one (50 uV) and a fine one (2 uV) narrow it; with the held code
     at common modes 0, +15 and +30 mV, and at code 16 (cal_sar in reset: the untrimmed state)
     at common mode 0. A DC trip point is a ramp's at zero slope: no comparator delay enters.
   - After the trimmed point's sweeps, a transient: one slow crossing up and one down through
     that trip point (1.2 uV/ns within 0.5 mV of it, 12 uV/ns out to 2 mV). The output must
     make one edge on each (the clamp loop's stability near its trip point: design review, first cut, L7);
     the mean of the two crossings, which cancels the delay where it is equal both ways, is
     printed beside the DC figure.

Prints untrimmed_mv and trimmed_mv (absolute, at common mode 0), trimmed_cm15_mv,
trimmed_cm30_mv, the signed trip points, trimmed_ramp_mv (the slow crossings),
crossing_edges (the most output edges on one slow crossing), trim_code, t_done_us and
ib_check_uv. Exits non-zero when a simulation fails, DONE, an edge or a crossing is missing,
a sweep holds other pins than asked, or the two runs drew different samples.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_CLK0 = 0.5e-6     # first rising clock edge (1 MHz, 2 ns edges)
T_EN = 1.0e-6       # comparator and cal_sar enabled together, 0.5 us before a clock edge
T_SEARCH = 13.0e-6  # run 1 ends 0.5 us after DONE (the 12th clock edge after EN)
TMAX_SEARCH = 20e-9  # run 1's step cap: each decision waits a whole clock period
TMAX_CROSS = 5e-9   # the crossings' step cap: resolves a 22 ns oscillation of the clamp loop
R_SRC = 1.0         # source impedance of each input, ohm (the pins behind S_R and the wiring)
C_PIN = 5e-12       # each pin's capacitance, F

# The slow crossings (run 2), centred on the DC trip point at common mode 0 with the held code:
# the difference goes from the trip to RAMP_OUT below it, up to RAMP_OUT above it and back,
# at SLOW within RAMP_IN of the trip and at FAST outside; equal slopes up and down.
RAMP_OUT = 2e-3
RAMP_IN = 0.5e-3
SLOW = 1.2e3        # V/s
FAST = 12e3         # V/s
T_LEAD = 0.2e-6     # from the trip to RAMP_OUT below it, and back at the end

# DC sweeps of the difference (V): the coarse sweep's range and (difference) step of each stage.
DC_SPAN = 60e-3
DC_STEPS = [("coarse", 1e-3), ("mid", 50e-6), ("fine", 2e-6)]

# Identity check of the two runs: IB's voltage, set by the mismatch of the bias diode (its
# sigma over samples is about 1 mV at tt), within CHECK_V, averaged over CHECK_T before
# CHECK_END: 50 ns before DONE, while CAL still holds the output still (on the drawn core each
# output edge after CAL falls kicks IB by about 15 mV through the wiring, for about 100 ns).
CHECK_V = 20e-6
CHECK_T = 0.45e-6
CHECK_END = 12.45e-6

BITS = ["t4", "t3", "t2", "t1", "t0"]
UNTRIMMED_CODE = 16   # cal_sar's reset code, CAL low


def ramp_points():
    """PWL points (t, difference from the trip) of the slow crossings, the windows (up, down)
    in which each crossing must make its one edge, and the time the run may stop."""
    t = T_LEAD
    pts = [(0.0, 0.0), (t, -RAMP_OUT)]
    up0 = t
    for v0, v1, slope in [(-RAMP_OUT, -RAMP_IN, FAST), (-RAMP_IN, RAMP_IN, SLOW),
                          (RAMP_IN, RAMP_OUT, FAST)]:
        t += (v1 - v0) / slope
        pts.append((t, v1))
    up1 = t
    for v0, v1, slope in [(RAMP_OUT, RAMP_IN, FAST), (RAMP_IN, -RAMP_IN, SLOW),
                          (-RAMP_IN, -RAMP_OUT, FAST)]:
        t += (v0 - v1) / slope
        pts.append((t, v1))
    down1 = t
    t += T_LEAD
    pts.append((t, 0.0))
    return pts, (up0, up1), (up1, down1), t


def pwl(points, scale=1.0):
    return " ".join(f"{t:.9g} {v * scale:.9g}" for t, v in points)


def bit_levels(code, vdd):
    """Levels of T4..T0 for a code."""
    if not 0 <= code <= 31:
        raise m.MeasureError(f"code {code} is not a 5-bit code")
    return [vdd if (code >> (4 - k)) & 1 else 0.0 for k in range(5)]


INPUTS = f"""* inputs: common mode plus and minus half the difference, through the pins' impedance; the
* generator's INN side mirrors its INP side about CM, so that one source sets the difference
Vcm cm 0 dc 0
Vsw dp dq dc 0
Edn cm dn dp cm 1
Rp dp inp {R_SRC}
Rn dn inn {R_SRC}
Cp inp 0 {C_PIN}
Cn inn 0 {C_PIN}
"""

LOAD = """* the comparator's load: the logic's input bridge and a gate's worth of wiring
Cout out 0 5f
"""

CHECK_VECTORS = ["v(ib)"]
DC_VECTORS = (["v(out)", "v(inp)", "v(inn)", "v(cm)", "v(zen)", "v(cal)", "v(vctl)"]
              + [f"v({b})" for b in BITS])


def search_deck(header, cells, root, vdd, t_stop=T_SEARCH, tmax=TMAX_SEARCH):
    """Run 1: cal_sar's search through d_cosim, the inputs at 0 V common and difference.

    The run ends with the code held and CAL low: the state whose operating point run 2 repeats.
    """
    dacs = "\n".join(f".model bc_dac_{b} dac_bridge out_low=0 out_high={vdd} t_rise=200p "
                     "t_fall=200p" for b in BITS + ["cal", "done"])
    saved = " ".join(f"v({b})" for b in BITS)
    return f"""zcd offset bench, run 1: SAR trim through d_cosim
.include {header}
.include {cells}
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/cal_sar.vvp"]
.model bc_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p
{dacs}
Vctl vctl 0 {vdd}
* the bias block's output, 1 uA sunk from IB
Ib ib 0 1u
{INPUTS}Vdp dq cm dc 0
* comparator and cal_sar enabled together at {T_EN * 1e6:g} us (EN, 2 ns edge, through 1 kohm);
* clock 1 MHz, 50 ohm, 2 ns edges
Vzen zen_s 0 pwl(0 0 {T_EN:.9g} 0 {T_EN + 2e-9:.9g} {vdd})
Rzen zen_s zen 1k
Ven en_s 0 pwl(0 0 {T_EN:.9g} 0 {T_EN + 2e-9:.9g} {vdd})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd} {T_CLK0:.9g} 2n 2n 498n 1u)
Rclk clk_s clk 50
xz inp inn out zen cal t4 t3 t2 t1 t0 ib vctl 0 zcd
{LOAD}* cal_sar's TF input (the window's calibration ramp) tied low; its code T_W left unconnected
aadc [clk en out out out 0] [dclk den dz2 dz1 dz0 dtf] bc_adc
asar [dclk den dz2 dz1 dz0 dtf] [d4 d3 d2 d1 d0 da4 da3 da2 da1 da0 db4 db3 db2 db1 db0
+ dw4 dw3 dw2 dw1 dw0 dcal ddone] cal_sar_cosim
adac4 [d4] [t4] bc_dac_t4
adac3 [d3] [t3] bc_dac_t3
adac2 [d2] [t2] bc_dac_t2
adac1 [d1] [t1] bc_dac_t1
adac0 [d0] [t0] bc_dac_t0
adacc [dcal] [cal] bc_dac_cal
adacd [ddone] [done] bc_dac_done
.control
set num_threads=1
tran 1n {t_stop:.9g} 0 {tmax:.9g}
write offset.raw v(out) v(inp) v(inn) v(done) v(cal) v(ib) {saved}
.endc
.end
"""


def bracket_lines(vdd):
    """Control lines: the step of the last DC sweep at which OUT first reads high, as the
    half-differences lo and hi (the sweep source VSW is half the difference)."""
    return [f"let ab = v(out) gt {vdd / 2:.9g}",
            "let k = floor(length(ab) - mean(ab) * length(ab) + 0.5)",
            "let s = v(dp) - v(dq)",
            "let lo = s[k - 1]",
            "let hi = s[k]"]


def dc_trip_lines(name, vdd, steps=DC_STEPS):
    """Control lines: a coarse DC sweep of the difference that brackets the trip point, then
    finer sweeps of each bracket (DC_STEPS). OUT rises with the difference. Every sweep is
    written out; the Python side checks that each holds exactly one crossing and its step."""
    lines = []
    for k, (stage, step) in enumerate(steps):
        span = f"{-DC_SPAN / 4:.9g} {DC_SPAN / 4:.9g}" if k == 0 else "$&lo $&hi"
        lines += [f"dc vsw {span} {step / 2:.9g}",
                  f"wrdata dc_{name}_{stage}.txt {' '.join(DC_VECTORS)}"]
        lines += bracket_lines(vdd)
    return lines


def dc_deck(header, cells, vdd, temp, code, points, cross=None, steps=DC_STEPS):
    """Run 2: the comparator on, its trim pins, CAL and EN held, DC sweeps and the crossings.

    vdd, temp, code: run 1's final state, whose operating point is written first
    (dc_check.txt). points: (name, common mode V, code, temperature C, supply V), swept in
    DC_STEPS each; the logic levels follow the supply. Each pin is driven as in run 1, by a
    dac_bridge, here with out_low = out_high = the level it holds (set by altermod). cross:
    the name of the point after which the slow crossings run (a transient centred on that
    point's trip: VSW holds the trip, VDP's PWL is the ramp from it).
    """
    def hold(c, v):
        return ([f"altermod bc_lvl_{b} out_low={level:.9g} out_high={level:.9g}"
                 for b, level in zip(BITS, bit_levels(c, v))]
                + [f"altermod bc_lvl_zen out_low={v:.9g} out_high={v:.9g}"])

    models = "\n".join(f".model bc_lvl_{b} dac_bridge out_low={level:.9g} out_high={level:.9g}"
                        for b, level in zip(BITS + ["zen", "cal"],
                                            bit_levels(code, vdd) + [vdd, 0.0]))
    bridges = "\n".join(f"alvl_{b} [dlvl] [{b}] bc_lvl_{b}" for b in BITS + ["zen", "cal"])
    ramp, _, _, t_stop = ramp_points()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"option temp={temp:g}", "op", f"wrdata dc_check.txt {' '.join(CHECK_VECTORS)}"]
    for name, vcm, c, t, v in points:
        control += [f"option temp={t:g}", f"alter vctl dc={v:.9g}"] + hold(c, v)
        control.append(f"alter vcm dc={vcm:.9g}")
        control += dc_trip_lines(name, v, steps)
        if name == cross:
            control += ["let ctr = (lo + hi) / 2", "alter vsw dc=$&ctr",
                        f"tran 1n {t_stop:.9g} 0 {TMAX_CROSS:.9g}",
                        "write offset_cross.raw v(out) v(inp) v(inn)", "alter vsw dc=0"]
    body = "\n".join(control)
    return f"""zcd offset bench, run 2: trip points by DC sweeps at held codes, slow crossings
.include {header}
.include {cells}
{models}
Vctl vctl 0 {vdd}
* the bias block's output, 1 uA sunk from IB
Ib ib 0 1u
{INPUTS}Vdp dq cm pwl({pwl(ramp, 0.5)})
* EN high, CAL low, the trim code: the logic's output bridges, each holding one level
{bridges}
xz inp inn out zen cal t4 t3 t2 t1 t0 ib vctl 0 zcd
{LOAD}.control
{body}
.endc
.end
"""


# ---------------------------------------------------------------------------------------------
# Measurements

def read_wrdata(path, min_rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: array}."""
    base = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise m.MeasureError(f"no sweep file: {err}") from err
    if len(lines) < 1 + min_rows:
        raise m.MeasureError(f"{base}: fewer than {min_rows} rows")
    names = [x.lower() for x in lines[0]]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise m.MeasureError(f"{base}: a garbled line")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise m.MeasureError(f"{base}: a value that is not a number") from err
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise m.MeasureError(f"{base}: values that are not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def dc_trip(sweep, vdd, max_span=None):
    """The difference v(inp) - v(inn) (V) at which OUT crosses vdd/2 rising, in one DC sweep.

    Refused unless the sweep holds exactly one crossing, rising, and (max_span) spans at most
    that much of the difference.
    """
    out, inp, inn = m.need(sweep, "v(out)", "v(inp)", "v(inn)")
    dif = inp - inn
    if np.any(np.diff(dif) <= 0):
        raise m.MeasureError("the sweep's difference does not rise")
    if max_span is not None and dif[-1] - dif[0] > max_span:
        raise m.MeasureError("the fine sweep is not fine (its bracket was not found)")
    rises = m.crossings(dif, out, vdd / 2, "rise")
    falls = m.crossings(dif, out, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 0:
        raise m.MeasureError(f"the sweep holds {rises.size} rising and {falls.size} falling "
                             "crossings, not one rising")
    return float(rises[0])


def sweep_state(sweep):
    """(code, CAL high, EN high, supply) that the comparator's pins held in a DC sweep."""
    vctl, = m.need(sweep, "v(vctl)")
    vdd = float(vctl[0])
    if np.ptp(vctl) > 1e-3 or vdd < 1.0:
        raise m.MeasureError("the supply is not held in the sweep")
    code = 0
    for b in BITS:
        level, = m.need(sweep, f"v({b})")
        if np.ptp(level) > 0.01 * vdd or 0.1 * vdd < level[0] < 0.9 * vdd:
            raise m.MeasureError(f"trim pin {b} is not held at a logic level")
        code = 2 * code + (1 if level[0] > vdd / 2 else 0)
    cal, zen = m.need(sweep, "v(cal)", "v(zen)")
    return code, bool(np.max(cal) > vdd / 2), bool(np.min(zen) > 0.9 * vdd), vdd


def sweep_trip(folder, name, code, vdd, steps=DC_STEPS):
    """Trip point (V) of one point of run 2, from its finest sweep, every sweep checked: the
    pins held as asked, one rising crossing, and each finer sweep within its bracket."""
    trip = None
    for k, (stage, _) in enumerate(steps):
        sweep = read_wrdata(os.path.join(folder, f"dc_{name}_{stage}.txt"))
        seen, cal_high, on, supply = sweep_state(sweep)
        if seen != code or cal_high or not on or abs(supply - vdd) > 1e-3:
            raise m.MeasureError(f"{name}: the {stage} sweep held code {seen}, CAL "
                                 f"{int(cal_high)}, EN {int(on)} at {supply:.3f} V, not code "
                                 f"{code}, CAL 0, EN 1 at {vdd:.3f} V")
        span = None if k == 0 else 1.5 * steps[k - 1][1]
        trip = dc_trip(sweep, vdd, span)
    return trip


def same_sample(vec, check, t_end=CHECK_END):
    """Refused unless run 1's IB voltage, averaged over CHECK_T before t_end (the trapezoidal
    integrator rings on that high-impedance node at large steps, about 0.1 mV from step to
    step), equals run 2's first operating point. Returns the difference (V)."""
    t, v1 = m.need(vec, "time", "v(ib)")
    try:
        v2 = float(check["v(ib)"][0])
    except (KeyError, IndexError) as err:
        raise m.MeasureError("the identity check's operating point is missing") from err
    dv = abs(m.mean(t, v1, t_end - CHECK_T, t_end) - v2)
    if dv > CHECK_V:
        raise m.MeasureError(f"the two runs drew different samples: IB differs by "
                             f"{dv * 1e6:.1f} uV")
    return dv


def crossing(t, out, dif, window, vdd, direction):
    """Trip of one slow crossing: (difference at its first edge, number of output edges).

    Edges are crossings of vdd/2 in either direction within the window; the first one must go
    the ramp's way.
    """
    t0, t1 = window
    edges = [x for x in m.crossings(t, out, vdd / 2, "both") if t0 < x < t1]
    if not edges:
        raise m.MeasureError("the output did not switch on a slow crossing")
    first = [x for x in m.crossings(t, out, vdd / 2, direction) if t0 < x < t1]
    if not first or first[0] != edges[0]:
        raise m.MeasureError(f"the first edge of a slow crossing is not a {direction}")
    return float(np.interp(first[0], t, dif)), len(edges)


def ramp_trip(vec, vdd, up, down):
    """(mean trip point of the up and down crossings, worst edge count), from the transient."""
    t, out, inp, inn = m.need(vec, "time", "v(out)", "v(inp)", "v(inn)")
    v_up, n_up = crossing(t, out, inp - inn, up, vdd, "rise")
    v_down, n_down = crossing(t, out, inp - inn, down, vdd, "fall")
    return 0.5 * (v_up + v_down), max(n_up, n_down)


def held_code(vec, vdd, t0, t1):
    """The trim code on T4..T0 from t0 to t1; refused if any bit is not steady there."""
    t = vec["time"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise m.MeasureError("no samples in the held-code interval")
    code = 0
    for b in BITS:
        bit, = m.need(vec, f"v({b})")
        high = bit[sel] > vdd / 2
        if high.any() and not high.all():
            raise m.MeasureError(f"trim bit {b} changed while the code was held")
        code = 2 * code + int(high[0])
    return code


def search_done(vec, vdd, t_en):
    """Time from enable to DONE rising (s); refused when DONE never rises."""
    done, = m.need(vec, "v(done)")
    rises = [x for x in m.crossings(vec["time"], done, vdd / 2, "rise") if x > t_en]
    if not rises:
        raise m.MeasureError("cal_sar never raised DONE")
    return rises[0] - t_en


def run_ngspice(folder, name, text, timeout=1200):
    """Write a deck into folder and run it; MeasureError when ngspice fails or times out."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    try:
        run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise m.MeasureError(f"ngspice {name} took over {timeout} s") from err
    log = run.stdout + run.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        for line in log.splitlines():
            if "error" in line.lower():
                print("ngspice: " + line)
        raise m.MeasureError(f"ngspice failed on {name}")
    return log


def environment():
    """(folder, header, netlist, vdd, temp, root), or MeasureError naming what is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and cells):
        raise m.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        raise m.MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers") from err
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if not os.path.exists(os.path.join(root, "build", "rtl", "cal_sar.vvp")):
        raise m.MeasureError("build/rtl/cal_sar.vvp is missing: run make rtl")
    return folder, header, cells, vdd, temp, root


def search(folder, header, cells, root, vdd):
    """Run 1; returns (waveforms, trim code held to the end, time from EN to DONE)."""
    run_ngspice(folder, "offset.sp", search_deck(header, cells, root, vdd))
    vec = m.read_raw(os.path.join(folder, "offset.raw"))
    t_done = search_done(vec, vdd, T_EN)
    code = held_code(vec, vdd, T_EN + t_done + 0.1e-6, T_SEARCH)
    return vec, code, t_done


def main():
    try:
        folder, header, cells, vdd, temp, root = environment()
        vec, code, t_done = search(folder, header, cells, root, vdd)
        points = [("trimmed", 0.0, code, temp, vdd),
                  ("trimmed_cm15", 15e-3, code, temp, vdd),
                  ("trimmed_cm30", 30e-3, code, temp, vdd),
                  ("untrimmed", 0.0, UNTRIMMED_CODE, temp, vdd)]
        run_ngspice(folder, "offset_dc.sp", dc_deck(header, cells, vdd, temp, code, points,
                                                     cross="trimmed"))
        dv = same_sample(vec, read_wrdata(os.path.join(folder, "dc_check.txt"), min_rows=1))
        trips = {name: sweep_trip(folder, name, c, v) for name, _, c, _, v in points}
        _, up, down, _ = ramp_points()
        ramp, edges = ramp_trip(m.read_raw(os.path.join(folder, "offset_cross.raw")), vdd,
                                up, down)
    except m.MeasureError as err:
        print(f"error: {err}")
        return 1
    print(f"untrimmed_mv = {abs(trips['untrimmed']) * 1e3:.4f}")
    print(f"trimmed_mv = {abs(trips['trimmed']) * 1e3:.4f}")
    print(f"trimmed_cm15_mv = {abs(trips['trimmed_cm15']) * 1e3:.4f}")
    print(f"trimmed_cm30_mv = {abs(trips['trimmed_cm30']) * 1e3:.4f}")
    print(f"untrimmed_signed_mv = {trips['untrimmed'] * 1e3:.4f}")
    print(f"trimmed_signed_mv = {trips['trimmed'] * 1e3:.4f}")
    print(f"trimmed_ramp_mv = {abs(ramp) * 1e3:.4f}")
    print(f"crossing_edges = {edges}")
    print(f"trim_code = {code}")
    print(f"t_done_us = {t_done * 1e6:.3f}")
    print(f"ib_check_uv = {dv * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
