#!/usr/bin/env python3
"""Phase noise of CK at the 800 MHz point by source, from a noise record and the budget.

  python3 model/plot_noise.py --noise build/noise/ss/noise.json [--model figures.json]
                              [--bw-mhz B] --out docs/img/phase_noise_ss.png

Curves: the ring's and the DCR's free-running phase noise (dashed) and after the loop's
high-pass at the bandwidth (solid), the reference buffer and detector (white time noise a
reference edge, passed by the loop's low-pass), and their sum. The limit-cycle and delta-sigma
terms are tones and patterns, not densities: their rms is in the legend. Band: 10 kHz to 25 MHz.
"""
import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--noise", required=True)
    ap.add_argument("--model")
    ap.add_argument("--bw-mhz", type=float)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    nz = json.load(open(a.noise))
    model = None
    if a.model:
        m = json.load(open(a.model))
        model = m.get("figures", m)
    r = budget.compute(nz, model, a.bw_mhz)
    f = np.logspace(3, 8, 500)
    f0 = nz["f_mhz"] * 1e6
    _, L_ring, L_dcr, hp = budget.spectra(nz, r["bw_mhz"] * 1e6, f)
    sig_rd = r["rj_ref_det_ps"] * 1e-12
    L_rd = (2 * math.pi * f0) ** 2 * sig_rd ** 2 / 50e6 * (1 - hp)
    tot = L_ring * hp + L_dcr * hp + L_rd
    db = lambda x: 10 * np.log10(np.maximum(x, 1e-30))
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
    ax.semilogx(f, db(L_ring), "C0--", lw=1, label="ring, free-running")
    ax.semilogx(f, db(L_ring * hp), "C0-", lw=1.5, label=f"ring, in the loop: {r['rj_ring_ps']:.2f} ps")
    ax.semilogx(f, db(L_dcr), "C1--", lw=1, label="DCR and PROP legs, free-running")
    ax.semilogx(f, db(L_dcr * hp), "C1-", lw=1.5, label=f"DCR and PROP legs, in the loop: {r['rj_dcr_ps']:.2f} ps")
    ax.semilogx(f, db(L_rd), "C2-", lw=1.5, label=f"reference buffer and detector: {r['rj_ref_det_ps']:.2f} ps")
    ax.semilogx(f, db(tot), "k:", lw=2, label="sum of the densities")
    ax.plot([], [], " ", label=f"limit cycle {r['rj_limit_cycle_ps']:.2f} ps, delta-sigma {r['rj_dsm_ps']:.2f} ps (not densities)")
    ax.plot([], [], " ", label=f"budget (RSS, an estimate): {r['rj_budget_ps']:.2f} ps")
    ax.axvspan(1e4, 25e6, color="0.93", zorder=0)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(db(tot).min() - 30, -180), db(L_ring).max() + 10)
    ax.set_title(f"SECAL CK at {nz['f_mhz']:.0f} MHz, corner {nz.get('corner', '?')}, loop bandwidth "
                 f"{r['bw_mhz']:.2f} MHz; grey: 10 kHz to 25 MHz", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
