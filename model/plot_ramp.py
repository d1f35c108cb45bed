#!/usr/bin/env python3
"""The vernier walk of the model around the real RTL: cold lock, a code preset near a walk
threshold, then a supply or temperature ramp (the oscillator's fscale) across a band edge
(design review F9, F19), at one N and direction, on a measured oscillator record.

Plots the band code b + v/16 (band b, vernier v), the integrator I, the largest |phase error|
in each microsecond (the +-100 ps of "locked" shaded) and the largest ALGC gain in each
microsecond, with the walk's moves marked.

  python3 model/plot_ramp.py --osc build/osc/tt.json --n 16 --up --out docs/img/ramp_walk_tt.png
"""
import argparse
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import run as runner  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--osc", required=True, help="oscillator record (JSON, 17 rows)")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--up", action="store_true", help="walk up (the ring slows: fscale falls)")
    ap.add_argument("--rate", type=float, default=0.01, help="ramp rate, %% of f a us")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "model", "plot_ramp"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "img", "ramp_walk.png"))
    a = ap.parse_args()
    a.dir = os.path.abspath(a.dir)
    # build through the runner (its table and simulator), the two band-edge ramps at this N
    r = subprocess.run([sys.executable, os.path.join(HERE, "run.py"), "--osc", a.osc, "--dir", a.dir,
                        "--scenarios", "ramp", "--n", str(a.n), "--ramp-rate", str(a.rate),
                        "--ramp-ladder", str(a.rate), "--seed", str(a.seed), "--jobs", "1"],
                       capture_output=True, text=True)
    if r.returncode not in (0, 2):
        sys.exit(r.stderr[-2000:])
    import json
    rec = json.load(open(a.osc))
    pct, fine = runner.ramp_size(rec, a.n, 1 if a.up else 0)[:2]
    exe = os.path.join(a.dir, "obj_dir", "secal_model_vl")
    cmd = [exe, f"+osc_table={os.path.join(a.dir, 'osc_table.txt')}", f"+seed={a.seed}", "+scenario=ramp",
           f"+N={a.n}", f"+ramp_fine={fine}", f"+ramp_pct={pct:.4f}", f"+ramp_us={abs(pct) / a.rate:.1f}",
           "+armed_us=1", "+hold_us=5", "+trace_ns=20", "+trace_walk"]
    out = subprocess.run(cmd, capture_output=True, text=True, cwd=a.dir).stdout
    us = {}
    moves = []
    for line in out.splitlines():
        if line.startswith("trace "):
            d = dict(re.findall(r"(\w+)=(\S+)", line))
            k = int(float(d["t"]))
            pe = abs(float(d["pe"])) if d["lock"] == "1" else 0.0
            g = int(d["g"]) / 32768.0
            b = int(d["band"]) + int(d["v"]) / 16.0
            if k not in us:
                us[k] = [b, float(d["I"]), pe, g]
            else:
                us[k] = [b, float(d["I"]), max(us[k][2], pe), max(us[k][3], g)]
        elif line.startswith("walk ") and "adj=" in line:
            moves.append(float(re.search(r"t=(\S+)", line).group(1)))
    figs = dict(re.findall(r"^(ramp_\w+) = (\S+)$", out, re.M))
    t = sorted(us)
    fig, ax = plt.subplots(4, 1, figsize=(7.5, 6.4), sharex=True)
    ax[0].plot(t, [us[k][0] for k in t], lw=1.0)
    ax[0].set_ylabel("band b + v/16")
    ax[1].plot(t, [us[k][1] for k in t], lw=0.8)
    ax[1].set_ylabel("integrator I (LSB)")
    ax[2].plot(t, [us[k][2] for k in t], lw=0.6)
    ax[2].axhspan(0, 100, color="g", alpha=0.12, lw=0)
    ax[2].set_ylabel("|phase error| (ps)\nmax a us, locked")
    ax[3].semilogy(t, [max(us[k][3], 1e-4) for k in t], lw=0.6)
    ax[3].set_ylabel("ALGC gain\nmax a us")
    ax[3].set_xlabel("time (us)")
    for x in ax:
        x.grid(alpha=0.3)
    for tm in moves:
        ax[0].axvline(tm, color="0.7", lw=0.3)
    ax[0].set_title(f"{rec.get('corner', '')} N = {a.n}: ramp {pct:+.1f} % at {a.rate:g} %/us, walking "
                    f"{'up' if a.up else 'down'}: {figs.get('ramp_substeps', '?')} sub-steps, "
                    f"{figs.get('ramp_swaps', '?')} swap(s), peak |pe| {figs.get('ramp_pe_max_ps', '?')} ps, "
                    f"lock lost {figs.get('ramp_lock_lost', '?')}", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    for k, v in figs.items():
        print(f"{k} = {v}")
    print(f"plot = {a.out}")


if __name__ == "__main__":
    main()
