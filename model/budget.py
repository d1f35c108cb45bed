#!/usr/bin/env python3
"""SECAL random-jitter budget at 800 MHz (N = 16), an estimate.

Each term is an rms time jitter of CK integrated from 10 kHz to 25 MHz (ps); the terms add
root-sum-square into rj_budget_ps. Every input comes from a transistor bench record:

  ring       the ring's white period jitter sigma_r and flicker FM S_x = c_r / f^3 (noise
             record: .noise of each stage node's short-circuit current at the cycle's bias
             points, weighted by the impulse sensitivity from charge kicks), as phase noise
             L(f) = f0^3 sigma^2 / f^2 + (2 pi f0)^2 c / (2 f^3), high-passed by the loop:
             |1 - H|^2 = f^2 / (f^2 + fbw^2) (first order: the proportional path; the integral
             path only adds suppression below its zero, so this is the larger figure)
  dcr        the DCR's and PROP legs' noise on VR through the ring's gain on VR (noise record),
             white and 1/f FM, high-passed the same way
  limit      bang-bang limit cycle (architecture): sigma_LC = (1+D)/sqrt(3) N g alpha U K_T,
             K_T the period step per code at the 800 MHz point (noise record), g the settled
             ALGC gain (the model's when given, else g_min = 2^-9), D = 0.2; with the model's
             alpha_p at its 800 MHz lock code (U normalised to the fine gain) N alpha U K_T is
             alpha_p N / f0
  dsm        first-order delta-sigma on the one-unit DITH leg at PSC = CK/8: a time error within
             8 K_T peak to peak, uniform: 8 K_T / sqrt(12) (not loop-shaped: the larger figure)
  ref_det    the reference buffer's and the detector's added jitter (noise record; in band, at
             unit gain), and the reference source's (none is specified: --ref-src-ps, 0)

  python3 model/budget.py --noise build/noise/ss/noise.json [--model figures.json] [--bw-mhz B]

--model takes model/run.py's figures.json: bandwidth_mhz (the loop's -3 dB jitter transfer, the
high-pass corner here) and gain_settled. Without it the bandwidth is --bw-mhz (default 5, the
specification's largest: the least suppression of the ring's noise), and g is g_min.
Missing records or keys stop the script (exit 1): no placeholder figure is printed.
"""
import argparse
import json
import math
import sys

import numpy as np

F_LO, F_HI = 10e3, 25e6
G_MIN = 2.0 ** -9


def k_t_ps(rec, f0_mhz=800.0):
    """Period step per fine code (ps) at f0 from an oscillator table, in the band whose fine
    span puts f0 nearest its middle: K_T = T0 (df/du) / f0. Returns (K_T, band, code).
    (model/run.py uses it for the loop gain G.)"""
    best = None
    for d in rec["bands"]:
        u = np.array(d["u"], float)
        fm = np.array(d["f_mhz"], float)
        sel = u <= 255
        u, fm = u[sel], fm[sel]
        if not (fm.min() <= f0_mhz <= fm.max()):
            continue
        uc = float(np.interp(f0_mhz, fm, u))
        k = int(np.clip(np.searchsorted(u, uc), 1, len(u) - 1))
        slope = (fm[k] - fm[k - 1]) / (u[k] - u[k - 1])
        dist = abs(uc - 128.0)
        if best is None or dist < best[0]:
            best = (dist, slope, d["band"], uc)
    if best is None:
        raise SystemExit(f"budget: no band of the table reaches {f0_mhz} MHz")
    _, slope, band, uc = best
    return 1e6 / f0_mhz * slope / f0_mhz, band, uc


def spectra(nz, fbw_hz, f=None):
    """Free-running phase noise L(f) (1/Hz) of the ring and of the DCR, and the loop's
    high-pass, on a grid f (Hz)."""
    if f is None:
        f = np.logspace(math.log10(F_LO), math.log10(F_HI), 4000)
    f0 = nz["f_mhz"] * 1e6
    sr = nz["ring_jit_ps"] * 1e-12
    sd = nz["dcr_jit_ps"] * 1e-12
    L_ring = f0 ** 3 * sr ** 2 / f ** 2 + (2 * math.pi * f0) ** 2 * nz["ring_fl_c"] / (2 * f ** 3)
    L_dcr = f0 ** 3 * sd ** 2 / f ** 2 + (2 * math.pi * f0) ** 2 * nz["dcr_fl_c"] / (2 * f ** 3)
    hp = f ** 2 / (f ** 2 + fbw_hz ** 2)
    return f, L_ring, L_dcr, hp


def rms_ps(L, f, f0):
    """Rms time jitter (ps) of a phase noise L(f) over the grid f: sqrt(2 int L df) / w0."""
    return math.sqrt(2 * np.trapezoid(L, f)) / (2 * math.pi * f0) * 1e12


def compute(nz, model=None, bw_mhz=None, g=None, d=0.2, n=16, alpha=2.0 ** -4, s=9,
            ref_src_ps=0.0):
    model = model or {}
    if bw_mhz is None:
        bw_mhz = float(model.get("bandwidth_mhz", 5.0))
        bw_src = "model" if "bandwidth_mhz" in model else "specification's largest"
    else:
        bw_src = "argument"
    if g is None:
        g = float(model.get("gain_settled", G_MIN))
        g_src = "model" if "gain_settled" in model else "g_min"
    else:
        g_src = "argument"
    f0 = nz["f_mhz"] * 1e6
    f, L_ring, L_dcr, hp = spectra(nz, bw_mhz * 1e6)
    kt = 1e12 / f0 * nz["kf_pct"] / 100                       # ps a code at the lock point
    out = dict(f0_mhz=nz["f_mhz"], band=nz["band"], code=nz["code"], kt_ps=kt, bw_mhz=bw_mhz,
               g=g, d=d)
    out["rj_ring_free_ps"] = rms_ps(L_ring, f, f0)
    out["rj_ring_ps"] = rms_ps(L_ring * hp, f, f0)
    out["rj_dcr_ps"] = rms_ps(L_dcr * hp, f, f0)
    if "alpha_p_pct_jitter" in model:
        # U normalised: N alpha U K_T is the step alpha_p of the model's own lock code times
        # the reference period, whatever the code of the noise record's point
        out["alpha_p_pct"] = float(model["alpha_p_pct_jitter"])
        out["rj_limit_cycle_ps"] = (1 + d) / math.sqrt(3) * g * out["alpha_p_pct"] / 100 * n * 1e12 / f0
    else:
        out["rj_limit_cycle_ps"] = (1 + d) / math.sqrt(3) * n * g * alpha * 2.0 ** s * kt
    out["rj_dsm_ps"] = 8 * kt / math.sqrt(12)
    out["rj_refbuf_ps"] = nz["refbuf_ps"]
    out["rj_det_ps"] = nz["det_ps"]
    out["rj_ref_src_ps"] = ref_src_ps
    out["rj_ref_det_ps"] = math.sqrt(nz["refbuf_ps"] ** 2 + nz["det_ps"] ** 2 + ref_src_ps ** 2)
    out["rj_budget_ps"] = math.sqrt(sum(out[k] ** 2 for k in (
        "rj_ring_ps", "rj_dcr_ps", "rj_limit_cycle_ps", "rj_dsm_ps", "rj_ref_det_ps")))
    out["_src"] = dict(bw=bw_src, g=g_src)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--noise", required=True, help="noise record (benches/measure/noise.py)")
    ap.add_argument("--model", help="model figures (model/run.py's figures.json)")
    ap.add_argument("--bw-mhz", type=float, default=None, help="loop bandwidth instead of the model's")
    ap.add_argument("--g", type=float, default=None, help="settled gain instead of the model's")
    ap.add_argument("--d", type=float, default=0.2, help="loop latency D (cycles)")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--ref-src-ps", type=float, default=0.0,
                    help="reference source jitter in band (none specified)")
    a = ap.parse_args()
    nz = json.load(open(a.noise))
    need = ["f_mhz", "band", "code", "kf_pct", "ring_jit_ps", "ring_fl_c", "dcr_jit_ps",
            "dcr_fl_c", "refbuf_ps", "det_ps"]
    miss = [k for k in need if k not in nz]
    if miss:
        sys.exit(f"budget: the noise record lacks {', '.join(miss)}")
    model = None
    if a.model:
        m = json.load(open(a.model))
        model = m.get("figures", m)
    r = compute(nz, model, a.bw_mhz, a.g, a.d, a.n, ref_src_ps=a.ref_src_ps)
    print(f"# jitter budget at {r['f0_mhz']:.1f} MHz (band {r['band']}, code {r['code']}), "
          f"corner {nz.get('corner', '?')}: an estimate; bandwidth from the {r['_src']['bw']}, "
          f"gain from the {r['_src']['g']}")
    for k, v in r.items():
        if k.startswith("_"):
            continue
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
