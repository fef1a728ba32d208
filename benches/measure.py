"""Measurements on Broadcoil's transient waveforms.

Each function takes sampled waveforms (time in seconds, values in SI units) as ngspice writes
them (unevenly spaced) and returns a figure. Every function refuses input it cannot judge:
missing vectors, too short a record, an event that never happens. It raises MeasureError, and
the bench then prints no figure, so the row fails instead of passing on a default value.

Definitions (Broadcoil specification, section Rows; architecture, section Benches and figures):
- P_O' = vEMF^2 / (8 R_SER): the coil's deliverable power, 896 uW at 150 mV and 3.14 ohm.
- eff_pct: mean power into the battery (net: VCTL draws from the same rail) over whole
  3 us patterns (two windows, one a side, at N = 3) after a settling check, over P_O'.
- reverse_pct: per switching cycle (one window each), the charge that flows out of VBAT into
  the chip over the charge delivered into VBAT, leakage included; the worst cycle.
- t_start_us: from EN rising until the power into the battery, averaged over a sliding whole
  pattern, first reaches half its settled value.
"""

import struct

import numpy as np


class MeasureError(ValueError):
    """A waveform does not allow the measurement: the figure must not be printed."""


def p_o_prime(v_emf, r_ser):
    """The coil's deliverable power vEMF^2 / (8 R_SER) (reference, section II)."""
    if v_emf <= 0 or r_ser <= 0:
        raise MeasureError("EMF and series resistance must be positive")
    return v_emf ** 2 / (8.0 * r_ser)


# ---------------------------------------------------------------------------------------------
# ngspice raw files

def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real transient data) into {name: array}.

    Names are lower case, as ngspice writes them ('time', 'v(la)', 'i(vbat)').
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as err:
        raise MeasureError(f"no raw file: {err}") from err
    header = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError("raw file ends inside its header")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvars = int(header.get("no. variables", "0"))
            if nvars <= 0:
                raise MeasureError("raw file has no variables")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise MeasureError("raw file has a garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise MeasureError("complex raw data is not a transient")
    npoints = int(header.get("no. points", "0"))
    nvars = len(names)
    if npoints <= 0 or nvars == 0:
        raise MeasureError("raw file holds no points")
    if key == "binary":
        need = npoints * nvars * 8
        if len(data) - pos < need:
            raise MeasureError("raw file is cut short")
        table = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
        table = table.reshape(npoints, nvars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        rows = []
        i = 0
        try:
            for _ in range(npoints):
                i += 1  # point index
                rows.append([float(tokens[i + k]) for k in range(nvars)])
                i += nvars
        except (IndexError, ValueError) as err:
            raise MeasureError("raw file has garbled values") from err
        table = np.array(rows)
    out = {name: np.array(table[:, k]) for k, name in enumerate(names)}
    time = out.get("time")
    if time is None:
        raise MeasureError("raw file has no time vector")
    out["time"] = np.abs(time)
    if np.any(np.diff(out["time"]) < 0):
        raise MeasureError("time runs backwards in the raw file")
    return out


def need(vectors, *names):
    """The named vectors, or MeasureError naming the first that is missing or not finite."""
    result = []
    for name in names:
        if name not in vectors:
            raise MeasureError(f"vector {name} is missing")
        value = np.asarray(vectors[name], dtype=float)
        if value.size < 2 or not np.all(np.isfinite(value)):
            raise MeasureError(f"vector {name} is empty or not finite")
        result.append(value)
    return result


# ---------------------------------------------------------------------------------------------
# Basic operations on unevenly sampled waveforms

def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length records of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    return t, y


def crossings(t, y, level, direction="both"):
    """Times at which y crosses level (linear interpolation); direction 'rise', 'fall', 'both'."""
    t, y = _check(t, y)
    d = y - level
    above = d > 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in idx:
        rising = above[i + 1]
        if direction == "rise" and not rising:
            continue
        if direction == "fall" and rising:
            continue
        d0, d1 = d[i], d[i + 1]
        frac = d0 / (d0 - d1) if d1 != d0 else 0.0
        times.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(times)


def integral(t, y, t0, t1):
    """Integral of y from t0 to t1 (trapezoids, ends interpolated)."""
    t, y = _check(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"interval {t0:.4g}..{t1:.4g} s lies outside the record")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, t0, t1):
    """Mean of y over t0..t1."""
    return integral(t, y, t0, t1) / (t1 - t0)


# ---------------------------------------------------------------------------------------------
# Figures of the system bench

def settled_power(t, p, t_end, pattern=3e-6, count=4, tolerance=0.02):
    """Mean of p over the last `count` whole patterns before t_end, after a settling check.

    The check: the mean of each pattern lies within `tolerance` (share of the overall mean)
    of the overall mean; otherwise the tank has not settled and MeasureError is raised.
    Returns (mean, spread), spread being the largest departure as a share of the mean.
    """
    t0 = t_end - count * pattern
    means = [mean(t, p, t0 + k * pattern, t0 + (k + 1) * pattern) for k in range(count)]
    overall = float(np.mean(means))
    if overall <= 0:
        raise MeasureError("no net power reaches the battery")
    spread = max(abs(m - overall) for m in means) / overall
    if spread > tolerance:
        raise MeasureError(f"not settled: pattern means spread {100 * spread:.1f} % of their mean")
    return overall, spread


def efficiency_pct(p_settled, p_ref):
    """Net power into the battery as a share of P_O', in percent."""
    if p_ref <= 0:
        raise MeasureError("reference power must be positive")
    return 100.0 * p_settled / p_ref


def start_time(t, p, t_enable, p_settled, pattern=3e-6, step=0.1e-6):
    """Time from t_enable until the pattern-averaged power first reaches half of p_settled."""
    t, p = _check(t, p)
    if p_settled <= 0:
        raise MeasureError("settled power must be positive")
    # Running integral, so that each sliding mean is a difference of two samples.
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (p[1:] + p[:-1]) * np.diff(t))))
    ends = np.arange(max(t_enable, t[0]) + pattern, t[-1] + 1e-15, step)
    if ends.size == 0:
        raise MeasureError("record too short for one pattern after enable")
    avg = (np.interp(ends, t, cum) - np.interp(ends - pattern, t, cum)) / pattern
    hit = np.nonzero(avg >= 0.5 * p_settled)[0]
    if hit.size == 0:
        raise MeasureError("power never reaches half its settled value")
    return float(ends[hit[0]] - t_enable)


def reverse_share(t, i_in, windows, cycle=1.5e-6):
    """Reverse charge of every switching cycle, in percent, and the worst.

    i_in is the current from the chip into VBAT (positive: delivered). Each window time opens a
    cycle [t_w - cycle/2, t_w + cycle/2): one window each. Returns (worst_pct, list of pct).
    """
    t, i_in = _check(t, i_in)
    windows = np.asarray(windows, dtype=float)
    if windows.size == 0:
        raise MeasureError("no switching cycle to judge")
    fwd = np.clip(i_in, 0.0, None)
    rev = np.clip(-i_in, 0.0, None)
    shares = []
    for tw in windows:
        t0 = max(tw - cycle / 2, t[0])
        t1 = min(tw + cycle / 2, t[-1])
        if t1 - t0 < 0.9 * cycle:
            continue  # a cycle cut by the record's ends is not whole
        q_in = integral(t, fwd, t0, t1)
        q_out = integral(t, rev, t0, t1)
        if q_in <= 0:
            shares.append(float("inf"))
        else:
            shares.append(100.0 * q_out / q_in)
    if not shares:
        raise MeasureError("no whole switching cycle in the record")
    return max(shares), shares


def charge_per_cycle(t, i, windows, cycle=1.5e-6):
    """Charge of the positive part of i in each whole switching cycle around a window.

    Each window time opens a cycle [t_w - cycle/2, t_w + cycle/2); a cycle cut by the record's
    ends is left out. Returns the list of charges, in coulombs, in the windows' order.
    """
    t, i = _check(t, i)
    windows = np.asarray(windows, dtype=float)
    if windows.size == 0:
        raise MeasureError("no switching cycle to judge")
    pos = np.clip(i, 0.0, None)
    out = []
    for tw in windows:
        t0 = max(tw - cycle / 2, t[0])
        t1 = min(tw + cycle / 2, t[-1])
        if t1 - t0 < 0.9 * cycle:
            continue
        out.append(integral(t, pos, t0, t1))
    if not out:
        raise MeasureError("no whole switching cycle in the record")
    return out


def intervals_above(t, y, level):
    """(start, end) pairs of the intervals in which y > level."""
    t, y = _check(t, y)
    rises = list(crossings(t, y, level, "rise"))
    falls = list(crossings(t, y, level, "fall"))
    if y[0] > level:
        rises.insert(0, t[0])
    if y[-1] > level:
        falls.append(t[-1])
    if len(rises) != len(falls):
        raise MeasureError("unpaired edges")
    return list(zip(rises, falls))


def overlap_time(t, a, level_a, b, level_b, t0, t1):
    """Total time within t0..t1 in which a > level_a and b > level_b at once."""
    t, a = _check(t, a)
    _, b = _check(t, b)
    both = ((a > level_a) & (b > level_b)).astype(float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("interval holds too few samples")
    tt = t[sel]
    bb = both[sel]
    # Time-weighted: a sample's state holds until the next sample (edges are resolved by the
    # simulator's step near each trip).
    return float(np.sum(bb[:-1] * np.diff(tt)))


def dead_times(t, sr_on, pf_on, t0, t1):
    """Dead times around one window within t0..t1, from two 'conducts' waveforms (>0.5 = on).

    Returns (before, after): from S_R turning off to the pfet turning on, and from the pfet
    turning off to S_R turning on. A negative value is an overlap.
    """
    sr_off = [x for x in crossings(t, sr_on, 0.5, "fall") if t0 <= x <= t1]
    sr_back = [x for x in crossings(t, sr_on, 0.5, "rise") if t0 <= x <= t1]
    pf_up = [x for x in crossings(t, pf_on, 0.5, "rise") if t0 <= x <= t1]
    pf_down = [x for x in crossings(t, pf_on, 0.5, "fall") if t0 <= x <= t1]
    if not (sr_off and sr_back and pf_up and pf_down):
        raise MeasureError("a window lacks one of its four gate edges")
    return pf_up[0] - sr_off[0], sr_back[-1] - pf_down[-1]


def peak_offset(t, i, t_open, t_close, half_period=500e-9):
    """Window centre minus the time of the current's peak nearest to it.

    The peak is the extremum of |i| within half a half-period of the centre, refined by a
    parabola through the three samples around it. Positive: the window comes late.
    """
    t, i = _check(t, i)
    centre = 0.5 * (t_open + t_close)
    sel = np.nonzero((t > centre - half_period / 2) & (t < centre + half_period / 2))[0]
    if sel.size < 3:
        raise MeasureError("too few samples around the window")
    k = sel[np.argmax(np.abs(i[sel]))]
    if k in (sel[0], sel[-1]):
        raise MeasureError("no current peak near the window")
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    y0, y1, y2 = np.abs(i[k - 1]), np.abs(i[k]), np.abs(i[k + 1])
    denom = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denom
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denom
    peak = -b / (2 * a) if a < 0 else t1
    return float(centre - peak)


def free_peak_offset(t, i, t_open, t_close, freq=1e6, span=400e-9, guard=5e-9):
    """Window centre minus the peak of the current as it would have run with no window.

    Once S_R opens, the bridge puts about vBAT across the coil and the current falls at once,
    so the largest |i| sits at the window's opening whenever the window opens before the
    free peak: peak_offset then reads about half the window, however early it opened. Here the
    free-ringing current over `span` before the opening (S_R closed, the tank alone) is fitted
    by a + b sin(wt) + c cos(wt) at the carrier, and the fit's extremum nearest the window
    centre is the free peak. Positive: the window comes late.
    """
    t, i = _check(t, i)
    sel = (t >= t_open - span) & (t <= t_open - guard)
    if np.count_nonzero(sel) < 8:
        raise MeasureError("too few samples before the window")
    w = 2 * np.pi * freq
    ts, ys = t[sel], i[sel]
    basis = np.column_stack([np.ones_like(ts), np.sin(w * ts), np.cos(w * ts)])
    (a, b, c), *_ = np.linalg.lstsq(basis, ys, rcond=None)
    amp = np.hypot(b, c)
    if amp < 1e-9 or amp < 5 * np.std(ys - basis @ np.array([a, b, c])):
        raise MeasureError("the current before the window is no sinusoid")
    # b sin(wt) + c cos(wt) = amp sin(wt + phi): extrema at wt + phi = pi/2 + k pi
    phi = np.arctan2(c, b)
    centre = 0.5 * (t_open + t_close)
    k = np.round((w * centre + phi - np.pi / 2) / np.pi)
    peak = (np.pi / 2 + k * np.pi - phi) / w
    return float(centre - peak)


# ---------------------------------------------------------------------------------------------
# Pacing of the windows (design review of the first cut, F2)

def missed_windows(edges, opens, n, t_end, lead=0.4e-6):
    """Windows that did not open, counted from the first window on.

    edges: times of the edges of zcd_s that the window logic saw (its clock pulses); opens:
    times at which a window opened; n: a window is due every n-th edge (3, or 1 with the
    strap). Each window belongs to the last edge before it. Between two windows whose edges
    lie k edges apart, ceil(k / n) - 1 windows are missing; after the last window, those due
    up to the last edge that lies at least `lead` (T_q and tau with margin) before t_end.
    Returns the count.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    opens = np.sort(np.asarray(opens, dtype=float))
    if n < 1:
        raise MeasureError("a window is due every n-th edge, n >= 1")
    if opens.size == 0:
        raise MeasureError("no window opened")
    idx = np.searchsorted(edges, opens, side="right") - 1
    if np.any(idx < 0):
        raise MeasureError("a window opened before any edge")
    idx = np.unique(idx)
    last_due = np.searchsorted(edges, t_end - lead, side="right") - 1
    # the tail: a virtual window one edge after the last edge that is due, so that the gap
    # counts the due edges a_last + n, a_last + 2n, ... up to last_due
    marks = list(idx) + ([last_due + 1] if last_due > idx[-1] else [])
    missed = 0
    for a, b in zip(marks[:-1], marks[1:]):
        missed += int(np.ceil((b - a) / n)) - 1
    return missed


def falls_after(t, y, level, t0, t1=None):
    """Number of falling crossings of y through level in t0 < t < t1 (t1: the record's end)."""
    falls = crossings(t, y, level, "fall")
    t1 = t[-1] if t1 is None else t1
    return int(np.count_nonzero((falls > t0) & (falls < t1)))


# ---------------------------------------------------------------------------------------------
# Device ratings (design review of the first cut, F3)

def terminal_stress(t, vd, vg, vs, windows, cycle=1.5e-6, levels=(1.95, 2.2)):
    """Voltage stress of one MOS device from its drain, gate and source waveforms.

    Returns (vds_max, vgs_max, vgd_max, [ns above each level]): the largest |VDS|, |VGS| and
    |VGD| over the record, and for each level the most time, over the whole switching cycles
    around the windows (as in reverse_share), in which any of the three exceeds it, in ns.
    """
    t, vd = _check(t, vd)
    _, vg = _check(t, vg)
    _, vs = _check(t, vs)
    vds, vgs, vgd = np.abs(vd - vs), np.abs(vg - vs), np.abs(vg - vd)
    worst = np.maximum(np.maximum(vds, vgs), vgd)
    above = []
    for level in levels:
        flag = (worst > level).astype(float)
        per_cycle = []
        for tw in np.asarray(windows, dtype=float):
            t0, t1 = tw - cycle / 2, tw + cycle / 2
            if t0 < t[0] or t1 > t[-1]:
                continue
            sel = (t >= t0) & (t <= t1)
            if np.count_nonzero(sel) < 2:
                raise MeasureError("a switching cycle holds too few samples")
            per_cycle.append(float(np.sum(flag[sel][:-1] * np.diff(t[sel]))))
        if not per_cycle:
            raise MeasureError("no whole switching cycle in the record")
        above.append(1e9 * max(per_cycle))
    return float(vds.max()), float(vgs.max()), float(vgd.max()), above
