"""Tests of the system bench's measurement code on waveforms with known answers."""

import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402


def test_reference_power():
    # 150 mV, 3.14 ohm: 0.0225 / 25.12 = 895.7 uW (specification: the product).
    assert m.p_o_prime(0.150, 3.14) == pytest.approx(895.7e-6, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.p_o_prime(0.150, 0.0)


def test_crossings_direction_and_time():
    t = np.linspace(0.1e-6, 2e-6, 19001)
    y = np.sin(2 * np.pi * 1e6 * t)
    rises = m.crossings(t, y, 0.0, "rise")
    falls = m.crossings(t, y, 0.0, "fall")
    assert falls[0] == pytest.approx(0.5e-6, abs=1e-10)
    assert rises[0] == pytest.approx(1.0e-6, abs=1e-10)
    # a swapped edge would put the first rise at 0.5 us
    assert rises[0] != pytest.approx(falls[0], abs=1e-8)


def test_integral_and_mean_uneven_steps():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9, 10e-9])
    y = 2.0 * t / 10e-9  # ramp to 2
    assert m.integral(t, y, 0.0, 10e-9) == pytest.approx(10e-9, rel=1e-9)
    assert m.mean(t, y, 0.0, 10e-9) == pytest.approx(1.0, rel=1e-9)
    assert m.mean(t, y, 5e-9, 10e-9) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.integral(t, y, 0.0, 20e-9)


def test_settled_power_value_and_check():
    t = np.linspace(0, 50e-6, 50001)
    p = 500e-6 + 100e-6 * np.sin(2 * np.pi * 1e6 * t)  # ripple averages out over whole us
    value, spread = m.settled_power(t, p, 50e-6)
    assert value == pytest.approx(500e-6, rel=1e-3)
    assert spread < 0.01
    assert m.efficiency_pct(value, 1000e-6) == pytest.approx(50.0, rel=1e-3)
    # still climbing over the last 12 us: refused
    with pytest.raises(m.MeasureError):
        m.settled_power(t, 500e-6 * t / 50e-6, 50e-6)
    # nothing delivered: refused
    with pytest.raises(m.MeasureError):
        m.settled_power(t, -p, 50e-6)


def test_start_time_of_a_step():
    t = np.linspace(0, 40e-6, 40001)
    p = np.where(t > 10e-6, 600e-6, 0.0)
    # a sliding 3 us mean reaches half at 10 + 1.5 us; enable at 1 us
    assert m.start_time(t, p, 1e-6, 600e-6) == pytest.approx(10.5e-6, abs=0.11e-6)
    # twice the settled value is never half-reached earlier than the step
    assert m.start_time(t, p, 1e-6, 1200e-6) == pytest.approx(12e-6, abs=0.11e-6)
    with pytest.raises(m.MeasureError):
        m.start_time(t, np.zeros_like(t), 1e-6, 600e-6)


def _pulses(fractions):
    """Current into VBAT: one 30 ns 24 mA pulse a cycle, then a reverse pulse of the given share."""
    t = np.linspace(0, 1.5e-6 * (len(fractions) + 1), 300001)
    i = np.zeros_like(t)
    windows = []
    for k, frac in enumerate(fractions):
        tw = 0.75e-6 + 1.5e-6 * k + 0.75e-6
        windows.append(tw)
        i[(t >= tw) & (t < tw + 30e-9)] = 24e-3
        i[(t >= tw + 40e-9) & (t < tw + 70e-9)] = -24e-3 * frac
    return t, i, windows


@pytest.mark.parametrize("order", [(0.01, 0.03), (0.03, 0.01)])
def test_reverse_share_takes_the_worst_cycle(order):
    t, i, windows = _pulses(order)
    worst, shares = m.reverse_share(t, i, windows)
    assert worst == pytest.approx(3.0, rel=0.02)
    assert sorted(shares) == pytest.approx([1.0, 3.0], rel=0.02)
    # the sign matters: the same current read the other way is all reverse
    worst_flipped, _ = m.reverse_share(t, -i, windows)
    assert worst_flipped > 100


def test_reverse_share_needs_a_cycle():
    t, i, _ = _pulses([0.01])
    with pytest.raises(m.MeasureError):
        m.reverse_share(t, i, [])


def test_dead_times_and_overlap():
    t = np.linspace(0, 100e-9, 100001)
    sr_on = np.where((t < 20e-9) | (t > 60e-9), 1.0, 0.0)        # off 20..60 ns
    pf_on = np.where((t > 20.5e-9) & (t < 59.3e-9), 1.0, 0.0)     # on 20.5..59.3 ns
    before, after = m.dead_times(t, sr_on, pf_on, 0, 100e-9)
    assert before == pytest.approx(0.5e-9, abs=2e-12)
    assert after == pytest.approx(0.7e-9, abs=2e-12)
    assert m.overlap_time(t, sr_on, 0.5, pf_on, 0.5, 0, 100e-9) == 0.0
    # a pfet that turns on before S_R is off: negative dead time and a 1 ns overlap
    pf_early = np.where((t > 19e-9) & (t < 59.3e-9), 1.0, 0.0)
    before, _ = m.dead_times(t, sr_on, pf_early, 0, 100e-9)
    assert before == pytest.approx(-1e-9, abs=2e-12)
    assert m.overlap_time(t, sr_on, 0.5, pf_early, 0.5, 0, 100e-9) == pytest.approx(1e-9, rel=0.01)
    with pytest.raises(m.MeasureError):
        m.dead_times(t, sr_on, np.zeros_like(t), 0, 100e-9)


def _write_raw(path, names, table, binary=True):
    head = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    head += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        handle.write(("\n".join(head) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(b"Values:\n")
            for k, row in enumerate(table):
                handle.write(f" {k}\t{row[0]:.12e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.12e}\n".encode())


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 1.25, -3.0]])
    path = tmp_path / "a.raw"
    _write_raw(path, ["time", "v(la)", "i(vbat)"], table, binary)
    vec = m.read_raw(path)
    assert list(vec["v(la)"]) == [1.0, 1.5, 1.25]
    assert list(vec["i(vbat)"]) == [-2.0, -2.5, -3.0]
    assert m.need(vec, "v(la)")[0][1] == 1.5
    with pytest.raises(m.MeasureError):
        m.need(vec, "v(lb)")


def test_read_raw_refuses_damage(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 1.25]])
    path = tmp_path / "a.raw"
    _write_raw(path, ["time", "v(la)"], table, True)
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-10])
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "cut.raw")
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "missing.raw")
    (tmp_path / "junk.raw").write_bytes(b"not a raw file at all")
    with pytest.raises(m.MeasureError):
        m.read_raw(tmp_path / "junk.raw")


def test_peak_offset_sign_and_size():
    t = np.linspace(0, 2e-6, 200001)
    i = 24e-3 * np.sin(2 * np.pi * 1e6 * t)   # peaks at 0.25 us and (negative) 0.75 us
    # a window centred 40 ns after the peak: +40 ns
    assert m.peak_offset(t, i, 0.275e-6, 0.305e-6) == pytest.approx(40e-9, abs=0.5e-9)
    # 30 ns before the negative peak: -30 ns
    assert m.peak_offset(t, i, 0.705e-6, 0.735e-6) == pytest.approx(-30e-9, abs=0.5e-9)
    with pytest.raises(m.MeasureError):
        m.peak_offset(t[:2], i[:2], 0.1e-6, 0.2e-6)


def _windowed(t, t_open, tau, free):
    """A free sinusoid that, from t_open for tau, falls at 0.18 mA/ns toward zero (the bridge
    across the coil), then rings on from where it was left."""
    i = free.copy()
    inside = (t >= t_open) & (t < t_open + tau)
    i0 = np.interp(t_open, t, free)
    i[inside] = i0 - np.sign(i0) * 0.18e6 * (t[inside] - t_open)
    after = t >= t_open + tau
    i[after] = free[after] * (1 - 0.18e6 * tau / abs(i0))
    return i


def test_free_peak_offset_reads_early_and_late_windows():
    t = np.linspace(0, 2e-6, 200001)
    free = 24e-3 * np.sin(2 * np.pi * 1e6 * t) + 1e-4   # peaks at 0.25 us, -0.75 us
    tau = 31e-9
    # a window opening 20 ns before the positive peak: centre 4.5 ns early
    i = _windowed(t, 0.230e-6, tau, free)
    got = m.free_peak_offset(t, i, 0.230e-6, 0.230e-6 + tau)
    assert got == pytest.approx(-4.5e-9, abs=0.3e-9)
    # the largest |i| sits at the opening here, so the old measure reads half the window
    assert m.peak_offset(t, i, 0.230e-6, 0.230e-6 + tau) == pytest.approx(15.5e-9, abs=1e-9)
    # 25 ns after the negative peak opens: centre 40.5 ns late
    i = _windowed(t, 0.775e-6, tau, free)
    assert m.free_peak_offset(t, i, 0.775e-6, 0.775e-6 + tau) == pytest.approx(40.5e-9,
                                                                               abs=0.3e-9)
    # no sinusoid before the window
    flat = np.full_like(t, 1e-3)
    with pytest.raises(m.MeasureError):
        m.free_peak_offset(t, flat, 0.5e-6, 0.53e-6)
    with pytest.raises(m.MeasureError):
        m.free_peak_offset(t[:5], i[:5], 0.5e-6, 0.53e-6)


def test_system_post_refuses_a_raw_without_its_vectors(tmp_path, capsys):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import system_post
    t = np.linspace(0, 50e-6, 5001)
    en = np.where(t > 1e-6, 1.8, 0.0)
    _write_raw(tmp_path / "system.raw", ["time", "v(en)"], np.column_stack([t, en]), True)
    assert system_post.main(["post", str(tmp_path), "1.8"]) == 1
    printed = capsys.readouterr().out
    assert "error: power: vector i(vbat) is missing" in printed
    assert "eff_pct" not in printed
    # no raw file at all
    assert system_post.main(["post", str(tmp_path / "none"), "1.8"]) == 1


def test_charge_per_cycle_counts_forward_part_per_window():
    t = np.linspace(0.0, 6e-6, 60001)
    i = np.zeros_like(t)
    # 1 uA for 100 ns in the cycle around 1.5 us, 3 uA for 100 ns in the one around 3 us,
    # and a reverse current (negative) that must not count
    i[(t >= 1.4e-6) & (t < 1.5e-6)] = 1e-6
    i[(t >= 3.0e-6) & (t < 3.1e-6)] = 3e-6
    i[(t >= 2.0e-6) & (t < 2.2e-6)] = -5e-6
    q = m.charge_per_cycle(t, i, [1.5e-6, 3.0e-6], 1.5e-6)
    assert q[0] == pytest.approx(0.1e-12, rel=2e-3)
    assert q[1] == pytest.approx(0.3e-12, rel=2e-3)
    # windows given in the other order give the charges in that order
    q2 = m.charge_per_cycle(t, i, [3.0e-6, 1.5e-6], 1.5e-6)
    assert q2[0] == pytest.approx(q[1]) and q2[1] == pytest.approx(q[0])
    # a window whose cycle runs past the record is left out; none whole fails
    assert len(m.charge_per_cycle(t, i, [1.5e-6, 5.9e-6], 1.5e-6)) == 1
    with pytest.raises(m.MeasureError):
        m.charge_per_cycle(t, i, [5.9e-6], 1.5e-6)
    with pytest.raises(m.MeasureError):
        m.charge_per_cycle(t, i, [], 1.5e-6)


def test_missed_windows_counts_gaps_and_the_tail():
    edges = np.arange(40) * 0.5e-6
    # a window 0.2 us after edges 9, 12, 15, then 21 (18 missing), then 24
    opens = edges[[9, 12, 15, 21, 24]] + 0.2e-6
    # record ends after edge 27's window could have opened: 27 is due and missing too
    t_end = edges[27] + 0.5e-6
    assert m.missed_windows(edges, opens, 3, t_end) == 2
    # every window there, in either order of the opens
    full = edges[[9, 12, 15, 18, 21, 24, 27]] + 0.2e-6
    assert m.missed_windows(edges, full, 3, t_end) == 0
    assert m.missed_windows(edges, full[::-1], 3, t_end) == 0
    # the same opens judged at N = 1: two edges of every three missing
    assert m.missed_windows(edges, full, 1, t_end) == 12
    # a window one edge late (after a short period) still leaves one missing
    late = edges[[9, 12, 16, 19]] + 0.2e-6
    assert m.missed_windows(edges, late, 3, edges[19] + 0.5e-6) == 1
    # the record ends two edges after the last window: nothing is due yet
    assert m.missed_windows(edges, full[:2], 3, edges[14] + 0.5e-6) == 0
    # ... three edges after it: one is due and missing
    assert m.missed_windows(edges, full[:2], 3, edges[15] + 0.5e-6) == 1


def test_missed_windows_refuses_what_it_cannot_judge():
    edges = np.arange(10) * 0.5e-6
    with pytest.raises(m.MeasureError):
        m.missed_windows(edges, [], 3, 5e-6)
    with pytest.raises(m.MeasureError):
        m.missed_windows(edges, [edges[0] - 1e-7], 3, 5e-6)
    with pytest.raises(m.MeasureError):
        m.missed_windows(edges, [edges[3]], 0, 5e-6)


def test_falls_after_counts_only_inside():
    t = np.linspace(0, 10e-6, 10001)
    y = (np.sin(2 * np.pi * 0.5e6 * t) > 0).astype(float)  # falls at 1, 3, 5, 7, 9 us
    assert m.falls_after(t, y, 0.5, 2e-6) == 4
    assert m.falls_after(t, y, 0.5, 2e-6, 6e-6) == 2
    assert m.falls_after(t, y, 0.5, 9.5e-6) == 0


def test_terminal_stress_values_and_time_above():
    t = np.linspace(0, 6e-6, 60001)   # 0.1 ns steps
    vs = np.zeros_like(t)
    vg = np.full_like(t, 1.8)
    vd = np.zeros_like(t)
    # drain pulses to 2.5 V for 2 ns in the first cycle and 1 ns in the second
    vd[(t >= 1.0e-6) & (t < 1.002e-6)] = 2.5
    vd[(t >= 2.5e-6) & (t < 2.501e-6)] = 2.5
    vds, vgs, vgd, above = m.terminal_stress(t, vd, vg, vs, [1.0e-6, 2.5e-6])
    assert vds == pytest.approx(2.5)
    assert vgs == pytest.approx(1.8)
    assert vgd == pytest.approx(1.8)      # |1.8 - 0| exceeds |1.8 - 2.5|
    assert above[0] == pytest.approx(2.0, abs=0.15)   # the worst cycle, not the sum
    assert above[1] == pytest.approx(2.0, abs=0.15)
    # swapped terminals give the same magnitudes
    vds2, vgs2, vgd2, _ = m.terminal_stress(t, vs, vg, vd, [1.0e-6, 2.5e-6])
    assert (vds2, vgd2) == pytest.approx((2.5, 1.8))
    with pytest.raises(m.MeasureError):
        m.terminal_stress(t, vd, vg, vs, [])
    with pytest.raises(m.MeasureError):
        m.terminal_stress(t, vd[:-1], vg, vs, [1.0e-6])


def _post_run(vectors):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import system_post
    return system_post, system_post.Run(vectors, 1.8)


def test_system_post_takes_chip_voltages_against_the_chip_ground():
    t = np.linspace(0, 10e-6, 10001)
    vss = 0.05 * np.sin(2 * np.pi * 1e6 * t)              # the chip's VSS moves on the board
    la = 1.0 + vss                                         # 1 V above the chip's ground
    vbat = 1.8 - 0.1 * (t > 5e-6) + vss                    # vBAT at the pin: 1.8 V, 1.7 V later
    vctl = 1.8 - 0.12 * ((t > 6e-6) & (t < 6.5e-6)) + vss  # a 120 mV dip of VCTL
    opn = np.where((t > 4e-6) & (t < 4.03e-6), 1.8, 0.0)   # one window at 4 us
    vec = {"time": t, "v(en)": np.where(t > 1e-6, 1.8, 0.0), "v(vss_chip)": vss,
           "v(xdut.la_p)": la, "v(vbat_chip)": vbat, "v(vctl_chip)": vctl,
           "v(xdut.open)": opn}
    post, run = _post_run(vec)
    la_c, = run.chip("v(xdut.la_p)")
    assert np.allclose(la_c, 1.0)
    assert np.allclose(run.rail()[t < 5e-6], 1.8)
    fig = dict(post.supply(run))
    assert fig["vctl_droop_mv"] == pytest.approx(120, abs=0.5)
    assert fig["vbat_chip_min_v"] == pytest.approx(1.7, abs=1e-6)
    assert fig["vbat_chip_max_v"] == pytest.approx(1.8, abs=1e-6)
    assert fig["vss_bounce_mv"] == pytest.approx(50, abs=0.5)
    # without the chip's ground the chip's voltages cannot be taken
    del vec["v(vss_chip)"]
    post, run = _post_run(vec)
    with pytest.raises(post.m.MeasureError):
        run.chip("v(xdut.la_p)")
    with pytest.raises(post.m.MeasureError):
        post.supply(run)
