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
