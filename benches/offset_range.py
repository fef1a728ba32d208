"""The comparator's trim over the temperature and supply range: one mismatch sample.

A command bench (cell zcd), run like the offset bench by signoff once per corner and sample;
the search runs at the corner's temperature and supply, which `--at temp=...` and
`--at vdd=...` move. It reuses the offset bench's two runs on the same header and cells:

1. cal_sar's search through d_cosim at the search condition (offset bench, run 1).
2. With the code held, CAL low and common mode 0: the trip point by DC sweeps (to 50 uV
   steps, so within 25 uV) at every
   temperature of TEMPS and supply of VDDS (nine points, the search condition among them),
   and at the next code at the search supply at -20 and 85 C. The code step there follows
   absolute temperature; its ratio between 85 and -20 C is printed as a check that the
   temperature really changed between the sweeps (358 / 253 = 1.42 for an ideal n Ut).

Prints res_<T>c_<V>v_mv (the signed residual offset at each point, T with m for minus),
res_worst_mv (the largest magnitude) and where it is (worst_temp_c, worst_vdd_v), res_search_mv
(at the search condition), lsb_m20c_mv, lsb_85c_mv, lsb_ratio, trim_code, ib_check_uv.
Exits non-zero as the offset bench does.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import offset as ob  # noqa: E402

TEMPS = [-20.0, 27.0, 85.0]
VDDS = [1.62, 1.8, 1.98]
LSB_TEMPS = [-20.0, 85.0]
# DC sweeps: the offset bench's coarse and mid stages (50 uV steps: the trip within 25 uV)
STEPS = ob.DC_STEPS[:2]


def point_name(temp, vdd):
    """res_<T>c_<V>v: -20 C, 1.62 V -> 'm20c_1v62'."""
    t = f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"
    return f"{t}c_{vdd:.2f}".replace(".", "v")


def points(code, temp, vdd):
    """The run 2 points: (name, common mode, code, temperature, supply)."""
    out = [(f"res_{point_name(t, v)}", 0.0, code, t, v) for t in TEMPS for v in VDDS]
    if not any(abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6 for _, _, _, t, v in out):
        out.append((f"res_{point_name(temp, vdd)}", 0.0, code, temp, vdd))
    step = 1 if code < 31 else -1
    out += [(f"lsb_{point_name(t, vdd)}", 0.0, code + step, t, vdd) for t in LSB_TEMPS]
    return out, step


def worst(residuals):
    """(name, value) of the residual of largest magnitude; residuals: {name: V}."""
    if not residuals:
        raise m.MeasureError("no residual to judge")
    name = max(residuals, key=lambda k: abs(residuals[k]))
    return name, residuals[name]


def lsb_ratio(lsb_cold, lsb_hot):
    """Code step at 85 C over that at -20 C; refused unless both are positive steps."""
    if lsb_cold <= 0 or lsb_hot <= 0:
        raise m.MeasureError("a code step does not raise the trip point")
    return lsb_hot / lsb_cold


def main():
    try:
        folder, header, cells, vdd, temp, root = ob.environment()
        vec, code, t_done = ob.search(folder, header, cells, root, vdd)
        pts, step = points(code, temp, vdd)
        ob.run_ngspice(folder, "offset_dc.sp", ob.dc_deck(header, cells, vdd, temp, code, pts,
                                                               steps=STEPS))
        dv = ob.same_sample(vec, ob.read_wrdata(os.path.join(folder, "dc_check.txt"),
                                                min_rows=1))
        trips = {name: ob.sweep_trip(folder, name, c, v, STEPS) for name, _, c, _, v in pts}
        residuals = {k: v for k, v in trips.items() if k.startswith("res_")}
        where = {name: (t, v) for name, _, _, t, v in pts}
        name, value = worst(residuals)
        lsb = {t: step * (trips[f"lsb_{point_name(t, vdd)}"] - trips[f"res_{point_name(t, vdd)}"])
               for t in LSB_TEMPS}
        ratio = lsb_ratio(lsb[-20.0], lsb[85.0])
    except m.MeasureError as err:
        print(f"error: {err}")
        return 1
    for k in sorted(residuals):
        print(f"{k}_mv = {residuals[k] * 1e3:.4f}")
    print(f"res_search_mv = {residuals['res_' + point_name(temp, vdd)] * 1e3:.4f}")
    print(f"res_worst_mv = {abs(value) * 1e3:.4f}")
    print(f"worst_temp_c = {where[name][0]:g}")
    print(f"worst_vdd_v = {where[name][1]:g}")
    print(f"lsb_m20c_mv = {lsb[-20.0] * 1e3:.4f}")
    print(f"lsb_85c_mv = {lsb[85.0] * 1e3:.4f}")
    print(f"lsb_ratio = {ratio:.3f}")
    print(f"trim_code = {code}")
    print(f"t_done_us = {t_done * 1e6:.3f}")
    print(f"ib_check_uv = {dv * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
