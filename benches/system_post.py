"""Figures of the system bench, from the system.raw that benches/system.sp writes.

Run by signoff after each run of the deck (post), from the project's root, with SIGNOFF_DIR
set to the run's folder; or by hand: python3 benches/system_post.py RUN_FOLDER [VDD].
Prints `name = value` lines. A figure that cannot be measured is not printed: the line
`error: ...` names why, and the exit status is 1.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

V_EMF = 0.150      # EMF peak, V (specification: the bench's inputs)
R_SER = 3.14       # coil series resistance, ohm
PATTERN = 3e-6     # two windows at N = 3: one on each side
CYCLE = 1.5e-6     # one switching cycle: three half periods
VTH_ON = 0.4       # a gate this far past its source counts as conducting, V
PIN_MARGIN = 0.3   # pins may exceed vBAT by this only briefly (architecture: interlocks)


def figures(vec, vdd, out):
    """All figures of one run, appended to out as (name, value) in order."""
    t, = m.need(vec, "time")
    en, done = m.need(vec, "v(en)", "v(cal_done)")
    i_bat, i_pin, i_ctl = m.need(vec, "i(vbat)", "i(vibat)", "i(victl)")
    la, lb, g, src = m.need(vec, "v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.g)", "v(xdut.m)")
    zs, opn = m.need(vec, "v(xdut.zs)", "v(xdut.open)")
    gpa, gpb, rail = m.need(vec, "v(xdut.xda.pg)", "v(xdut.xdb.pg)", "v(vrail)")

    t_en = m.crossings(t, en, vdd / 2, "rise")
    if t_en.size == 0:
        raise m.MeasureError("EN never rises")
    t_en = t_en[0]
    t_done = m.crossings(t, done, vdd / 2, "rise")
    if t_done.size == 0:
        raise m.MeasureError("CAL_DONE never rises")
    out.append(("t_cal_us", 1e6 * (t_done[0] - t_en)))

    # Power into the battery: i(vbat) is the current into its + terminal (charging).
    p_bat = vdd * i_bat
    p_ref = m.p_o_prime(V_EMF, R_SER)
    p_last = m.mean(t, p_bat, t[-1] - 4 * PATTERN, t[-1])
    out.append(("p_bat_uw", 1e6 * p_last))
    p_set, spread = m.settled_power(t, p_bat, t[-1], PATTERN, 4)
    out.append(("settle_spread_pct", 100 * spread))
    out.append(("eff_pct", m.efficiency_pct(p_set, p_ref)))
    out.append(("t_start_us", 1e6 * m.start_time(t, p_bat, t_en, p_set, PATTERN)))

    # Control current: mean into VCTL over the same four patterns.
    t0 = t[-1] - 4 * PATTERN
    out.append(("i_ctrl_ua", 1e6 * m.mean(t, i_ctl, t0, t[-1])))

    # Windows: OPEN rising edges. Reverse charge per cycle, from the first window on.
    windows = m.crossings(t, opn, vdd / 2, "rise")
    if windows.size == 0:
        raise m.MeasureError("no window opened")
    out.append(("n_windows", float(windows.size)))
    i_in = -i_pin  # ammeter Vibat from the rail into the chip: delivered current is negative
    worst, _ = m.reverse_share(t, i_in, windows, CYCLE)
    out.append(("reverse_pct", worst))

    # Review figures, per window: conduction overlap of a pfet and S_R, dead times, pin range.
    sr_on = ((g - src) > VTH_ON).astype(float)
    pfa_on = ((np.maximum(la, rail) - gpa) > VTH_ON).astype(float)
    pfb_on = ((np.maximum(lb, rail) - gpb) > VTH_ON).astype(float)
    pf_on = np.maximum(pfa_on, pfb_on)
    overlaps, dead_before, dead_after, over = [], [], [], []
    for tw in windows:
        a, b = tw - 100e-9, tw + 200e-9
        if b > t[-1]:
            continue
        overlaps.append(m.overlap_time(t, sr_on, 0.5, pf_on, 0.5, a, b))
        try:
            d1, d2 = m.dead_times(t, sr_on, pf_on, a, b)
            dead_before.append(d1)
            dead_after.append(d2)
        except m.MeasureError:
            pass  # a window in which no pfet turned on has no dead time; counted below
        high = np.maximum(la, lb) > rail + PIN_MARGIN
        over.append(m.overlap_time(t, high.astype(float), 0.5, np.ones_like(t), 0.0, a, b))
    out.append(("overlap_ns_max", 1e9 * max(overlaps)))
    out.append(("windows_without_pfet", float(len(overlaps) - len(dead_before))))
    if dead_before:
        out.append(("dead_on_ns_min", 1e9 * min(dead_before)))
        out.append(("dead_on_ns_max", 1e9 * max(dead_before)))
        out.append(("dead_off_ns_min", 1e9 * min(dead_after)))
        out.append(("dead_off_ns_max", 1e9 * max(dead_after)))
    run = t >= windows[0] - 1e-6
    out.append(("pin_min_v", float(min(la[run].min(), lb[run].min()))))
    out.append(("pin_max_v", float(max(la[run].max(), lb[run].max()))))
    out.append(("pin_over_ns_max", 1e9 * max(over)))

    # Pin common mode at the vC peaks (zcd_s edges) while S_R is closed, after calibration.
    edges = m.crossings(t, zs, vdd / 2, "both")
    edges = edges[edges > t_done[0]]
    if edges.size:
        cm = 0.5 * (np.interp(edges, t, la) + np.interp(edges, t, lb))
        out.append(("pin_cm_mv_max", 1e3 * float(np.max(np.abs(cm)))))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ.get("SIGNOFF_VDD", "1.8"))
    result = []
    status = 0
    try:
        vec = m.read_raw(os.path.join(folder, "system.raw"))
        figures(vec, vdd, result)
    except m.MeasureError as err:
        # The figures measured before the failure are printed; the rest are not.
        print(f"error: {err}")
        status = 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
