"""Tests of the zcd layout script's helpers (layout/zcd.py): netlist reading, contact and pin
spacing, the DAC array's unit order, and the GDS it writes."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
# A check that cannot run fails: without klayout.db these tests error at collection.
import klayout.db as db  # noqa: E402
import zcd  # noqa: E402

SPICE = [os.path.join(ROOT, "ip", "zcd.spice"), os.path.join(ROOT, "ip", "gates.spice")]


def devices():
    devs, ports = zcd.flatten(zcd._read_subckts(SPICE), "zcd")
    return {d.name: d for d in devs}, ports


def test_value_evaluates_parameters():
    assert zcd._value("{wp*0.29}", {"wp": 2.0}) == pytest.approx(0.58)
    assert zcd._value("0.42", {}) == pytest.approx(0.42)
    with pytest.raises(Exception):
        zcd._value("{wq*0.29}", {"wp": 2.0})


def test_flatten_reads_sizes_and_overrides():
    by, ports = devices()
    assert ports == ["INP", "INN", "OUT", "EN", "CAL", "T4", "T3", "T2", "T1", "T0", "IB", "VCTL", "VSS"]
    # gate defaults and instance overrides (XIO wn=1 wp=2; bc_inv defaults 0.42 / 0.84)
    assert by["XIO.XMN"].w == pytest.approx(1.0)
    assert by["XIO.XMP"].w == pytest.approx(2.0)
    assert by["XIEN.XMP"].w == pytest.approx(0.84)
    assert by["XIEN.XMN"].w == pytest.approx(0.42)
    # terminals of a gate's inner device map to the instance's nets
    m = by["XNO.XMNA"]
    assert (m.d, m.g, m.s, m.b) == ("outb", "yb", "XNO.n1", "VSS")
    # a unit of the DAC, and the input pair
    u = by["XUH_1.XM"]
    assert (u.d, u.g, u.s, u.w, u.l) == ("dbh", "pdr", "uhm", 0.42, 12.0)
    assert by["XM1"].model.endswith("nfet_01v8_lvt") and by["XM1"].w == pytest.approx(6.0)
    assert by["XRP"].l == pytest.approx(9.0)
    mos = [d for d in by.values() if d.g is not None]
    # 58 MOS in zcd itself, 46 DAC units, 30 in the gates; two resistors
    assert len(mos) == 134 and len(by) == 136


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        zcd._read_subckts([str(tmp_path / "nothing.spice")])
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt zcd A B\nX1 A B nosuchcell\n.ends zcd\n")
    with pytest.raises(KeyError):
        zcd.flatten(zcd._read_subckts([str(bad)]), "zcd")


def test_pins_of_a_short_device_are_apart():
    for l in (0.15, 0.5, 1.0, 4.0):
        sd = zcd.sd_ext(l)
        xs = zcd.CO_DIFF + zcd.CO / 2
        xg = sd + l / 2
        assert xg - xs >= zcd.PIN_PITCH - 1e-9
        assert sd >= 2 * zcd.CO_DIFF + zcd.CO - 1e-9


def test_contacts_fit_and_keep_their_spacing():
    for w in (0.42, 1.0, 3.0, 10.0):
        ys = zcd.contacts_along(-w, 0.0)
        assert ys[0] - zcd.CO / 2 >= -w + zcd.CO_DIFF - 1e-9
        assert ys[-1] + zcd.CO / 2 <= -zcd.CO_DIFF + 1e-9
        for a, b in zip(ys, ys[1:]):
            assert b - a == pytest.approx(zcd.CO + zcd.CO_SP)
    assert len(zcd.contacts_along(-0.42, 0.0)) == 1
    assert len(zcd.contacts_along(-1.0, 0.0)) == 3


def test_spread_keeps_counts_and_centres_each_group():
    for counts in ({"a": 8, "b": 4, "c": 2}, {"c": 2, "b": 4, "a": 8}):
        order = zcd.spread(counts)
        assert len(order) == 14
        for label, n in counts.items():
            where = [i for i, s in enumerate(order) if s == label]
            assert len(where) == n
        # the largest group reaches both ends of the row
        a = [i for i, s in enumerate(order) if s == "a"]
        assert a[0] <= 1 and a[-1] >= 12
    assert zcd.spread({"a": 8, "b": 4}) == zcd.spread({"b": 4, "a": 8})


def test_dac_halves_are_balanced():
    by, _ = devices()
    left, right = zcd.dac_halves(list(by.values()))
    units = sorted(n for n in by if n.startswith("XU"))
    assert sorted(left + right) == units and len(units) == 46
    assert left[:2] == ["XUH_1.XM", "XUH_0.XM"]
    for bit in ("XU1_", "XU2_", "XU3_", "XU4_"):
        nl = sum(n.startswith(bit) for n in left)
        nr = sum(n.startswith(bit) for n in right)
        assert nl == nr > 0
    # each bit sits at the same distances from the centre on both sides
    for bit in ("XU1_", "XU2_", "XU3_", "XU4_", "XUR"):
        dl = [i for i, n in enumerate(left[2:]) if n.startswith(bit)]
        dr = [i for i, n in enumerate(right[2:]) if n.startswith(bit)]
        assert dl == dr


def test_gds_has_both_cells_and_every_port(tmp_path):
    old = sys.argv
    sys.argv = ["zcd.py", str(tmp_path)]
    try:
        zcd.main()
    finally:
        sys.argv = old
    ly = db.Layout()
    ly.read(str(tmp_path / "zcd.gds"))
    assert [c.name for c in ly.top_cells()] == ["zcd"]
    top = ly.top_cells()[0]
    label = ly.layer(71, 5)
    texts = {s.text_string for s in top.shapes(label).each() if s.is_text()}
    _, ports = devices()
    assert texts == set(ports)
    tiles = db.Layout()
    tiles.read(str(tmp_path / "zcd_tiles.gds"))
    assert [c.name for c in tiles.top_cells()] == ["zcd_tiles"]
    assert tiles.top_cells()[0].child_instances() == 3


def pins_of(dev):
    art = zcd.Art()
    return {p.net: p.x for p in dev.draw(art, 0.0, 0.0, "VSS", 2.0)}


def test_shifted_gate_pin_stands_away_from_the_other_terminal():
    plain = pins_of(zcd.Mos("m", 0.42, 0.15, "d", "g", "s"))
    assert plain["g"] - plain["s"] == pytest.approx(zcd.PIN_PITCH)
    assert plain["d"] - plain["g"] == pytest.approx(zcd.PIN_PITCH)
    # toward the drain: twice the pitch from the source, still a pitch from the drain
    right = pins_of(zcd.Mos("m", 0.42, 0.15, "d", "g", "s", shift=0.5))
    assert right["g"] - right["s"] == pytest.approx(2 * zcd.PIN_PITCH)
    assert right["d"] - right["g"] == pytest.approx(zcd.PIN_PITCH)
    # toward the source: the other way round, on a longer source diffusion
    left = pins_of(zcd.Mos("m", 0.42, 0.5, "d", "g", "s", shift=-0.5))
    assert left["g"] - left["s"] == pytest.approx(zcd.PIN_PITCH)
    assert left["d"] - left["g"] == pytest.approx(2 * zcd.PIN_PITCH)
    assert zcd.Mos("m", 0.42, 0.5, "d", "g", "s", shift=-0.5).width == pytest.approx(
        zcd.Mos("m", 0.42, 0.5, "d", "g", "s").width + 0.5)


def band_pins(band):
    art = zcd.Art()
    pins, x = [], 0.0
    for blk in band:
        e = blk.extent()
        pins += blk.draw(art, x - e[0], 0.0)
        x += e[2] - e[0] + 1.7
    return pins


def test_stage_two_gain_nodes_keep_their_pins_apart():
    bands, _ = zcd.build()
    band = next(b for b in bands if any(blk.name == "ncore" for blk in b))
    pins = band_pins(band)
    for a, b in (("d2", "x"), ("x", "y"), ("y", "yb")):
        xa = [p.x for p in pins if p.net == a]
        xb = [p.x for p in pins if p.net == b]
        assert xa and xb
        gap = min(abs(u - v) for u in xa for v in xb)
        assert gap >= 2 * zcd.PIN_PITCH - 1e-6, (a, b, gap)
    # MFP drawn turned over: its source (d2) on the right, away from MP2's drain (x)
    pcore = next(blk for blk in band if blk.name == "pcore")
    mfp = [it for it in pcore.items if it.name.startswith("XMFP")][0]
    assert (mfp.s, mfp.d) == ("VSS", "d2")


def test_d2_takes_the_lowest_track_with_quiet_nets_before_x():
    order = [n for n, _ in zcd.track_order({"x", "d2", "y", "vg", "m2d", "VSS", "pb", "EN"})]
    assert order[0] == "d2"
    assert order.index("m2d") < order.index("x") and order.index("vg") < order.index("x")
    assert order.index("x") < order.index("y")
    # an empty row above each high-gain node
    for n in ("d2", "x", "y"):
        assert order[order.index(n) + 1] is None
