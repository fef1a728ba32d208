"""Offset bench of the zero-current comparator zcd, one mismatch sample at one corner.

A command bench: signoff runs it once for each corner and sample, from the project's root,
with SIGNOFF_HEADER (models, corner, temperature, mismatch seed), SIGNOFF_NETLIST (the cells)
and SIGNOFF_DIR (this run's folder) set. It writes one deck into SIGNOFF_DIR and runs ngspice
once, so that every phase sees the same mismatch sample:

1. 0 to 21 us: the comparator on, the SAR held in reset (code 16, the middle): a differential
   ramp up and down through +-25 mV at common mode 0 gives the untrimmed trip point.
2. 21 us: the comparator is turned off; at 23 us it and cal_sar are enabled together, as EN
   does in the receiver, so the search runs while the comparator settles from cold. cal_sar
   (rtl/cal_sar.sv, through d_cosim) raises CAL, which ties the comparator's inputs to VSS
   behind its own switches, and searches the 5-bit trim; DONE.
3. 37 to 97 us: with the code held, ramps up and down through +-6 mV at common modes 0, +15 and
   +30 mV give the trimmed trip points.

Each trip point is the mean of the input at the output's rising edge on the up ramp and at its
falling edge on the down ramp, which cancels the comparator's delay on the ramp (equal slopes).
Prints untrimmed_mv and trimmed_mv (absolute, at common mode 0), trimmed_cm15_mv,
trimmed_cm30_mv, trim_code. Exits non-zero when a simulation fails or an edge is missing.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# Phases: (name, start s, common mode V, half range V). Each ramp lasts RAMP up and RAMP down.
RAMP = 10e-6
PHASES = [("untrimmed", 0.5e-6, 0.0, 25e-3),
          ("trimmed", 37e-6, 0.0, 6e-3),
          ("trimmed_cm15", 57e-6, 15e-3, 6e-3),
          ("trimmed_cm30", 77e-6, 30e-3, 6e-3)]
T_OFF = 21e-6     # comparator off ...
T_CAL_EN = 23e-6  # ... then comparator and cal_sar enabled together
T_STOP = 97.5e-6
R_SRC = 1.0     # source impedance of each input, ohm (the pins behind S_R and the wiring)
C_PIN = 5e-12   # each pin's capacitance, F


def pwl_inputs():
    """PWL points of the common mode and of the differential input."""
    cm = [(0.0, 0.0)]
    dif = [(0.0, 0.0)]
    for _, t0, vcm, half in PHASES:
        cm += [(t0 - 0.2e-6, vcm), (t0 + 2 * RAMP, vcm)]
        dif += [(t0, -half), (t0 + RAMP, half), (t0 + 2 * RAMP, -half), (t0 + 2 * RAMP + 0.2e-6, 0.0)]
    cm.append((T_STOP, 0.0))
    dif.append((T_STOP, 0.0))
    return cm, dif


def deck(header, netlist, root, vdd):
    cm, dif = pwl_inputs()

    def pwl(points, scale):
        return " ".join(f"{t:.9g} {v * scale:.9g}" for t, v in points)

    return f"""zcd offset bench: untrimmed ramp, SAR trim through d_cosim, trimmed ramps
.include {header}
.include {netlist}
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/cal_sar.vvp"]
.model bc_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p
.model bc_dac dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Vctl vctl 0 {vdd}
* the bias block's output, 1 uA sunk from IB
Ib ib 0 1u
* inputs: common mode plus and minus half the difference, through the pins' impedance
Vcm cm 0 pwl({pwl(cm, 1.0)})
Vdp dp cm pwl({pwl(dif, 0.5)})
Vdn cm dn pwl({pwl(dif, 0.5)})
Rp dp inp {R_SRC}
Rn dn inn {R_SRC}
Cp inp 0 {C_PIN}
Cn inn 0 {C_PIN}
* comparator on from 0.1 us, off at {T_OFF * 1e6:g} us, on again with cal_sar's enable at
* {T_CAL_EN * 1e6:g} us; clock 1 MHz, 50 ohm, 2 ns edges
Vzen zen_s 0 pwl(0 0 0.1u 0 0.102u {vdd} {T_OFF:.9g} {vdd} {T_OFF + 2e-9:.9g} 0 {T_CAL_EN:.9g} 0 {T_CAL_EN + 2e-9:.9g} {vdd})
Rzen zen_s zen 1k
Ven en_s 0 pwl(0 0 {T_CAL_EN:.9g} 0 {T_CAL_EN + 2e-9:.9g} {vdd})
Ren en_s en 1k
Vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_s clk 50
xz inp inn out zen cal t4 t3 t2 t1 t0 ib vctl 0 zcd
* the comparator's load: the logic's input bridge and a gate's worth of wiring
Cout out 0 5f
aadc [clk en out out out] [dclk den dz2 dz1 dz0] bc_adc
asar [dclk den dz2 dz1 dz0] [d4 d3 d2 d1 d0 da4 da3 da2 da1 da0 db4 db3 db2 db1 db0 dcal ddone] cal_sar_cosim
adac [d4 d3 d2 d1 d0 dcal ddone] [t4 t3 t2 t1 t0 cal done] bc_dac
.save v(out) v(inp) v(inn) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
set num_threads=1
tran 1n {T_STOP:.9g} 0 5n
write offset.raw
.endc
.end
"""


def trip_points(vec, vdd):
    """Trip point (V) of each phase, from the up and down ramps."""
    t, out, inp, inn = m.need(vec, "time", "v(out)", "v(inp)", "v(inn)")
    diff = inp - inn
    result = {}
    for name, t0, _, _ in PHASES:
        up = [x for x in m.crossings(t, out, vdd / 2, "rise") if t0 < x < t0 + RAMP]
        down = [x for x in m.crossings(t, out, vdd / 2, "fall") if t0 + RAMP < x < t0 + 2 * RAMP]
        if not up or not down:
            raise m.MeasureError(f"{name}: the output did not switch on both ramps")
        # first switching on each ramp; the input there, read from the pins themselves
        v_up = float(np.interp(up[0], t, diff))
        v_down = float(np.interp(down[0], t, diff))
        result[name] = 0.5 * (v_up + v_down)
    return result


def trim_code(vec, vdd, at):
    t = vec["time"]
    code = 0
    for k, name in enumerate(["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]):
        bit, = m.need(vec, name)
        code = 2 * code + (1 if np.interp(at, t, bit) > vdd / 2 else 0)
    return code


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if not os.path.exists(os.path.join(root, "build", "rtl", "cal_sar.vvp")):
        print("error: build/rtl/cal_sar.vvp is missing: run make rtl")
        return 2
    path = os.path.join(folder, "offset.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, vdd))
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=1200)
    with open(os.path.join(folder, "offset.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        for line in (run.stdout + run.stderr).splitlines():
            if "error" in line.lower():
                print("ngspice: " + line)
        print("error: ngspice failed")
        return 1
    try:
        vec = m.read_raw(os.path.join(folder, "offset.raw"))
        trips = trip_points(vec, vdd)
        done, = m.need(vec, "v(done)")
        t_done = m.crossings(vec["time"], done, vdd / 2, "rise")
        if t_done.size == 0:
            raise m.MeasureError("cal_sar never raised DONE")
        code = trim_code(vec, vdd, PHASES[1][1])
    except m.MeasureError as err:
        print(f"error: {err}")
        return 1
    print(f"untrimmed_mv = {abs(trips['untrimmed']) * 1e3:.4f}")
    print(f"trimmed_mv = {abs(trips['trimmed']) * 1e3:.4f}")
    print(f"trimmed_cm15_mv = {abs(trips['trimmed_cm15']) * 1e3:.4f}")
    print(f"trimmed_cm30_mv = {abs(trips['trimmed_cm30']) * 1e3:.4f}")
    print(f"untrimmed_signed_mv = {trips['untrimmed'] * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"t_done_us = {(t_done[0] - T_CAL_EN) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
