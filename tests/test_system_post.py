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

def _ratings_run(t, **over):
    """A run whose every ratings vector is zero (the rail at 1.8 V) but those in `over`, with
    windows opening at 1.0, 2.5 and 4.0 us (OPEN high for 30 ns)."""
    vec = {"time": t, "v(en)": np.where(t > 0.1e-6, 1.8, 0.0)}
    opn = np.zeros_like(t)
    for tw in (1.0e-6, 2.5e-6, 4.0e-6):
        opn[(t >= tw) & (t < tw + 30e-9)] = 1.8
    vec["v(xdut.open)"] = opn
    names = ["v(vss_chip)", "v(xdut.la_p)", "v(xdut.lb_p)", "v(xdut.g)", "v(xdut.m)",
             "v(xdut.xda.pg)", "v(xdut.xdb.pg)", "v(xdut.la_s)", "v(xdut.lb_s)"]
    names += [f"v(xdut.xd{s}.{n})" for s in "ab" for n in ("sd", "sn", "nw", "g0", "a1")]
    names += [f"v(xdut.{z}.{n})" for z, n in (("xzs", "grun"), ("xzs", "nps"), ("xzs", "nns"),
                                              ("xza", "grun"), ("xza", "nns"),
                                              ("xzb", "grun"), ("xzb", "nns"))]
    names += [post.ESD_FWD.format(e) for e in ("xesa", "xesb")]
    for n in names:
        vec[n] = np.zeros_like(t)
    vec["v(vbat_chip)"] = np.full_like(t, 1.8)
    vec["v(vctl_chip)"] = np.full_like(t, 1.8)
    vec.update(over)
    return post.Run(vec, 1.8)


def _pulse(t, t0, width, level):
    return np.where((t >= t0) & (t < t0 + width), level, 0.0)


def test_ratings_sense_node_and_its_worst():
    t = np.linspace(0.0, 5e-6, 500_001)                 # 10 ps steps
    # SN of diode A at 2.5 V for 1 ns in the first cycle, 2.3 V for 2 ns in the second: XA1's
    # VGS reads 2.5 V, and its worst cycle above 2.2 V holds 2 ns
    sn = _pulse(t, 1.0e-6, 1e-9, 2.5) + _pulse(t, 2.5e-6, 2e-9, 2.3)
    out = dict(post.ratings(_ratings_run(t, **{"v(xdut.xda.sn)": sn})))
    assert out["sn_nfet_a_vgs_max_v"] == pytest.approx(2.5)
    assert out["sn_nfet_a_ns_above_2v2"] == pytest.approx(2.0, abs=0.02)
    assert out["sn_nfet_b_vgs_max_v"] == pytest.approx(0.0)
    # SN's load: drain SN, gate VCTL (1.8 V): its VGD is 2.5 - 1.8 at the first pulse, 1.8 idle
    assert out["sn_load_a_vgd_max_v"] == pytest.approx(1.8)
    assert out["sn_load_a_vds_max_v"] == pytest.approx(2.5)
    # the same pulses in the other order give the same worst
    sn2 = _pulse(t, 1.0e-6, 2e-9, 2.3) + _pulse(t, 2.5e-6, 1e-9, 2.5)
    out2 = dict(post.ratings(_ratings_run(t, **{"v(xdut.xda.sn)": sn2})))
    assert out2["sn_nfet_a_vgs_max_v"] == pytest.approx(2.5)
    assert out2["sn_nfet_a_ns_above_2v2"] == pytest.approx(2.0, abs=0.02)
    assert out2["device_v_max"] == pytest.approx(2.5)


def test_ratings_comparator_switch_and_esd_charge():
    t = np.linspace(0.0, 5e-6, 500_001)
    # sense line LB at 2.8 V for 1 ns with the switch's gate at 1.8 V and its node at 1.3 V:
    # zcd_a's switch sees 1.5 V drain to source and 1.0 V gate to drain; the ground nfet on LA
    # sees 2.8 V from gate to source (its gate is LB, the pin)
    lbs = _pulse(t, 2.5e-6, 1e-9, 2.8)
    over = {"v(xdut.lb_s)": lbs, "v(xdut.lb_p)": lbs,
            "v(xdut.xza.grun)": np.full_like(t, 1.8),
            "v(xdut.xza.nns)": _pulse(t, 2.5e-6, 1e-9, 1.3),
            # 10 mA forward for 1 ns in the pin-to-VBAT diode of LA: 10 pC in one cycle
            post.ESD_FWD.format("xesa"): _pulse(t, 1.0e-6, 1e-9, 10e-3) - 1e-9}
    out = dict(post.ratings(_ratings_run(t, **over)))
    assert out["za_inn_switch_vds_max_v"] == pytest.approx(1.5)
    assert out["za_inn_switch_vgd_max_v"] == pytest.approx(1.8)
    assert out["za_inn_switch_vgs_max_v"] == pytest.approx(1.8)
    assert out["gnd_a_vgs_max_v"] == pytest.approx(2.8)
    assert out["device_v_max"] == pytest.approx(2.8)
    assert out["esd_vbat_diode_q_fwd_pc_max"] == pytest.approx(10.0, rel=0.02)


def test_ratings_needs_the_sense_nodes():
    t = np.linspace(0.0, 5e-6, 50_001)
    run = _ratings_run(t)
    del run.vec["v(xdut.xdb.sn)"]
    with pytest.raises(post.m.MeasureError):
        post.ratings(run)
    run = _ratings_run(t)
    del run.vec[post.ESD_FWD.format("xesb")]
    with pytest.raises(post.m.MeasureError):
        post.ratings(run)


def test_supply_against_the_board():
    t = np.linspace(0.0, 5e-6, 50_001)
    board = np.full_like(t, 1.8)
    vbat = 1.8 + _pulse(t, 2.0e-6, 5e-9, 0.12) - _pulse(t, 3.0e-6, 5e-9, 0.05)
    vctl = 1.8 - _pulse(t, 2.0e-6, 5e-9, 0.08)
    run = _ratings_run(t, **{"v(vbat_chip)": vbat, "v(vctl_chip)": vctl, "v(vrail)": board})
    out = dict(post.board(run))
    assert out["vbat_chip_vs_board_mv_max"] == pytest.approx(120.0, rel=1e-3)
    assert out["vctl_chip_vs_board_mv_max"] == pytest.approx(80.0, rel=1e-3)
    # the board's rail 50 mV low instead: the chip's VBAT reads 170 mV above it at most
    run.vec["v(vrail)"] = board - 0.05
    assert dict(post.board(run))["vbat_chip_vs_board_mv_max"] == pytest.approx(170.0, rel=1e-3)
    del run.vec["v(vrail)"]
    with pytest.raises(post.m.MeasureError):
        post.board(run)


def test_small_steps_known_answer_and_order():
    t = np.concatenate([np.linspace(0.0, 1e-6, 1001), [1e-6 + 2e-13, 1e-6 + 5e-13],
                        np.linspace(1.001e-6, 2e-6, 1000)])
    dt_min, n = post.small_steps(t, 0.5e-6)
    assert dt_min == pytest.approx(2e-13, rel=1e-3)
    assert n == 2                                     # 0.2 ps and 0.3 ps
    # the short steps before t0 do not count
    assert post.small_steps(t, 1.0005e-6) == (pytest.approx(1e-9, rel=1e-3), 0)
    with pytest.raises(post.m.MeasureError):
        post.small_steps(t, 3e-6)
    with pytest.raises(post.m.MeasureError):         # time running backwards
        post.small_steps(np.array([0.0, 1e-9, 0.5e-9, 2e-9]), -1.0)
