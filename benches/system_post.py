"""Figures of the system bench, from the system.raw that benches/system.sp writes.

Run by signoff after each run of the deck (post), from the project's root, with SIGNOFF_DIR
set to the run's folder; or by hand: python3 benches/system_post.py RUN_FOLDER [VDD] [EMF].
Prints `name = value` lines. The figures come in groups (calibration, power, control
current, reverse charge: the rows; then the review figures); a group that cannot be measured
prints `error: ...` with the reason instead of its figures, the others are still printed, and
the exit status is 1 when a row's group failed.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

R_SER = 3.14       # coil series resistance, ohm (specification: the bench's inputs)
V_EMF = 0.150      # EMF peak of the rows, V; P_O' is always taken at this EMF
PATTERN = 3e-6     # two windows at N = 3: one on each side
CYCLE = 1.5e-6     # one switching cycle: three half periods
VTH_ON = 0.4       # a gate this far past its source counts as conducting, V
PIN_MARGIN = 0.3   # pins may exceed vBAT by this only briefly (architecture: interlocks)
IBD = "i(@m.xdut.{}.xmp.msky130_fd_pr__pfet_01v8[ibd])"  # a main pfet's drain junction current


class Run:
    """The waveforms of one run and the events every group needs."""

    def __init__(self, vec, vdd):
        self.vec = vec
        self.vdd = vdd
        self.t, = m.need(vec, "time")
        en, = m.need(vec, "v(en)")
        rises = m.crossings(self.t, en, vdd / 2, "rise")
        if rises.size == 0:
            raise m.MeasureError("EN never rises")
        self.t_en = rises[0]

    def v(self, *names):
        return m.need(self.vec, *names)

    def chip(self, *names):
        """Node voltages against the chip's own VSS pin (the bench feeds the chip through a
        package: its VSS moves against the board's ground)."""
        vss, = self.v("v(vss_chip)")
        return [y - vss for y in self.v(*names)]

    def rail(self):
        """vBAT at the chip's VBAT pin, against its VSS pin: the main pfets' source."""
        return self.chip("v(vbat_chip)")[0]

    def windows(self):
        opn, = self.v("v(xdut.open)")
        opens = m.crossings(self.t, opn, self.vdd / 2, "rise")
        if opens.size == 0:
            raise m.MeasureError("no window opened")
        return opens, m.crossings(self.t, opn, self.vdd / 2, "fall")


def calibration(run):
    done, = run.v("v(cal_done)")
    t_done = m.crossings(run.t, done, run.vdd / 2, "rise")
    if t_done.size == 0:
        raise m.MeasureError("CAL_DONE never rises")
    return [("t_cal_us", 1e6 * (t_done[0] - run.t_en))]


def power(run):
    # i(vbat) is the current into the battery's + terminal: charging is positive. VCTL draws
    # from the same rail after the bench's 1 ohm, so this power is net of all supply current.
    t = run.t
    i_bat, = run.v("i(vbat)")
    p_bat = run.vdd * i_bat
    out = [("p_bat_uw", 1e6 * m.mean(t, p_bat, t[-1] - 4 * PATTERN, t[-1]))]
    p_set, spread = m.settled_power(t, p_bat, t[-1], PATTERN, 4)
    out.append(("settle_spread_pct", 100 * spread))
    out.append(("eff_pct", m.efficiency_pct(p_set, m.p_o_prime(V_EMF, R_SER))))
    out.append(("t_start_us", 1e6 * m.start_time(t, p_bat, run.t_en, p_set, PATTERN)))
    return out


def control_current(run):
    t = run.t
    i_ctl, = run.v("i(victl)")
    return [("i_ctrl_ua", 1e6 * m.mean(t, i_ctl, t[-1] - 4 * PATTERN, t[-1]))]


def reverse(run):
    t = run.t
    opens, _ = run.windows()
    i_pin, = run.v("i(vibat)")
    # ammeter Vibat runs from the rail into the chip: delivered current reads negative
    worst, shares = m.reverse_share(t, -i_pin, opens, CYCLE)
    return [("n_windows", float(opens.size)), ("reverse_pct", worst),
            ("reverse_pct_median", float(np.median(shares)))]


def review(run):
    """Interlock and pin figures per window (design review R2, R3, R5), window centring."""
    t, vdd = run.t, run.vdd
    opens, closes = run.windows()
    la, lb, g, src = run.chip("v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.g)", "v(xdut.m)")
    gpa, gpb = run.chip("v(xdut.xda.pg)", "v(xdut.xdb.pg)")
    rail = run.rail()
    sr_on = ((g - src) > VTH_ON).astype(float)
    pfa_on = ((np.maximum(la, rail) - gpa) > VTH_ON).astype(float)
    pfb_on = ((np.maximum(lb, rail) - gpb) > VTH_ON).astype(float)
    pf_on = np.maximum(pfa_on, pfb_on)
    high = (np.maximum(la, lb) > rail + PIN_MARGIN).astype(float)
    low = (np.minimum(la, lb) < -0.2).astype(float)
    ones = np.ones_like(t)
    overlaps, before, after, over, under = [], [], [], [], []
    for tw in opens:
        a, b = tw - 100e-9, tw + 200e-9
        if b > t[-1]:
            continue
        overlaps.append(m.overlap_time(t, sr_on, 0.5, pf_on, 0.5, a, b))
        try:
            d1, d2 = m.dead_times(t, sr_on, pf_on, a, b)
            before.append(d1)
            after.append(d2)
        except m.MeasureError:
            pass  # no pfet turned on in this window: counted below
        over.append(m.overlap_time(t, high, 0.5, ones, 0.0, a, b))
        under.append(m.overlap_time(t, low, 0.5, ones, 0.0, a, b))
    if not overlaps:
        raise m.MeasureError("no whole window to judge")
    out = [("overlap_ns_max", 1e9 * max(overlaps)),
           ("windows_without_pfet", float(len(overlaps) - len(before)))]
    if before:
        out += [("dead_on_ns_min", 1e9 * min(before)), ("dead_on_ns_max", 1e9 * max(before)),
                ("dead_off_ns_min", 1e9 * min(after)), ("dead_off_ns_max", 1e9 * max(after))]
    after_first = t >= opens[0] - 1e-6
    out += [("pin_min_v", float(min(la[after_first].min(), lb[after_first].min()))),
            ("pin_max_v", float(max(la[after_first].max(), lb[after_first].max()))),
            ("pin_over_ns_max", 1e9 * max(over)), ("pin_under_ns_max", 1e9 * max(under))]
    # Window centre against the tank current's free peak (the control law's aim): the peak
    # the current would have had with no window, from a fit of the ringing before the window
    # (the largest |i| itself sits at the opening of any early window: failure log).
    i_tank, = run.v("i(vil)")
    shifts = []
    for tw in opens:
        later = closes[closes > tw]
        if later.size and later[0] < t[-1] - 300e-9:
            try:
                shifts.append(m.free_peak_offset(t, i_tank, tw, later[0]))
            except m.MeasureError:
                pass  # no free ringing before this window (the first, from a dead tank)
    if shifts:
        out += [("window_centre_ns_mean", 1e9 * float(np.mean(shifts))),
                ("window_centre_ns_worst", 1e9 * float(max(shifts, key=abs)))]
    out.append(("i_tank_pk_ma", 1e3 * float(np.max(np.abs(i_tank[t > t[-1] - 3e-6])))))
    return out


def pacing(run):
    """Windows missed after the first one, and hold-off restarts after the first window
    (design review of the first cut, F2), while EN stays high. The edges are the window
    logic's clock pulses (edges of zcd_s outside the blanking); a window is due every third
    edge, or every edge with the strap (bench parameter nstrap, SIGNOFF_NSTRAP)."""
    t, vdd = run.t, run.vdd
    opens, _ = run.windows()
    epg, hd, en = run.v("v(xdut.epg)", "v(xdut.hd)", "v(en)")
    n = 1 if float(os.environ.get("SIGNOFF_NSTRAP", "0")) > 0.5 else 3
    off = m.crossings(t, en, vdd / 2, "fall")
    off = off[off > run.t_en]
    t_stop = off[0] if off.size else t[-1]
    edges = m.crossings(t, epg, vdd / 2, "rise")
    edges = edges[edges < t_stop]
    opens = opens[opens < t_stop]
    if opens.size == 0:
        raise m.MeasureError("no window while enabled")
    return [("missed_windows", float(m.missed_windows(edges, opens, n, t_stop))),
            ("holdoff_restarts", float(m.falls_after(t, hd, vdd / 2, opens[0], t_stop)))]


# The comparators' input switches on the sense lines (a pin through 2 ohm): (comparator, its
# input, the sense line, the switch's source node). zcd_a and zcd_b see one pin each on INN.
ZCD_INPUTS = (("xzs", "inp", "la_s", "nps"), ("xzs", "inn", "lb_s", "nns"),
              ("xza", "inn", "lb_s", "nns"), ("xzb", "inn", "la_s", "nns"))
ESD_FWD = "i(@d.xdut.{}.xdp.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id])"  # pin-to-VBAT diode


def pin_devices(run):
    """Drain, gate and source waveforms (against the chip's VSS) of every MOS device with a
    terminal on a pin, on a sense line or on a diode's sense node SN. S_R halves: drain the
    pin, gate G, source M; ground nfets: drain one pin, gate the other, source VSS; main pfets:
    drain the pin, gate PG, source VBAT; clamp nfets: drain the pin, gate G, source VSS; in each
    active diode the sense pfet XS (drain SD, gate VBAT, source the pin), the SN limit XSN
    (drain SD, gate VCTL, source SN), SN's load XSL (drain SN, gate VCTL, source VSS), the
    pre-driver's SN nfet XA1 (drain G0, gate SN, source A1) and the nwell selector XW1 (drain
    NW, gate VBAT, source the pin) and XW2 (drain NW, gate the pin, source VBAT); in each
    comparator the input switch on a sense line (drain the line, gate GRUN, source the
    switch's node)."""
    la, lb, g, src = run.chip("v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.g)", "v(xdut.m)")
    gpa, gpb = run.chip("v(xdut.xda.pg)", "v(xdut.xdb.pg)")
    rail = run.rail()
    vctl, = run.chip("v(vctl_chip)")
    zero = np.zeros_like(run.t)
    devices = {"sr_a": (la, g, src), "sr_b": (lb, g, src),
               "gnd_a": (la, lb, zero), "gnd_b": (lb, la, zero),
               "pfet_a": (la, gpa, rail), "pfet_b": (lb, gpb, rail),
               "clamp_a": (la, g, zero), "clamp_b": (lb, g, zero)}
    for side, pin in (("a", la), ("b", lb)):
        sd, sn, nw, g0, a1 = run.chip(*(f"v(xdut.xd{side}.{n})" for n in
                                        ("sd", "sn", "nw", "g0", "a1")))
        devices.update({f"sense_{side}": (sd, rail, pin), f"sn_limit_{side}": (sd, vctl, sn),
                        f"sn_load_{side}": (sn, vctl, zero), f"sn_nfet_{side}": (g0, sn, a1),
                        f"nwell_sel1_{side}": (nw, rail, pin),
                        f"nwell_sel2_{side}": (nw, pin, rail)})
    for zcd, port, line, node in ZCD_INPUTS:
        vd, vg, vs = run.chip(f"v(xdut.{line})", f"v(xdut.{zcd}.grun)", f"v(xdut.{zcd}.{node})")
        devices[f"{zcd[1:]}_{port}_switch"] = (vd, vg, vs)
    return devices


def ratings(run):
    """Each pin device's largest |VDS|, |VGS|, |VGD| and its worst switching cycle's time
    above 1.95 V (the kit's model range for 1.8 V devices) and above 2.2 V (design review of the
    first cut, F3), for the devices of pin_devices; the largest of these voltages and of these times
    over all the devices; the ESD diodes' largest reverse voltage (pin to VSS and VBAT to
    the pin; their rating is 5.5 V) and the pin-to-VBAT diode's forward charge in the worst
    cycle (the charge it injects)."""
    t = run.t
    opens, _ = run.windows()
    out = []
    worst_v, worst_ns = -1.0, -1.0
    for name, (vd, vg, vs) in pin_devices(run).items():
        vds, vgs, vgd, (ns195, ns22) = m.terminal_stress(t, vd, vg, vs, opens, CYCLE)
        out += [(f"{name}_vds_max_v", vds), (f"{name}_vgs_max_v", vgs),
                (f"{name}_vgd_max_v", vgd), (f"{name}_ns_above_1v95", ns195),
                (f"{name}_ns_above_2v2", ns22)]
        worst_v, worst_ns = max(worst_v, vds, vgs, vgd), max(worst_ns, ns22)
    out += [("device_v_max", worst_v), ("device_ns_above_2v2_max", worst_ns)]
    la, lb = run.chip("v(xdut.la_p)", "v(xdut.lb_p)")
    rail = run.rail()
    out.append(("esd_reverse_max_v", float(max(la.max(), lb.max(), (rail - la).max(),
                                                 (rail - lb).max()))))
    ia, ib = run.v(ESD_FWD.format("xesa"), ESD_FWD.format("xesb"))
    q = m.charge_per_cycle(t, np.clip(ia, 0.0, None) + np.clip(ib, 0.0, None), opens, CYCLE)
    out.append(("esd_vbat_diode_q_fwd_pc_max", 1e12 * max(q)))
    return out


def common_mode(run):
    """Pin common mode at the vC peaks (zcd_s edges) after calibration (design review R7)."""
    t, vdd = run.t, run.vdd
    done, zs = run.v("v(cal_done)", "v(xdut.zs)")
    la, lb = run.chip("v(xdut.la_p)", "v(xdut.lb_p)")
    t_done = m.crossings(t, done, vdd / 2, "rise")
    edges = m.crossings(t, zs, vdd / 2, "both")
    if t_done.size == 0 or edges[edges > t_done[0]].size == 0:
        raise m.MeasureError("no zcd_s edge after calibration")
    edges = edges[edges > t_done[0]]
    en, = run.v("v(en)")
    off = m.crossings(t, en, vdd / 2, "fall")
    off = off[off > run.t_en]
    if off.size:
        edges = edges[edges < off[0]]  # while enabled (a review run may take EN low)
        if edges.size == 0:
            raise m.MeasureError("no zcd_s edge while enabled after calibration")
    cm = 0.5 * (np.interp(edges, t, la) + np.interp(edges, t, lb))
    return [("pin_cm_mv_max", 1e3 * float(np.max(np.abs(cm))))]


def junction(run):
    """Forward drain-to-nwell junction charge of the two main pfets per switching cycle
    (design review R6: in silicon that charge is injected into the substrate). The device
    model reports the junction current as ibd, positive when forward biased."""
    t = run.t
    opens, _ = run.windows()
    ja, jb = run.v(IBD.format("xda"), IBD.format("xdb"))
    q = m.charge_per_cycle(t, np.clip(ja, 0.0, None) + np.clip(jb, 0.0, None), opens, CYCLE)
    return [("qj_drain_nwell_pc_max", 1e12 * max(q))]


def enable(run):
    """EN taken low after power is up and back 5 us later (design review R5): where the fall
    landed, how fast S_R closed, the pins while disabled, and the restart."""
    t, vdd = run.t, run.vdd
    en, opn, done = run.v("v(en)", "v(xdut.open)", "v(cal_done)")
    la, lb, g, src = run.chip("v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.g)", "v(xdut.m)")
    falls = m.crossings(t, en, vdd / 2, "fall")
    falls = falls[falls > run.t_en]
    if falls.size == 0:
        return [("en_falls", 0.0)]
    tf = falls[0]
    rises = m.crossings(t, en, vdd / 2, "rise")
    rises = rises[rises > tf]
    tr = rises[0] if rises.size else t[-1]
    closed = m.crossings(t, g - src, VTH_ON, "rise")
    closed = closed[closed >= tf]
    sel = (t >= tf) & (t <= tr)
    out = [("en_falls", 1.0), ("en_fall_us", 1e6 * tf),
           ("en_fall_in_window", float(np.interp(tf, t, opn) > vdd / 2)),
           ("en_fall_to_sr_on_ns", 0.0 if np.interp(tf, t, g - src) > VTH_ON
            else (1e9 * (closed[0] - tf) if closed.size else -1.0)),
           ("pin_max_disabled_v", float(max(la[sel].max(), lb[sel].max()))),
           ("pin_min_disabled_v", float(min(la[sel].min(), lb[sel].min())))]
    t_on = tf if np.interp(tf, t, g - src) > VTH_ON else (closed[0] if closed.size else tr)
    late = (t >= t_on + 2e-9) & (t <= tr)
    if np.count_nonzero(late):
        out.append(("pin_max_after_sr_on_v", float(max(la[late].max(), lb[late].max()))))
    if rises.size:
        redone = m.crossings(t, done, vdd / 2, "rise")
        redone = redone[redone > tr]
        out.append(("t_cal_again_us", 1e6 * (redone[0] - tr) if redone.size else -1.0))
        opens = m.crossings(t, opn, vdd / 2, "rise")
        out.append(("windows_after_enable", float(np.count_nonzero(opens > tr))))
    return out


def supply(run):
    """The chip's supplies through the package (design review of the first cut, F4), from the
    first window on: VCTL's lowest level against vBAT at the battery (its droop), vBAT at the
    chip pin, and the chip's VSS against the board's ground."""
    t, vdd = run.t, run.vdd
    opens, _ = run.windows()
    sel = t >= opens[0]
    vctl, = run.chip("v(vctl_chip)")
    vbat = run.rail()
    vss, = run.v("v(vss_chip)")
    return [("vctl_droop_mv", 1e3 * float(vdd - vctl[sel].min())),
            ("vbat_chip_min_v", float(vbat[sel].min())),
            ("vbat_chip_max_v", float(vbat[sel].max())),
            ("vss_bounce_mv", 1e3 * float(np.abs(vss[sel]).max()))]


def board(run):
    """The chip's VBAT and VCTL (against its VSS pin) against the board's rail (after the
    bench's 1 ohm, against the board's ground), from the first window on: the largest
    difference of each, from the package and the chip's decoupling."""
    t = run.t
    opens, _ = run.windows()
    sel = t >= opens[0]
    vctl, = run.chip("v(vctl_chip)")
    vbat = run.rail()
    rail, = run.v("v(vrail)")
    return [("vbat_chip_vs_board_mv_max", 1e3 * float(np.abs(vbat - rail)[sel].max())),
            ("vctl_chip_vs_board_mv_max", 1e3 * float(np.abs(vctl - rail)[sel].max()))]


def idle(run):
    """Highest pin voltage and mean control current over the record after enable."""
    t = run.t
    la, lb = run.chip("v(xdut.la_p)", "v(xdut.lb_p)")
    i_ctl, = run.v("i(victl)")
    sel = t >= run.t_en
    return [("pin_max_all_v", float(max(la[sel].max(), lb[sel].max()))),
            ("i_ctrl_all_ua", 1e6 * m.mean(t, i_ctl, run.t_en, t[-1]))]


# Nodes that switch rail to rail within a nanosecond: the S_R gate, the pins, the window's
# outputs, the diodes' gates, zcd_s and the edge pulse.
SWING_NODES = ("v(xdut.g)", "v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.cut)", "v(xdut.open)",
               "v(xdut.xda.pg)", "v(xdut.xdb.pg)", "v(xdut.zs)", "v(xdut.epg)")


def setup_times(t, data, clock, level, t0, near=50e-9):
    """For each rising edge of `clock` after t0, the time since the nearest crossing of
    `data` (either direction, within `near`): positive when data settled first, negative when
    it crossed after the clock edge. A clock edge with no data crossing near it is an error."""
    edges = m.crossings(t, clock, level, "rise")
    edges = edges[edges > t0]
    if edges.size == 0:
        raise m.MeasureError("no clock edge to judge")
    flips = m.crossings(t, data, level, "both")
    out = []
    for te in edges:
        if flips.size == 0:
            raise m.MeasureError("a clock edge with no data edge near it")
        k = int(np.argmin(np.abs(flips - te)))
        if abs(flips[k] - te) > near:
            raise m.MeasureError(f"a clock edge at {te:.4g} s with no data edge near it")
        out.append(te - flips[k])
    return np.array(out)


def step_swing(t, ys, t0):
    """Largest change of any of the waveforms ys across one time step after t0."""
    sel = t[1:] > t0
    if not np.any(sel):
        raise m.MeasureError("no time step after the start")
    return float(max(np.max(np.abs(np.diff(y))[sel]) for y in ys))


def small_steps(t, t0, below=1e-12):
    """The smallest time step after t0, and how many steps after t0 are shorter than `below`:
    a run whose steps are cut far below the edges' own times is near "timestep too small"."""
    sel = t[1:] > t0
    if not np.any(sel):
        raise m.MeasureError("no time step after the start")
    dt = np.diff(t)[sel]
    if np.any(dt <= 0):
        raise m.MeasureError("time does not increase")
    return float(dt.min()), int(np.count_nonzero(dt < below))


def numerics(run):
    """How finely the run resolved the logic's edges. epg_setup_ns_min: the least time by
    which ZS0 (the side of a zcd_s edge) settles before the edge pulse EPG rises after
    calibration; the logic samples ZS0 there. step_swing_v_max: the largest change of a
    switching node within one time step after enable; a step that jumps most of the rail has
    stepped over an edge (runs at a looser step tolerance jumped over S_R's closing: under
    0.65 V at the deck's tolerance, about 1.8 V with set xtrtol 2, 3 or 7). step_min_ps and
    steps_under_1ps: the smallest step after enable and the count of steps under 1 ps."""
    t, vdd = run.t, run.vdd
    done, zs0, epg = run.v("v(cal_done)", "v(xdut.zs0)", "v(xdut.epg)")
    t_done = m.crossings(t, done, vdd / 2, "rise")
    if t_done.size == 0:
        raise m.MeasureError("CAL_DONE never rises")
    setup = setup_times(t, zs0, epg, vdd / 2, t_done[0])
    dt_min, n_short = small_steps(t, run.t_en)
    return [("epg_setup_ns_min", 1e9 * float(setup.min())),
            ("step_swing_v_max", step_swing(t, run.v(*SWING_NODES), run.t_en)),
            ("step_min_ps", 1e12 * dt_min), ("steps_under_1ps", float(n_short))]


def window_charges(t, i_in, i_ctl, i_tank, opens, closes, cycle=CYCLE, span=(20e-9, 100e-9)):
    """Charge account of each window whose switching cycle lies whole in the record.

    i_in: current from the chip into VBAT (positive: delivered); i_ctl: current drawn from
    VCTL; i_tank: tank current. Each window's cycle is [t_open - cycle/2, t_open + cycle/2).
    q_in and q_out: charge delivered into VBAT and taken out of it over the cycle; rev_pct:
    q_out over q_in (infinite with nothing delivered); q_ctl: the VCTL charge from span[0]
    before the opening to span[1] after the closing, above the median VCTL current of the
    whole record (the drive that the window adds); q_gain = q_in - q_out - q_ctl, what the
    window leaves in the battery; i_open: |i_tank| at the opening. Returns a list of dicts.
    """
    t, i_in = m._check(t, i_in)
    _, i_ctl = m._check(t, i_ctl)
    _, i_tank = m._check(t, i_tank)
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    if opens.size == 0:
        raise m.MeasureError("no window to account")
    idle = float(np.median(i_ctl))
    fwd = np.clip(i_in, 0.0, None)
    rev = np.clip(-i_in, 0.0, None)
    out = []
    for tw in opens:
        t0, t1 = tw - cycle / 2, tw + cycle / 2
        if t0 < t[0] or t1 > t[-1]:
            continue
        later = closes[closes > tw]
        if later.size == 0 or later[0] > t1:
            raise m.MeasureError(f"the window opened at {tw:.4g} s does not close in its cycle")
        a, b = tw - span[0], later[0] + span[1]
        q_in = m.integral(t, fwd, t0, t1)
        q_out = m.integral(t, rev, t0, t1)
        q_ctl = m.integral(t, i_ctl, a, b) - idle * (b - a)
        out.append({"t_open": float(tw), "i_open": float(abs(np.interp(tw, t, i_tank))),
                    "q_in": q_in, "q_out": q_out,
                    "rev_pct": 100.0 * q_out / q_in if q_in > 0 else float("inf"),
                    "q_ctl": q_ctl, "q_gain": q_in - q_out - q_ctl})
    if not out:
        raise m.MeasureError("no window with its whole cycle in the record")
    return out


def gap_windows(opens, t_off, t_on):
    """Windows before a carrier gap [t_off, t_on), inside it and after it, and the delay from
    the carrier's return to the first window after it (None if none came)."""
    opens = np.asarray(opens, dtype=float)
    if not t_on > t_off:
        raise m.MeasureError("the carrier gap must end after it starts")
    after = opens[opens >= t_on]
    return (int(np.count_nonzero(opens < t_off)),
            int(np.count_nonzero((opens >= t_off) & (opens < t_on))), int(after.size),
            float(after[0] - t_on) if after.size else None)


def env_param(name, default):
    """A bench parameter that signoff passes in the environment, as a number."""
    text = os.environ.get(name)
    if text is None:
        return float(default)
    try:
        value = float(text)
    except ValueError:
        raise m.MeasureError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise m.MeasureError(f"{name} is not finite")
    return value


def low_current(run):
    """Windows at small tank current (design review of the closed corners, G3): each window's
    charge account (a table in the log), the worst, windows that left less in the battery than
    they took, windows around a carrier gap (bench parameters t_emf_off and t_emf_on), net
    battery power from the first window on, and the power against P_O' at the run's own EMF
    (bench parameter emf)."""
    t, vdd = run.t, run.vdd
    i_pin, i_ctl, i_tank, i_bat = run.v("i(vibat)", "i(victl)", "i(vil)", "i(vbat)")
    emf = env_param("SIGNOFF_EMF", V_EMF)
    t_off = env_param("SIGNOFF_T_EMF_OFF", 1.0)
    t_on = env_param("SIGNOFF_T_EMF_ON", 1.0)
    opn, = run.v("v(xdut.open)")
    if m.crossings(t, opn, vdd / 2, "rise").size == 0:
        # no window in the whole run: the battery only feeds the receiver's own current
        return [("lc_windows", 0.0),
                ("lc_p_bat_after_enable_uw", 1e6 * vdd * m.mean(t, i_bat, run.t_en, t[-1]))]
    opens, closes = run.windows()
    rows = window_charges(t, -i_pin, i_ctl, i_tank, opens, closes)
    for k, w in enumerate(rows):
        print(f"window {k:2d} at {1e6 * w['t_open']:8.3f} us: i_open {1e3 * w['i_open']:6.2f} mA"
              f"  in {1e12 * w['q_in']:7.1f} pC  out {1e12 * w['q_out']:6.2f} pC"
              f"  reverse {w['rev_pct']:6.2f} %  drive {1e12 * w['q_ctl']:5.1f} pC"
              f"  gain {1e12 * w['q_gain']:7.1f} pC")
    p_all = vdd * m.mean(t, i_bat, opens[0], t[-1])
    out = [("lc_windows", float(len(rows))),
           ("lc_i_open_min_ma", 1e3 * min(w["i_open"] for w in rows)),
           ("lc_rev_pct_max", max(w["rev_pct"] for w in rows)),
           ("lc_q_gain_min_pc", 1e12 * min(w["q_gain"] for w in rows)),
           ("lc_windows_losing", float(sum(w["q_gain"] <= 0 for w in rows))),
           ("lc_p_bat_from_first_window_uw", 1e6 * p_all)]
    if emf > 0:
        p_set = vdd * m.mean(t, i_bat, t[-1] - 4 * PATTERN, t[-1])
        out.append(("lc_eff_own_emf_pct", m.efficiency_pct(p_set, m.p_o_prime(emf, R_SER))))
    if t_on > t_off and t_off < t[-1]:
        before, during, after, resume = gap_windows(opens, t_off, t_on)
        out += [("lc_windows_before_gap", float(before)), ("lc_windows_in_gap", float(during)),
                ("lc_windows_after_gap", float(after)),
                ("lc_resume_us", 1e6 * resume if resume is not None else -1.0)]
    return out


# Groups whose figures are rows of the specification: one that cannot be measured makes the
# run fail. The others are review figures: their errors are printed, and the rows stand.
ROW_GROUPS = [calibration, power, control_current, reverse]
GROUPS = ROW_GROUPS + [pacing, review, ratings, common_mode, junction, enable, supply, board,
                       idle, numerics, low_current]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ.get("SIGNOFF_VDD", "1.8"))
    status = 0
    try:
        run = Run(m.read_raw(os.path.join(folder, "system.raw")), vdd)
    except m.MeasureError as err:
        print(f"error: {err}")
        return 1
    for group in GROUPS:
        try:
            for name, value in group(run):
                print(f"{name} = {value:.6g}")
        except m.MeasureError as err:
            print(f"error: {group.__name__}: {err}")
            if group in ROW_GROUPS:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
