"""Tests of the system bench's figures on how finely a run resolved the logic's edges."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import system_post as post  # noqa: E402


def _square(t, edges, lo=0.0, hi=1.8):
    """A level that toggles at each time in edges, starting low."""
    return np.where(np.searchsorted(edges, t, side="right") % 2 == 1, hi, lo)


def _pulses(t, starts, width=3.5e-9):
    clock = np.zeros_like(t)
    for s in starts:
        clock[(t >= s) & (t < s + width)] = 1.8
    return clock


def test_setup_times_sign_and_worst():
    t = np.linspace(0.0, 3e-6, 3_000_001)          # 1 ps steps
    data_edges = np.array([0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6])
    data = _square(t, data_edges)
    # clock pulses 2, 2 and 3 ns after the data edges, and one 1 ns BEFORE its data edge:
    # that one must read -1 ns and be the worst
    offsets = np.array([2e-9, 2e-9, 3e-9, -1e-9])
    d = post.setup_times(t, data, _pulses(t, data_edges + offsets), 0.9, 0.1e-6)
    assert d == pytest.approx(offsets, abs=2e-12)
    assert d.min() == pytest.approx(-1e-9, abs=2e-12)
    # the same margins in the other order give the same worst, now first
    d2 = post.setup_times(t, data, _pulses(t, data_edges + offsets[::-1]), 0.9, 0.1e-6)
    assert d2 == pytest.approx(offsets[::-1], abs=2e-12)
    assert d2.min() == pytest.approx(-1e-9, abs=2e-12)
    # only the clock edges after t0 count
    assert post.setup_times(t, data, _pulses(t, data_edges + offsets), 0.9, 1.8e-6).size == 1


def test_setup_times_refuses_a_clock_without_its_data_edge():
    t = np.linspace(0.0, 2e-6, 200_001)
    data = _square(t, np.array([0.5e-6]))
    clock = np.zeros_like(t)
    clock[(t >= 0.502e-6) & (t < 0.505e-6)] = 1.8
    clock[(t >= 1.2e-6) & (t < 1.203e-6)] = 1.8       # no data edge within 50 ns
    with pytest.raises(post.m.MeasureError):
        post.setup_times(t, data, clock, 0.9, 0.1e-6)
    with pytest.raises(post.m.MeasureError):           # no clock edge at all
        post.setup_times(t, data, np.zeros_like(t), 0.9, 0.1e-6)
    with pytest.raises(post.m.MeasureError):           # no data edge at all
        post.setup_times(t, np.zeros_like(t), clock, 0.9, 0.1e-6)


def test_step_swing_finds_the_jump():
    t = np.linspace(0.0, 100e-9, 1001)
    ramp = np.clip((t - 10e-9) / 5e-9, 0.0, 1.0) * 1.8   # 1.8 V over 50 steps: 36 mV a step
    jump = np.where(t >= 60e-9, 1.5, 0.0)                 # 1.5 V in one step
    assert post.step_swing(t, [ramp], 0.0) == pytest.approx(0.036, rel=1e-6)
    assert post.step_swing(t, [ramp, jump], 0.0) == pytest.approx(1.5)
    assert post.step_swing(t, [jump, ramp], 0.0) == pytest.approx(1.5)
    # a jump before t0 does not count
    assert post.step_swing(t, [ramp, jump], 70e-9) == 0.0
    with pytest.raises(post.m.MeasureError):
        post.step_swing(t, [ramp], 200e-9)


def test_numerics_needs_its_vectors():
    t = np.linspace(0.0, 5e-6, 5001)
    vec = {"time": t, "v(en)": np.where(t > 1e-6, 1.8, 0.0),
           "v(cal_done)": np.where(t > 2e-6, 1.8, 0.0)}
    run = post.Run(vec, 1.8)
    with pytest.raises(post.m.MeasureError):
        post.numerics(run)


# ---- windows at small tank current -----------------------------------------------------------

def _window_record(q_in_pc, q_out_pc, q_ctl_pc, i_open_ma, t_first=1e-6, cycle=1.5e-6):
    """Windows every `cycle` from t_first: a 30 ns delivery pulse carrying q_in, then a 10 ns
    reverse pulse carrying q_out; VCTL draws 10 uA idle plus a 20 ns pulse of q_ctl; the tank
    current at each opening is i_open. OPEN is high for the 30 ns."""
    n = len(q_in_pc)
    t = np.linspace(0.0, t_first + n * cycle, int((t_first + n * cycle) / 0.1e-9) + 1)
    i_in = np.zeros_like(t)
    i_ctl = np.full_like(t, 10e-6)
    i_tank = np.zeros_like(t)
    opn = np.zeros_like(t)
    for k in range(n):
        tw = t_first + k * cycle
        on = (t >= tw) & (t < tw + 30e-9)
        back = (t >= tw + 30e-9) & (t < tw + 40e-9)
        drive = (t >= tw + 40e-9) & (t < tw + 60e-9)
        i_in[on] = q_in_pc[k] * 1e-12 / 30e-9
        i_in[back] = -q_out_pc[k] * 1e-12 / 10e-9
        i_ctl[drive] += q_ctl_pc[k] * 1e-12 / 20e-9
        i_tank[(t >= tw - 100e-9) & (t < tw + 100e-9)] = -i_open_ma[k] * 1e-3
        opn[on] = 1.8
    opens = post.m.crossings(t, opn, 0.9, "rise")
    closes = post.m.crossings(t, opn, 0.9, "fall")
    return t, i_in, i_ctl, i_tank, opens, closes


def test_window_charges_known_account():
    t, i_in, i_ctl, i_tank, opens, closes = _window_record(
        [600.0, 100.0], [6.0, 30.0], [35.0, 35.0], [23.0, 8.0])
    rows = post.window_charges(t, i_in, i_ctl, i_tank, opens, closes)
    assert len(rows) == 2
    assert 1e12 * rows[0]["q_in"] == pytest.approx(600.0, rel=1e-2)
    assert 1e12 * rows[0]["q_out"] == pytest.approx(6.0, rel=2e-2)
    assert rows[0]["rev_pct"] == pytest.approx(1.0, rel=3e-2)
    assert rows[1]["rev_pct"] == pytest.approx(30.0, rel=3e-2)
    assert 1e12 * rows[0]["q_ctl"] == pytest.approx(35.0, rel=2e-2)
    assert 1e12 * rows[1]["q_gain"] == pytest.approx(100.0 - 30.0 - 35.0, abs=1.5)
    assert 1e3 * rows[0]["i_open"] == pytest.approx(23.0)
    assert 1e3 * rows[1]["i_open"] == pytest.approx(8.0)


def test_window_charges_worst_in_both_orders():
    for order in ([0, 1], [1, 0]):
        q_in = np.array([600.0, 40.0])[order]
        q_out = np.array([6.0, 30.0])[order]
        i_open = np.array([23.0, 3.0])[order]
        rows = post.window_charges(*_window_record(q_in, q_out, [35.0, 35.0], i_open))
        assert max(r["rev_pct"] for r in rows) == pytest.approx(75.0, rel=3e-2)
        assert 1e12 * min(r["q_gain"] for r in rows) == pytest.approx(40.0 - 30.0 - 35.0, abs=1.5)
        assert 1e3 * min(r["i_open"] for r in rows) == pytest.approx(3.0)


def test_window_charges_refuses_bad_input():
    t, i_in, i_ctl, i_tank, opens, closes = _window_record([600.0], [6.0], [35.0], [23.0])
    with pytest.raises(post.m.MeasureError):           # no window
        post.window_charges(t, i_in, i_ctl, i_tank, [], closes)
    with pytest.raises(post.m.MeasureError):           # a window that never closes
        post.window_charges(t, i_in, i_ctl, i_tank, opens, [])
    with pytest.raises(post.m.MeasureError):           # records of unequal length
        post.window_charges(t, i_in[:-5], i_ctl, i_tank, opens, closes)
    bad = i_in.copy()
    bad[100] = np.nan
    with pytest.raises(post.m.MeasureError):           # garbled values
        post.window_charges(t, bad, i_ctl, i_tank, opens, closes)
    with pytest.raises(post.m.MeasureError):           # no whole cycle in the record
        post.window_charges(t, i_in, i_ctl, i_tank, opens + 1.0e-6, closes + 1.0e-6)


def test_gap_windows_counts_and_resume():
    opens = np.array([20e-6, 23e-6, 26e-6, 41.5e-6, 43e-6])
    assert post.gap_windows(opens, 25e-6, 35e-6) == (2, 1, 2, pytest.approx(6.5e-6))
    assert post.gap_windows(opens[:3], 25e-6, 35e-6) == (2, 1, 0, None)
    with pytest.raises(post.m.MeasureError):
        post.gap_windows(opens, 35e-6, 25e-6)


def test_low_current_needs_its_vectors(monkeypatch):
    t = np.linspace(0.0, 5e-6, 5001)
    opn = np.where((t > 3e-6) & (t < 3.03e-6), 1.8, 0.0)
    vec = {"time": t, "v(en)": np.where(t > 1e-6, 1.8, 0.0), "v(xdut.open)": opn}
    run = post.Run(vec, 1.8)
    with pytest.raises(post.m.MeasureError):
        post.low_current(run)
    monkeypatch.setenv("SIGNOFF_EMF", "eighty")
    with pytest.raises(post.m.MeasureError):
        post.env_param("SIGNOFF_EMF", 0.15)
    monkeypatch.setenv("SIGNOFF_EMF", "0.08")
    assert post.env_param("SIGNOFF_EMF", 0.15) == pytest.approx(0.08)


def test_low_current_with_no_window():
    t = np.linspace(0.0, 5e-6, 5001)
    vec = {"time": t, "v(en)": np.where(t > 1e-6, 1.8, 0.0), "v(xdut.open)": np.zeros_like(t),
           "i(vibat)": np.zeros_like(t), "i(victl)": np.full_like(t, 40e-6),
           "i(vil)": np.zeros_like(t), "i(vbat)": np.full_like(t, -40e-6)}
    out = dict(post.low_current(post.Run(vec, 1.8)))
    assert out["lc_windows"] == 0.0
    assert out["lc_p_bat_after_enable_uw"] == pytest.approx(-72.0)
