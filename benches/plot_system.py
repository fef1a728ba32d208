"""Plot of one system-bench run: the generator of docs/plots/system_*.png.

    python3 benches/plot_system.py RUN_FOLDER VDD OUT.png "TITLE"

RUN_FOLDER holds the system.raw that benches/system.sp writes (for example a sign-off run's
build/signoff/broadcoil/spec/system/tt). Three panels: the tank current from a dead tank;
the power into vBAT as a running mean over one 3 us pattern against P_O' and the 50 % row;
the last 3 us with the window (OPEN) and both pins.
"""

import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
from system_post import PATTERN, R_SER, V_EMF  # noqa: E402


def running_mean(t, y, width):
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    grid = np.arange(t[0] + width, t[-1], width / 30)
    return grid, (np.interp(grid, t, cum) - np.interp(grid - width, t, cum)) / width


def main(argv):
    if len(argv) != 5:
        print(__doc__)
        return 2
    folder, vdd, out, title = argv[1], float(argv[2]), argv[3], argv[4]
    vec = m.read_raw(os.path.join(folder, "system.raw"))
    t, il, ibat, opn, la, lb, done = m.need(
        vec, "time", "i(vil)", "i(vbat)", "v(xdut.open)", "v(xdut.la_p)", "v(xdut.lb_p)",
        "v(cal_done)")
    us = 1e6 * t
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 7.2), dpi=80)
    ax[0].plot(us, 1e3 * -il, lw=0.4)
    t_done = m.crossings(t, done, vdd / 2, "rise")
    if t_done.size:
        ax[0].axvline(1e6 * t_done[0], color="k", ls=":", lw=0.8)
        ax[0].text(1e6 * t_done[0] + 0.3, 0.8 * np.max(1e3 * np.abs(il)), "CAL_DONE", fontsize=8)
    ax[0].set_ylabel("tank current (mA)")
    ax[0].set_xlabel("time (us)")
    ax[0].set_title(title, fontsize=10)
    tg, pg = running_mean(t, vdd * ibat, PATTERN)
    p_ref = m.p_o_prime(V_EMF, R_SER)
    ax[1].plot(1e6 * tg, 1e6 * pg, label="P_BAT, mean over 3 us")
    ax[1].axhline(1e6 * p_ref, color="g", ls="--", lw=0.8, label="P_O' (896 uW)")
    ax[1].axhline(0.5e6 * p_ref, color="r", ls=":", lw=0.8, label="50 % of P_O'")
    ax[1].set_ylabel("power into vBAT (uW)")
    ax[1].set_xlabel("time (us)")
    ax[1].legend(fontsize=7, loc="upper left")
    last = t > t[-1] - PATTERN
    ax[2].plot(us[last], la[last], lw=0.8, label="LA")
    ax[2].plot(us[last], lb[last], lw=0.8, label="LB")
    ax[2].plot(us[last], opn[last] + 2.2 * vdd, lw=0.8, label="OPEN (offset)")
    ax2 = ax[2].twinx()
    ax2.plot(us[last], 1e3 * -il[last], color="k", lw=0.6, label="tank current")
    ax2.set_ylabel("tank current (mA)")
    ax[2].set_ylabel("pins (V)")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(fontsize=7, loc="upper left", ncol=3)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
