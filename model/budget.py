#!/usr/bin/env python3
"""SECAL random-jitter budget at 800 MHz (N = 16), an estimate.

Terms, each an rms time jitter integrated from 10 kHz to 25 MHz (ps), added
root-sum-square:

  ring       free-running phase noise of the ring, L(f) = L1 * (f1/f)^2 *
             (1 + fc/f)  (white and flicker FM), high-passed by the loop,
             |1-H|^2 = f^2/(f^2 + fbw^2):  sigma^2 = 2 * int L(f)|1-H|^2 df / (2 pi f0)^2.
             L1 from the ring's .noise and impulse sensitivity function:
             L1 = M * Gamma_rms^2 * S_i / (2 q_max^2 (2 pi f1)^2)   (Hajimiri),
             M equal noisy nodes, S_i their noise current (A^2/Hz), q_max the
             node charge swing; or given directly (--ring-l1-dbc).
  limit      bang-bang limit cycle: sigma_LC = (1+D)/sqrt(3) * N * g * alpha * U * K_T,
             K_T the period step per fine code at 800 MHz (from the oscillator
             table), g the settled ALGC gain (g_min unless the model says more).
  dsm        first-order delta-sigma on the one-unit DITH leg at PSC = CK/8: a
             code error of one LSB for at most one PSC period, time error within
             8 K_T peak to peak, uniform: 8 K_T / sqrt(12).
  dcr        DCR and PROP legs' noise on VR: S_v (V^2/Hz) times K_vr^2 gives white
             FM, high-passed by the loop as for the ring.
  ref_det    reference source and buffer (in band, passed at unit gain in time)
             and the detector's input-referred noise, RSS.

Inputs that come from transistor benches are arguments; until a bench gives
them they take PLACEHOLDER defaults, listed in the output as `placeholders`.

  python3 model/budget.py --synthetic
  python3 model/budget.py --osc osc.json --ring-l1-dbc -98 --bw-mhz 1.5 --g 0.004
"""
import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from run import synthetic_table   # noqa: E402

F_LO, F_HI = 10e3, 25e6


def k_t_ps(rec, f0_mhz=800.0):
    """Period step per fine code (ps) at f0, in the band whose fine span puts f0
    nearest its middle: K_T = T0 * (df/du) / f0."""
    best = None
    for d in rec["bands"]:
        u = np.array(d["u"], float)
        f = np.array(d["f_mhz"], float)
        sel = u <= 255
        u, f = u[sel], f[sel]
        if not (f.min() <= f0_mhz <= f.max()):
            continue
        uc = float(np.interp(f0_mhz, f, u))
        k = int(np.clip(np.searchsorted(u, uc), 1, len(u) - 1))
        slope = (f[k] - f[k - 1]) / (u[k] - u[k - 1])          # MHz per code
        dist = abs(uc - 128.0)
        if best is None or dist < best[0]:
            best = (dist, slope, d["band"], uc)
    if best is None:
        raise SystemExit(f"budget: no band of the table reaches {f0_mhz} MHz")
    _, slope, band, uc = best
    return 1e6 / f0_mhz * slope / f0_mhz, band, uc


def fm_jitter_ps(l1_dbc, f1_hz, fc_hz, fbw_hz, f0_hz):
    """Rms time jitter of L(f) = L1 (f1/f)^2 (1 + fc/f), high-passed at fbw."""
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 4000)
    L = 10 ** (l1_dbc / 10) * (f1_hz / f) ** 2 * (1 + fc_hz / f)
    hp = f ** 2 / (f ** 2 + fbw_hz ** 2)
    var_rad = 2 * np.trapezoid(L * hp, f)
    return math.sqrt(var_rad) / (2 * math.pi * f0_hz) * 1e12


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--osc", help="oscillator record (JSON) for K_T")
    ap.add_argument("--synthetic", action="store_true", help="analytic table of model/run.py for K_T")
    ap.add_argument("--kt-ps", type=float, help="period step per code at 800 MHz, instead of a table")
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--f0-mhz", type=float, default=800.0)
    # ring (.noise and ISF)
    ap.add_argument("--ring-l1-dbc", type=float, help="ring L at --ring-f1-mhz (dBc/Hz), white FM")
    ap.add_argument("--ring-f1-mhz", type=float, default=1.0)
    ap.add_argument("--isf-gamma-rms", type=float, help="ISF rms (from the charge-kick transient)")
    ap.add_argument("--in2-a2hz", type=float, help="noise current PSD of one node (A^2/Hz, .noise)")
    ap.add_argument("--qmax-fc", type=float, help="node charge swing q_max (fC)")
    ap.add_argument("--nodes", type=int, default=8, help="equal noisy nodes (4 stages x 2)")
    ap.add_argument("--ring-fc-khz", type=float, default=None, help="flicker FM corner (1/f^3)")
    # loop
    ap.add_argument("--bw-mhz", type=float, default=None, help="loop bandwidth (model bandwidth_mhz)")
    ap.add_argument("--g", type=float, default=2.0 ** -9, help="settled ALGC gain")
    ap.add_argument("--alpha", type=float, default=2.0 ** -4)
    ap.add_argument("--s", type=int, default=9, help="U = 2^S LSB")
    ap.add_argument("--d", type=float, default=0.2, help="loop latency D (cycles)")
    # DCR
    ap.add_argument("--vr-noise-nv", type=float, default=None, help="VR noise density (nV/rtHz)")
    ap.add_argument("--kvr-mhz-per-v", type=float, default=None, help="ring gain on VR (MHz/V)")
    # reference and detector
    ap.add_argument("--ref-ps", type=float, default=None, help="reference source jitter in band (ps rms)")
    ap.add_argument("--refbuf-ps", type=float, default=None, help="refbuf added jitter (ps rms)")
    ap.add_argument("--det-ps", type=float, default=None, help="detector input-referred noise (ps rms)")
    a = ap.parse_args()

    ph = []                                    # placeholders used

    def ph_or(v, default, name):
        if v is None:
            ph.append(name)
            return default
        return v

    f0 = a.f0_mhz * 1e6
    if a.kt_ps is not None:
        kt, band, uc = a.kt_ps, -1, -1.0
    else:
        if not (a.osc or a.synthetic):
            ap.error("give --osc FILE, --synthetic or --kt-ps")
        rec = synthetic_table() if a.synthetic else json.load(open(a.osc))
        kt, band, uc = k_t_ps(rec, a.f0_mhz)
    fbw = ph_or(a.bw_mhz, 2.0, "bw_mhz") * 1e6
    fc = ph_or(a.ring_fc_khz, 200.0, "ring_fc_khz") * 1e3

    # ring
    if a.ring_l1_dbc is not None:
        l1 = a.ring_l1_dbc
        f1 = a.ring_f1_mhz * 1e6
    elif None not in (a.isf_gamma_rms, a.in2_a2hz, a.qmax_fc):
        f1 = a.ring_f1_mhz * 1e6
        q = a.qmax_fc * 1e-15
        l1 = 10 * math.log10(a.nodes * a.isf_gamma_rms ** 2 * a.in2_a2hz / (2 * q ** 2 * (2 * math.pi * f1) ** 2))
    else:
        l1, f1 = -95.0, 1e6
        ph.append("ring_l1_dbc")
    s_ring = fm_jitter_ps(l1, f1, fc, fbw, f0)

    # limit cycle
    u = 2.0 ** a.s
    s_lc = (1 + a.d) / math.sqrt(3) * a.n * a.g * a.alpha * u * kt

    # delta-sigma
    s_dsm = 8 * kt / math.sqrt(12)

    # DCR and PROP legs: white FM from VR noise
    sv = ph_or(a.vr_noise_nv, 20.0, "vr_noise_nv") * 1e-9
    kvr = ph_or(a.kvr_mhz_per_v, 1500.0, "kvr_mhz_per_v") * 1e6
    # S_f = kvr^2 Sv^2 (Hz^2/Hz); L(f) = S_f / (2 f^2) -> L1 at 1 MHz
    l_dcr = 10 * math.log10((kvr * sv) ** 2 / (2 * 1e12))
    s_dcr = fm_jitter_ps(l_dcr, 1e6, 0.0, fbw, f0)

    # reference and detector
    s_ref = ph_or(a.ref_ps, 1.0, "ref_ps")
    s_buf = ph_or(a.refbuf_ps, 0.3, "refbuf_ps")
    s_det = ph_or(a.det_ps, 0.5, "det_ps")
    s_rd = math.sqrt(s_ref ** 2 + s_buf ** 2 + s_det ** 2)

    # the oscillator model's noise parameters for the same ring (model/run.py --jit-ps --rw-fs):
    # white period jitter: L = f0^3 sj^2 / f^2; random walk of the period, matched to the
    # flicker part at 100 kHz: L = f0^5 sw^2 / (4 pi^2 f^4)
    l1_lin = 10 ** (l1 / 10)
    jit_model_ps = math.sqrt(l1_lin * f1 ** 2 / f0 ** 3) * 1e12
    fm = 100e3
    rw_model_fs = math.sqrt(4 * math.pi ** 2 * fm * l1_lin * f1 ** 2 * fc / f0 ** 5) * 1e15

    total = math.sqrt(s_ring ** 2 + s_lc ** 2 + s_dsm ** 2 + s_dcr ** 2 + s_rd ** 2)
    out = [
        ("kt_ps", kt), ("kt_band", band), ("kt_code", uc),
        ("ring_l1_dbc", l1), ("ring_f1_mhz", f1 / 1e6), ("ring_fc_khz", fc / 1e3), ("bw_mhz", fbw / 1e6),
        ("rj_ring_ps", s_ring), ("rj_limit_cycle_ps", s_lc), ("rj_dsm_ps", s_dsm),
        ("rj_dcr_ps", s_dcr), ("rj_ref_det_ps", s_rd), ("rj_budget_ps", total),
        ("model_jit_ps", jit_model_ps), ("model_rw_fs", rw_model_fs),
        ("placeholders", len(ph)),
    ]
    for k, v in out:
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if ph:
        print("# placeholder inputs (no bench figure yet): " + ", ".join(ph))
    return 0


if __name__ == "__main__":
    sys.exit(main())
