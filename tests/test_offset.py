"""Tests of the offset bench's measurements (benches/offset.py) on inputs with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import offset as ob  # noqa: E402

VDD = 1.8


# ---- stimulus ---------------------------------------------------------------------------------

def test_ramp_points_rise_in_time_and_keep_their_slopes():
    pts, up, down, t_stop = ob.ramp_points()
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    # every PWL time strictly after the one before (ngspice reorders equal or earlier points)
    assert np.all(np.diff(t) > 0)
    assert v[0] == 0.0 and v[-1] == 0.0 and t[-1] == pytest.approx(t_stop)
    # through the trip region at the slow slope, both ways, and the same slope both ways
    slopes = np.diff(v) / np.diff(t)
    inner = [s for s, a, b in zip(slopes, v[:-1], v[1:]) if abs(a) <= ob.RAMP_IN and abs(b) <= ob.RAMP_IN]
    assert sorted(inner) == pytest.approx([-ob.SLOW, ob.SLOW])
    assert up[0] < up[1] == down[0] < down[1] < t_stop


def test_pwl_text():
    assert ob.pwl([(0.0, 0.0), (1e-6, 2e-3)], 0.5) == "0 0 1e-06 0.001"


def test_bit_levels_msb_first():
    assert ob.bit_levels(16, VDD) == [VDD, 0, 0, 0, 0]
    assert ob.bit_levels(1, VDD) == [0, 0, 0, 0, VDD]
    assert ob.bit_levels(22, 1.62) == [1.62, 0, 1.62, 1.62, 0]
    with pytest.raises(m.MeasureError):
        ob.bit_levels(32, VDD)


def test_decks_hold_the_code_and_run_the_crossings_once():
    pts = [("trimmed", 0.0, 22, 27.0, VDD), ("untrimmed", 0.0, 16, 27.0, VDD)]
    text = ob.dc_deck("h.spice", "c.spice", VDD, 27.0, 22, pts, cross="trimmed")
    assert text.count("\ntran ") == 1
    assert "altermod bc_lvl_t4 out_low=1.8 out_high=1.8" in text
    assert "altermod bc_lvl_t0 out_low=0 out_high=0" in text
    # the crossings come right after the trimmed point's sweeps, before the untrimmed ones
    assert text.index("tran ") < text.index("dc_untrimmed_coarse")
    search = ob.search_deck("h.spice", "c.spice", "/root", VDD)
    assert "d_cosim" in search and "dc vsw" not in search


# ---- DC sweeps --------------------------------------------------------------------------------

def _sweep(trip, lo=-30e-3, hi=30e-3, n=61, code=22, cal=0.0, zen=VDD, vctl=VDD, falling=False):
    dif = np.linspace(lo, hi, n)
    out = VDD / 2 * (1 + np.tanh((dif - trip) / 2e-6))
    if falling:
        out = VDD - out
    sweep = {"v(out)": out, "v(inp)": 0.01 + dif / 2, "v(inn)": 0.01 - dif / 2,
             "v(cm)": np.full(n, 0.01), "v(zen)": np.full(n, zen), "v(cal)": np.full(n, cal),
             "v(vctl)": np.full(n, vctl)}
    for k, b in enumerate(ob.BITS):
        sweep[f"v({b})"] = np.full(n, vctl if (code >> (4 - k)) & 1 else 0.0)
    return sweep


def test_dc_trip_known_answer_and_sign():
    assert ob.dc_trip(_sweep(1.234e-3, n=30001), VDD) == pytest.approx(1.234e-3, abs=1e-6)
    assert ob.dc_trip(_sweep(-1.234e-3, n=30001), VDD) == pytest.approx(-1.234e-3, abs=1e-6)
    # a coarse sweep places it within its step
    assert ob.dc_trip(_sweep(1.234e-3), VDD) == pytest.approx(1.234e-3, abs=1e-3)
    fine = _sweep(0.5e-3, 0.48e-3, 0.53e-3, 26)
    assert ob.dc_trip(fine, VDD, 75e-6) == pytest.approx(0.5e-3, abs=1e-7)


def test_dc_trip_refuses_what_it_cannot_judge():
    with pytest.raises(m.MeasureError):
        ob.dc_trip(_sweep(0.5e-3, falling=True), VDD)          # a falling output
    with pytest.raises(m.MeasureError):
        ob.dc_trip(_sweep(50e-3), VDD)                          # no crossing
    with pytest.raises(m.MeasureError):
        ob.dc_trip(_sweep(0.5e-3), VDD, max_span=1.5e-3)        # a coarse sweep as the fine one
    twice = _sweep(-5e-3)
    twice["v(out)"] = twice["v(out)"] - _sweep(5e-3)["v(out)"] + _sweep(10e-3)["v(out)"]
    with pytest.raises(m.MeasureError):
        ob.dc_trip(twice, VDD)                                   # two rising crossings
    back = _sweep(0.5e-3)
    back["v(inp)"] = back["v(inp)"][::-1]
    with pytest.raises(m.MeasureError):
        ob.dc_trip(back, VDD)                                    # the difference falls


def test_sweep_state_reads_the_code_both_ways():
    assert ob.sweep_state(_sweep(0.0, code=22)) == (22, False, True, VDD)
    assert ob.sweep_state(_sweep(0.0, code=9)) == (9, False, True, VDD)
    assert ob.sweep_state(_sweep(0.0, code=9, vctl=1.62)) == (9, False, True, 1.62)
    assert ob.sweep_state(_sweep(0.0, cal=VDD, zen=0.0))[1:3] == (True, False)
    mid = _sweep(0.0)
    mid["v(t2)"] = np.full(61, VDD / 2)
    with pytest.raises(m.MeasureError):
        ob.sweep_state(mid)


def _write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(str(x) for x in row) + "\n")


def test_read_wrdata_and_its_refusals(tmp_path):
    good = tmp_path / "good.txt"
    _write(good, ["v-sweep", "v(out)", "v(inp)"], [[0, 0, 0.1], [1e-3, 1.8, 0.2]])
    data = ob.read_wrdata(str(good))
    assert data["v(out)"].tolist() == [0.0, 1.8]
    assert data["v(inp)"][1] == pytest.approx(0.2)
    with pytest.raises(m.MeasureError):
        ob.read_wrdata(str(tmp_path / "missing.txt"))
    short = tmp_path / "short.txt"
    _write(short, ["v-sweep", "v(out)"], [[0, 0]])
    with pytest.raises(m.MeasureError):
        ob.read_wrdata(str(short))
    assert ob.read_wrdata(str(short), min_rows=1)["v(out)"].tolist() == [0.0]
    garbled = tmp_path / "garbled.txt"
    _write(garbled, ["v-sweep", "v(out)"], [[0, 0], [1]])
    with pytest.raises(m.MeasureError):
        ob.read_wrdata(str(garbled))
    text = tmp_path / "text.txt"
    _write(text, ["v-sweep", "v(out)"], [[0, 0], [1, "nan"]])
    with pytest.raises(m.MeasureError):
        ob.read_wrdata(str(text))


def test_sweep_trip_checks_every_stage(tmp_path):
    names = ["v-sweep"] + ob.DC_VECTORS

    def save(stage, sweep):
        rows = np.column_stack([np.zeros(len(sweep["v(out)"]))] + [sweep[n] for n in ob.DC_VECTORS])
        _write(tmp_path / f"dc_p_{stage}.txt", names, rows.tolist())

    save("coarse", _sweep(0.3e-3))
    save("mid", _sweep(0.3e-3, 0.0, 1e-3, 21))
    save("fine", _sweep(0.3e-3, 0.27e-3, 0.32e-3, 26))
    assert ob.sweep_trip(str(tmp_path), "p", 22, VDD) == pytest.approx(0.3e-3, abs=1e-7)
    with pytest.raises(m.MeasureError):
        ob.sweep_trip(str(tmp_path), "p", 21, VDD)      # another code than the one asked for
    with pytest.raises(m.MeasureError):
        ob.sweep_trip(str(tmp_path), "p", 22, 1.98)     # another supply
    save("fine", _sweep(0.3e-3, -10e-3, 10e-3, 61))    # the bracket was lost
    with pytest.raises(m.MeasureError):
        ob.sweep_trip(str(tmp_path), "p", 22, VDD)


# ---- transient: crossings, code, DONE ---------------------------------------------------------

def _crossings(trip, delay, edges_up=1, edges_down=1):
    """Waveforms of the slow crossings around 0 for a comparator with a trip and a delay."""
    pts, up, down, t_stop = ob.ramp_points()
    t = np.linspace(0, t_stop, 200001)
    dif = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    seen = np.interp(t - delay, t, dif, left=dif[0])
    out = np.where(seen > trip, VDD, 0.0)
    for window, count, level in ((up, edges_up, VDD), (down, edges_down, 0.0)):
        # extra edges: a burst of short pulses of the other level just after the first edge
        if count > 1:
            first = t[np.nonzero((t > window[0]) & (out == level))[0][0]]
            for k in range((count - 1) // 2):
                sel = (t > first + (40 + 60 * k) * 1e-9) & (t < first + (60 + 60 * k) * 1e-9)
                out[sel] = VDD - level
    vec = {"time": t, "v(out)": out, "v(inp)": dif / 2, "v(inn)": -dif / 2}
    return vec, up, down


def test_ramp_trip_cancels_the_delay_and_keeps_the_sign():
    vec, up, down = _crossings(0.3e-3, 40e-9)
    trip, edges = ob.ramp_trip(vec, VDD, up, down)
    assert trip == pytest.approx(0.3e-3, abs=2e-6)
    assert edges == 1
    vec, up, down = _crossings(-0.3e-3, 40e-9)
    assert ob.ramp_trip(vec, VDD, up, down)[0] == pytest.approx(-0.3e-3, abs=2e-6)
    # one way alone would be off by the delay times the slope (48 uV here)
    t, out = vec["time"], vec["v(out)"]
    first = m.crossings(t, out, VDD / 2, "rise")
    assert np.interp(first[0], t, vec["v(inp)"] - vec["v(inn)"]) > -0.3e-3 + 40e-6


def test_ramp_trip_counts_extra_edges_both_ways():
    vec, up, down = _crossings(0.0, 20e-9, edges_up=3)
    assert ob.ramp_trip(vec, VDD, up, down)[1] == 3
    vec, up, down = _crossings(0.0, 20e-9, edges_down=5)
    assert ob.ramp_trip(vec, VDD, up, down)[1] == 5


def test_ramp_trip_refuses_a_missing_or_wrong_edge():
    vec, up, down = _crossings(5e-3, 20e-9)                  # never trips within the ramps
    with pytest.raises(m.MeasureError):
        ob.ramp_trip(vec, VDD, up, down)
    vec, up, down = _crossings(0.0, 20e-9)
    vec["v(out)"] = VDD - vec["v(out)"]                       # inverted output
    with pytest.raises(m.MeasureError):
        ob.ramp_trip(vec, VDD, up, down)
    del vec["v(inn)"]
    with pytest.raises(m.MeasureError):
        ob.ramp_trip(vec, VDD, up, down)


def _search(code, t_done=12.5e-6, flip_at=None):
    t = np.linspace(0, 13e-6, 13001)
    vec = {"time": t, "v(done)": np.where(t > t_done, VDD, 0.0)}
    for k, b in enumerate(ob.BITS):
        level = np.full(t.size, VDD if (code >> (4 - k)) & 1 else 0.0)
        if flip_at is not None and b == "t0":
            level[t > flip_at] = VDD - level[0]
        vec[f"v({b})"] = level
    return vec


def test_held_code_and_done():
    assert ob.held_code(_search(22), VDD, 12.6e-6, 13e-6) == 22
    assert ob.held_code(_search(9), VDD, 12.6e-6, 13e-6) == 9
    with pytest.raises(m.MeasureError):
        ob.held_code(_search(22, flip_at=12.8e-6), VDD, 12.6e-6, 13e-6)
    assert ob.search_done(_search(22), VDD, 1e-6) == pytest.approx(11.5e-6, abs=2e-9)
    with pytest.raises(m.MeasureError):
        ob.search_done(_search(22, t_done=20e-6), VDD, 1e-6)


def test_same_sample_averages_the_ringing():
    t = np.linspace(11.5e-6, 13e-6, 151)
    ring = 0.72701 + 3e-4 * (-1.0) ** np.arange(151)       # +-0.3 mV from point to point
    vec = {"time": t, "v(ib)": ring}
    assert ob.same_sample(vec, {"v(ib)": np.array([0.72702])}) < 1.5e-5
    with pytest.raises(m.MeasureError):
        ob.same_sample(vec, {"v(ib)": np.array([0.72801])})  # another draw, 1 mV away
    with pytest.raises(m.MeasureError):
        ob.same_sample(vec, {"v(ib)": np.array([0.72601])})
    with pytest.raises(m.MeasureError):
        ob.same_sample(vec, {})
