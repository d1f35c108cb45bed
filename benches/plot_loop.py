#!/usr/bin/env python3
"""Lock transient of the whole transistor loop from a run folder of `benches/secal.py loop`
(run with --keep-raw): the divider's phase error against REF at each FCLK rise, the ALGC gain
word and the fine code from the logic's record, and the lock pin.

  python3 benches/plot_loop.py RUN_FOLDER --out docs/img/loop_tt.png --title "..."
"""
import argparse
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from secal import read_raw, crossings, phase_errors  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run", help="the loop bench's run folder (loop.raw, loop_logic.txt)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="")
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args()
    d = read_raw(os.path.join(a.run, "loop.raw"))
    t = d["time"]
    half = a.vdd / 2
    errs, times = phase_errors(crossings(t, d["v(ref)"], half), crossings(t, d["v(fclk)"], half))
    lock = d["v(lock)"] > half
    t_lock = t[np.argmax(lock)] if lock.any() else None
    rec = np.loadtxt(os.path.join(a.run, "loop_logic.txt"), ndmin=2)
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 5.4), sharex=True)
    ax[0].plot(times * 1e6, np.clip(errs * 1e12, -1000, 1000), ".-", ms=2, lw=0.5)
    ax[0].axhspan(-100, 100, color="g", alpha=0.12, lw=0)
    ax[0].set_ylabel("FCLK - REF (ps)")
    ax[1].semilogy(rec[:, 0] * 1e-3, np.maximum(rec[:, 1], 1) / 32768.0, lw=0.8)
    ax[1].set_ylabel("ALGC gain g")
    ax[2].plot(rec[:, 0] * 1e-3, rec[:, 3], lw=0.8, label="fine code")
    ax[2].set_ylabel("fine code")
    ax2 = ax[2].twinx()
    ax2.plot(rec[:, 0] * 1e-3, rec[:, 2], "r", lw=0.8)
    ax2.set_ylabel("band", color="r")
    ax[2].set_xlabel("time (us)")
    for x in ax:
        if t_lock is not None:
            x.axvline(t_lock * 1e6, color="r", lw=0.8)
        x.grid(alpha=0.3)
    ax[0].set_title(a.title, fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print(f"plot = {a.out}")


if __name__ == "__main__":
    main()
