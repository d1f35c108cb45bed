#!/usr/bin/env python3
"""Lock transient of the model around the real RTL: cold start, then relock after
5 us of standby with a drift, at one N (synthetic table unless --osc).

Plots the divider's phase error against REF (clipped to +-1 ns), the ALGC gain and
the integrator I, and marks the sequencer's states and the lock rises.

  python3 model/plot_lock.py --synthetic --n 16 --drift 2 --out docs/img/lock_transient.png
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
STATES = {0: "reset", 1: "search", 2: "capture", 3: "transfer", 4: "track", 5: "standby",
          6: "pull-in", 7: "resync"}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--osc", help="oscillator record (JSON)")
    ap.add_argument("--synthetic", action="store_true")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--drift", type=float, default=2.0, help="oscillator drift in standby, %%")
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "model", "plot"))
    ap.add_argument("--ns-per-point", type=float, default=20.0)
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "img", "lock_transient.png"))
    a = ap.parse_args()
    a.dir = os.path.abspath(a.dir)
    if not (a.osc or a.synthetic):
        ap.error("give --osc FILE or --synthetic")
    src = ["--osc", a.osc] if a.osc else ["--synthetic"]
    # build (and run one lock scenario) through the runner, so the table and the
    # simulator are the runner's
    subprocess.run([sys.executable, os.path.join(HERE, "run.py")] + src +
                   ["--dir", a.dir, "--scenarios", "lock", "--n", str(a.n), "--seeds", "1",
                    "--seed", str(a.seed), "--drift", "0"], check=True, capture_output=True)
    exe = os.path.join(a.dir, "obj_dir", "secal_model_vl")
    cmd = [exe, f"+osc_table={os.path.join(a.dir, 'osc_table.txt')}", f"+seed={a.seed}",
           "+scenario=relock", f"+N={a.n}", f"+stby_drift_pct={a.drift}", "+hold_us=3",
           f"+trace_ns={a.ns_per_point}", "+trace_states"]
    out = subprocess.run(cmd, capture_output=True, text=True, cwd=a.dir).stdout
    t, pe, g, ii, sync = [], [], [], [], []
    states, locks = [], []
    for line in out.splitlines():
        if line.startswith("trace "):
            d = dict(re.findall(r"(\w+)=(\S+)", line))
            t.append(float(d["t"]))
            pe.append(max(-1000.0, min(1000.0, float(d["pe"]))))
            g.append(int(d["g"]) / 32768.0)
            ii.append(float(d["I"]))
            sync.append(d["sync"] == "1")
        elif line.startswith("state "):
            d = dict(re.findall(r"(\w+)=(\S+)", line))
            states.append((float(d["t"]), int(d["st"])))
        elif line.startswith("lockrise "):
            locks.append(float(re.search(r"t=(\S+)", line).group(1)))
    figs = {k: v for k, v in re.findall(r"^(lock_us|relock_us) = (\S+)$", out, re.M)}

    fig, ax = plt.subplots(3, 1, figsize=(7.5, 5.6), sharex=True)
    ax[0].plot(t, pe, lw=0.6)
    ax[0].set_ylabel("phase error (ps)")
    ax[0].axhspan(-100, 100, color="g", alpha=0.12, lw=0)
    ax[1].semilogy(t, [max(x, 1e-4) for x in g], lw=0.8)
    ax[1].set_ylabel("ALGC gain g")
    ax[2].plot(t, ii, lw=0.8)
    ax[2].set_ylabel("integrator I (LSB)")
    ax[2].set_xlabel("time (us)")
    for x in ax:
        for tl in locks:
            x.axvline(tl, color="r", lw=0.8)
        x.grid(alpha=0.3)
    for ts, st in states:
        if st in (1, 3, 5, 6, 7):
            ax[1].axvline(ts, color="0.6", lw=0.5, ls=":")
            ax[1].text(ts, 1.5, STATES[st], fontsize=6, rotation=90, va="bottom", ha="right")
    ax[1].set_ylim(1e-4, 30)
    ax[0].set_title(f"N = {a.n}: cold lock {figs.get('lock_us', '?')} us, relock after 5 us of "
                    f"standby with {a.drift:+g} % drift {figs.get('relock_us', '?')} us (red: lock)",
                    fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print(f"lock_us = {figs.get('lock_us')}")
    print(f"relock_us = {figs.get('relock_us')}")
    print(f"plot = {a.out}")


if __name__ == "__main__":
    main()
