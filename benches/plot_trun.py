#!/usr/bin/env python3
"""The transistor run's phase error at each REF cycle, both runs, and the ALGC gain word of the
longer one, from a run folder of benches/transistor_run.py.

  python3 benches/plot_trun.py build/trun/tt --out docs/img/transistor_run_tt.png --title "..."
"""
import argparse
import json
import os

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run", help="the transistor run's folder (records.json, plus/, minus/)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    rec = json.load(open(os.path.join(a.run, "records.json")))
    fig, ax = plt.subplots(2, 1, figsize=(7.5, 4.6), sharex=True)
    for r in rec["runs"]:
        pe = np.array(r["pe_ps"])
        ax[0].plot(np.arange(1, len(pe) + 1), pe, ".-", ms=3, lw=0.6,
                   label=f"start {r['pe_intended_ps']:+.0f} ps")
        trace = np.loadtxt(os.path.join(a.run, r["name"], "loop_trace.txt"), ndmin=2)
        ax[1].semilogy(np.arange(len(trace)), np.maximum(trace[:, 5], 1) / 32768.0, lw=0.8)
    ax[0].axhspan(-100, 100, color="g", alpha=0.12, lw=0)
    ax[0].axvline(10.5, color="k", lw=0.5, ls=":")
    ax[0].set_ylabel("FCLK - REF (ps)")
    ax[0].legend(fontsize=8)
    ax[1].set_ylabel("ALGC gain g")
    ax[1].set_xlabel("REF cycle after the start")
    if a.title:
        ax[0].set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)


if __name__ == "__main__":
    main()
