#!/usr/bin/env python3
"""SECAL model runner: the real-number models around the real RTL.

Builds model/*.sv with rtl/*.sv (Icarus, -g2012) in a run folder, writes the
oscillator table from the measured record (or an analytic one), runs the
scenarios (at most --jobs simulations at once) and prints the figures as
"name = number":

  lock_us, lock_us_n10..lock_us_n16   cold start, rst_n rising to locked, judged in the relock
                                      runs' cold segments (lock_judged_us_min after the pin rose)
  windows_max                         search windows used (the logic's status register)
  search_flag_false                   cold starts (the relock runs without drift, and four ring
  search_flag_runs, search_starts     phases against REF at every N, 0.2 to 15.2 ns from RUN to
  search_ran_on, search_err_pct_max,  the first CK edge) whose FLAGS[4] rose though the search was
  search_lock_us_max                  bracketed and left a code within 2 % of N x 50 MHz in truth;
                                      starts with FLAGS[4], starts counted; starts whose search
                                      counted another window after a count within 2 % of 8N; the
                                      worst true error of the code a bracketed search left (F12);
                                      the four phases' worst lock
  relock_us, relock_us_n10..          after --stby-us of standby, request falling to locked,
                                      judged to the end of the run (--relock-span-us, and
                                      --judge-us after the last lock rise: relock_judged_us_min)
  monitor_flag_cycles                 locked, filter held (open loop), oscillator +-1 %
  monitor_false_flags                 flags raised after lock in every locked run
  armed_us_min                        the shortest armed time of a held locked segment (F11)
  run_max_locked_nN                   the longest run of equal signs in a healthy locked run (F16)
  lock_false_losses                   lock falls with no fault, standby or restart (F16)
  loss_cycles_max, loss_missed        frequency steps of 0.3, 1, 3 % while locked: REF cycles
                                      to lock low, runs that kept lock (F7)
  slow_slip_locked_max                slow steps (ramps): comparisons with lock up and
                                      |pe| > 100 ps
  stop_lock_low_cycles_max            the oscillator stopped 10 and 300 cycles after lock and
  stop_relock_us_max                  after a wake, and a standby during a stop (F8, F20)
  bad_relock                          comparisons with |pe| > 100 ps under a lock that rose
                                      after a fault ended (a lock on a wrong phase)
  stops_runs, stops_no_relock,        the ring stopped 0.25 to 3 us at every N, after lock and
  stops_unreported, stops_stuck,      after a wake (F23): runs not locked again (judged to the
  stops_relock_us_max                 end), runs neither locked again nor flagged, runs left in
                                      the search with no window begun, the worst relock
  ratio_up30_lock_us, ..._dn30_...    N = 16 with the PROP legs' weights 30 % above and below the
                                      DCR record's (F22): lock and relock judged to the end, worst
                                      of the seeds; ratio_unlocked (and each case's) counts the
                                      runs whose cold lock missed
  flag_*_runs, flags_missed           each monitor flag raised by its own fault (F10)
  ref_spur_dbc                        largest tone at +-50 MHz from the carrier, worst of N
  bandwidth_mhz                       -3 dB of the jitter transfer, worst of N
  rj_model_ps                         N = 16 with the noise sources, 10 kHz to 25 MHz
  ramp_lock_lost, ramp_pe_max_ps,     locked, supply and temperature ramps (the oscillator's
  ramp_gain_max, ramp_flags,          fscale) across a band edge through the vernier, both
  ramp_moves, ramp_swaps              ways, low (N = 10) and high (N = 16) in the range (F9,
                                      F19): runs where lock fell, peak phase error, peak gain,
                                      runs with a monitor flag, sub-steps and swaps done
  ramp_drift_max_pct_us               the fastest ramp (of a doubling ladder) that kept lock,
                                      with no flag, in all four band-edge cases; each ramp run
                                      goes on --judge-us after the ramp (ramp_judged_us)

Locked (specification): lock up, and from then to the end of the run the
divider's phase error within +-100 ps. A run that does not lock prints ten
times its limit. Exit status: 1 when a simulation fails to build or run, 2 when
a model assertion fired (see the run folder's logs), else 0.

  python3 model/run.py --synthetic
  python3 model/run.py --osc osc.json --det det.json --dcr dcr.json --build build/model/tt
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL_SRC = ["osc.sv", "divider.sv", "prescaler.sv", "detector.sv", "secal_model.sv"]
NS = list(range(10, 17))
NPROP = 12        # PROP legs, leg k = 2^(k-4) fine units
BIG = 10.0        # a missing lock prints BIG x its limit

# --------------------------------------------------------------------------------------
# Oscillator tables


def synthetic_table(variant=1):
    """Development DCO drawn around the measured ring (F13), never narrower.

    Fine curve: the triode DCR compresses its gain over the code; the measured
    tables (tt, ss, ff) follow a relative gain per code a/(1 + u/c)^2 (tt:
    0.214 % at u = 0, 0.064 % at 128, 0.031 % at 247: a = 0.214 %, c = 154), so
    f(b, u) = f(b, 0) exp(a c u / (c + u)). Bands: the period nearly linear in
    the band code, t(x) = t0 + (t15 - t0) x + bow (t0 - t15) x (1 - x), x = b/15
    (tt: bow -0.08), band ends f(0, 0) and f(15, 255) from the table; VR tau.

    variant 1 is the measured tt ring's shape (a 0.214 %, c 154, bow -0.08,
    310 and 1231 MHz, tau 1.39 ns). variant > 1 (seeded) draws a in 0.17 to
    0.27 % and c in 110 to 200 (a gain ratio over the fine range of 5:1 to 10:1,
    the measured 6.9:1 inside), each band's a within +-8 % (measured +-7 %), bow
    -0.15 to +0.02, f(0, 0) 265 to 455 MHz, f(15, 255) 880 to 1400 MHz, a +-0.5 %
    scatter a band, tau 1 to 2 ns. Band 15 is the top (every capacitor off); the vernier's rho
    at bands 8 and 13 the drawn tt ring's (0.912, 0.895), or drawn around them."""
    us = [0, 8, 16, 32, 48, 64, 96, 128, 160, 192, 224, 247, 255, 320]
    if variant <= 1:
        a, c, bow, f_lo, f_hi, tau = 0.00214, 154.0, -0.08, 310.0, 1231.0, 1.39
        rng = None
    else:
        rng = np.random.RandomState(1000 + variant)
        a = rng.uniform(0.0017, 0.0027)
        c = rng.uniform(110.0, 200.0)
        bow = rng.uniform(-0.15, 0.02)
        f_lo = rng.uniform(265.0, 455.0)
        f_hi = rng.uniform(880.0, 1400.0)
        tau = rng.uniform(1.0, 2.0)

    def shape(u, ab):
        x = np.asarray(u, float)
        return np.exp(ab * c * x / (c + x))

    a_b = [a if rng is None or b in (0, 15) else a * (1.0 + rng.uniform(-0.08, 0.08)) for b in range(16)]
    # the vernier (F19): the drawn tt ring's ratios at bands 8 and 13 (0.912, 0.895), or drawn
    # around them (a residual of 4 to 13 % of a band step at band 8 and 6 to 15 % at band 13)
    # (their own stream: the earlier tables of each seed stay as they were)
    vr = None if rng is None else np.random.RandomState(5000 + variant)
    v8, v13 = (0.912, 0.895) if vr is None else (1.0 - vr.uniform(0.04, 0.13), 1.0 - vr.uniform(0.06, 0.15))
    t0 = 1.0 / f_lo
    t15 = 1.0 / (f_hi / shape(255, a_b[15]))
    bands = []
    for b in range(16):
        x = b / 15.0
        sc = 1.0 if (rng is None or b in (0, 15)) else (1.0 + rng.uniform(-0.005, 0.005))
        f0 = sc / (t0 + (t15 - t0) * x + bow * (t0 - t15) * x * (1.0 - x))
        bands.append({"band": b, "u": us, "f_mhz": [float(v) for v in f0 * shape(us, a_b[b])]})
    return {"vernier": [{"band": 8, "ratio": v8}, {"band": 13, "ratio": v13}],
            "vernier_ratio": 0.5 * (v8 + v13), "corner": "synthetic" if variant <= 1 else f"synthetic-v{variant}", "bands": bands,
            "vr_tau_ns": float(tau)}


def ring_mim_w():
    """The sub-unit's side (um), from the ring's first MIM."""
    with open(os.path.join(ROOT, "cells", "ring.spice")) as f:
        for line in f:
            m = re.search(r"sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", line)
            if m and not line.startswith("*"):
                assert m.group(1) == m.group(2), "ring.spice: the MIM sub-unit is not square"
                return float(m.group(1))
    raise SystemExit("run.py: no MIM in cells/ring.spice")


def mim_sigma():
    """Mismatch of one vernier sub-unit (the MIM of cells/ring.spice) and of a band unit (16 of
    them: 8 a node on both outputs of a stage), from the kit: sw_mm_cmim (models_global.spice)
    over sqrt(wc.lc.mult), wc = w + sw_cap_mim_dw (the carea line of sky130_fd_pr__cap_mim_m3_1,
    models_capacitors.spice; dw from parameters_cap_nom.spice)."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                        "continuous")
    mm, dw = None, 0.0
    try:
        for line in open(os.path.join(base, "models_global.spice")):
            m = re.search(r"sw_mm_cmim\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
            if m:
                mm = float(m.group(1))
        for line in open(os.path.join(base, "parameters_cap_nom.spice")):
            m = re.search(r"sw_cap_mim_dw\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
            if m:
                dw = float(m.group(1))
    except OSError:
        pass
    if mm is None:
        sys.stderr.write("run.py: sw_mm_cmim not found under $PDK_ROOT: the vernier's mismatch at 0.0047\n")
        mm = 4.7e-3
    wc = ring_mim_w() + dw * 1e6
    sub = mm / math.sqrt(wc * wc)
    return sub, sub / 4.0


T_HALF_NS = 10.0   # BBUP toggling at the reference rate: a REF half period


def lag_ratio(tau_ns, t_ns=T_HALF_NS):
    """Mean step over a half period of a first-order lag driven by a square wave
    of half period t, over the static step: 1 - (2 tau/t) tanh(t / 2 tau)."""
    return 1.0 - 2.0 * tau_ns / t_ns * math.tanh(t_ns / (2.0 * tau_ns))


def dcr_weights(dcr):
    """PROP leg weights for the model from the DCR's measured dynamic step (F2).
    prop_free_ratio[k] is the mean step that the ring sees over a REF half period
    with BBUP toggling and VR free on the ring's load (the DCR's own dynamics and
    VR's lag together), over the static step; prop_ratio, with VR held, is the
    DCR's own part and the bench's row. The model lags the proportional part with
    vr_bbup_tau_ns, so leg k's weight is prop_free_ratio[k] over that lag's own mean
    ratio: the model's mean step over a REF half period is then the measured one."""
    tau = float(dcr["vr_bbup_tau_ns"])
    ratios = [float(x) for x in dcr["prop_free_ratio"]]
    if len(ratios) != NPROP:
        raise SystemExit(f"--dcr: prop_free_ratio needs {NPROP} values (PROP legs 0..{NPROP - 1})")
    lr = lag_ratio(tau)
    return tau, [r / lr for r in ratios]


def prop_step_lsb(p, w):
    """The proportional step (+-, fine LSBs) of PROP word p at leg weights w: half the legs'
    sum, 2^(k-4) units each (W carries -P/32)."""
    return sum(2.0 ** (k - 4) * w[k] for k in range(NPROP) if (int(p) >> k) & 1) / 2.0


def local_kf(rec, band, fine):
    """The fine gain at a code, relative to f, from the table: the slope over +-8 codes."""
    d = [x for x in rec["bands"] if int(x["band"]) == int(band)][0]
    uu, ff = zip(*sorted(zip(d["u"], d["f_mhz"])))
    u0 = float(fine)
    f0 = float(np.interp(u0, uu, ff))
    return (float(np.interp(u0 + 8, uu, ff)) - float(np.interp(u0 - 8, uu, ff))) / 16.0 / f0


def synthetic_dcr():
    """The synthetic run's DCR record: VR's response to BBUP 1.4 ns and the mean
    step of that lag alone (0.72), so each leg keeps its static weight."""
    return {"corner": "synthetic", "prop_free_ratio": [lag_ratio(1.4)] * NPROP, "vr_bbup_tau_ns": 1.4}


def ramp_size(rec, n, up):
    """The ramp of a band-edge run at N = n: the fine code of its preset (208 walking up, 48
    down: inside the walk's thresholds 232 and 24; the harness takes the band whose code for N x
    50 MHz lies nearest it) and the ramp in % of f: from that code to the threshold plus one band
    step at N x 50 MHz, with 30 % margin. Walking up the ring must slow down (fscale falls)."""
    f_t = 50.0 * n
    fine = 208 if up else 48
    thr = 232 if up else 24
    best = None
    for inside in (True, False):            # inside the walk's thresholds first (the harness too)
        for d in rec["bands"]:
            b = int(d["band"])
            if b > 15:
                continue
            uu, ff = zip(*sorted((u, f) for u, f in zip(d["u"], d["f_mhz"]) if u <= 255))   # fine codes
            if min(ff) <= f_t <= max(ff):
                u = float(np.interp(f_t, ff, uu))
                if inside and not 40 <= u <= 216:
                    continue
                if best is None or abs(u - fine) < abs(best[1] - fine):
                    best = (b, u, uu, ff)
        if best is not None:
            break
    ok = inside
    b, u, uu, ff = best
    nxt = [d for d in rec["bands"] if int(d["band"]) == b + 1][0]
    f_next = float(np.interp(u, nxt["u"], nxt["f_mhz"]))
    step = abs(f_next / f_t - 1.0)
    # from the code the preset lands on (the nearest the table allows, not always near the aim)
    to_thr = abs(float(np.interp(thr, uu, ff)) / f_t - 1.0)
    pct = 100.0 * 1.3 * (step + to_thr)
    # never past the ring's range: the walk's top (band 15, every capacitor off, code 232) or
    # bottom (band 0, code 24), with 3 % to spare
    d0 = [d for d in rec["bands"] if int(d["band"]) == 0][0]
    d15 = [d for d in rec["bands"] if int(d["band"]) == 15][0]
    f_top = float(np.interp(232, d15["u"], d15["f_mhz"]))
    f_bot = float(np.interp(24, d0["u"], d0["f_mhz"]))
    if up:
        pct = min(pct, -100.0 * (f_t / (0.97 * f_top) - 1.0))
    else:
        pct = min(pct, 100.0 * (f_t / (1.03 * f_bot) - 1.0))
    return (-pct if up else pct), fine, b, ok


def ramp_n(rec, n, up, ns):
    """N of a band-edge run: n, or the nearest N inside the range whose preset band leaves an
    edge to cross (walking up from band 15 there is none: it is the top; down from band 0
    neither) and whose preset code lies inside 40..216 (a preset near a rail moves the band in
    the pull-in)."""
    order = sorted(ns, key=lambda m: abs(m - n))
    for m in order:
        r = ramp_size(rec, m, up)
        if r[3] and ((r[2] < 15) if up else (r[2] > 0)):
            return m
    return n


VMEAN = []   # --vernier-mean


def pchip(x, y, xq):
    """Monotone cubic (Fritsch and Carlson) through the points (x, y), at xq."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    h, d = np.diff(x), np.diff(y) / np.diff(x)
    m = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])

    def end(h0, h1, d0, d1):
        s = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(s) != np.sign(d0):
            return 0.0
        if np.sign(d0) != np.sign(d1) and abs(s) > abs(3 * d0):
            return 3 * d0
        return s

    m[0], m[-1] = end(h[0], h[1], d[0], d[1]), end(h[-1], h[-2], d[-1], d[-2])
    xq = np.asarray(xq, float)
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    t = (xq - x[k]) / h[k]
    return ((1 + 2 * t) * (1 - t) ** 2 * y[k] + t * (1 - t) ** 2 * h[k] * m[k]
            + t * t * (3 - 2 * t) * y[k + 1] + t * t * (t - 1) * h[k] * m[k + 1])


def dense_curve(u, f):
    """A band's measured points, with a monotone cubic between them every 4 codes below code 64
    and every 8 above. The fine curve bends hardest at its low end (the triode legs), where a line
    between points 32 codes apart reads up to 0.19 % low against a point measured between them (8
    codes up: 0.04 % for the cubic), so the model's lock code sat 3 to 4 LSB off the ring's."""
    pts = sorted(zip(u, f))
    if len(pts) < 4:
        return pts
    x = [p[0] for p in pts]
    grid = [v for v in range(int(x[0]), int(x[-1]) + 1) if (v < 64 and v % 4 == 0) or v % 8 == 0]
    xs = sorted(set(grid) | set(float(v) for v in x))
    return list(zip(xs, pchip(x, [p[1] for p in pts], xs)))


def write_table(rec, path, dcr=None):
    bands = sorted(rec["bands"], key=lambda d: d["band"])
    if len(bands) != 16:
        raise SystemExit(f"run.py: the oscillator record has {len(bands)} bands, not 16 (0..14 with the "
                         "vernier on, 15 every capacitor off: benches/measure/osc.py)")
    with open(path, "w") as f:
        f.write(f"{len(bands)} {float(rec.get('vr_tau_ns', 1.0)):.6f}\n")
        for d in bands:
            pts = dense_curve(d["u"], d["f_mhz"])
            f.write(f"{int(d['band'])} {len(pts)}\n")
            for u, fm in pts:
                f.write(f"{float(u):.6f} {float(fm):.6f}\n")
        if dcr is None:
            dcr = {"prop_free_ratio": [lag_ratio(float(rec.get('vr_tau_ns', 1.0)))] * NPROP,
                   "vr_bbup_tau_ns": float(rec.get('vr_tau_ns', 1.0))}
        tau, w = dcr_weights(dcr)
        f.write(f"prop {tau:.6f}\n" + " ".join(f"{x:.6f}" for x in w) + "\n")
        sub, unit = mim_sigma()
        rho = [vernier_ratio(rec)] * 14 + [1.0] if VMEAN else vernier_rho_bands(rec)
        f.write("vernier " + " ".join(f"{x:.6f}" for x in rho) + f" {sub:.6f} {unit:.6f}\n")


def vernier_rho_bands(rec):
    """rho for bands 0..14: the record's per-band ratios (`vernier`: bands 8 and 13 measured)
    interpolated and extrapolated linearly in the band over bands 0..13, within 0.8 to 1.0 (the
    swap's residual on the drawn ring: 8.8 % of a band step at band 8, 10.5 % at 13, tt); the
    record's mean `vernier_ratio` where it has no per-band data; 1.0 with a note where it has
    neither. Band 14's walk is the vernier alone, ending on band 15's row: osc.sv takes no rho."""
    pts = sorted((int(v["band"]), float(v["ratio"])) for v in rec.get("vernier", []) if "ratio" in v)
    if len(pts) >= 2:
        (b0, r0), (b1, r1) = pts[0], pts[-1]
        return [min(1.0, max(0.8, r0 + (r1 - r0) * (b - b0) / (b1 - b0))) for b in range(14)] + [1.0]
    return [vernier_ratio(rec)] * 14 + [1.0]


def vernier_ratio(rec):
    """The record's vernier_ratio (the vernier's full period change over the band unit's);
    1.0 with a printed note when the record has none."""
    if "vernier_ratio" in rec:
        return float(rec["vernier_ratio"])
    if not VNOTE:
        sys.stderr.write("run.py: no vernier_ratio in the oscillator record: the model's vernier at 1.0\n")
        VNOTE.append(1)
    return 1.0


VNOTE = []

# --------------------------------------------------------------------------------------
# Build and run


SIM = {"tool": "icarus"}


def build(bdir, rtl_dir, defines, tool):
    srcs = [os.path.join(HERE, s) for s in MODEL_SRC]
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    SIM["tool"] = tool
    if tool == "icarus":
        cmd = ["iverilog", "-g2012", "-I", HERE, "-I", rtl_dir, "-s", "secal_model",
               "-o", os.path.join(bdir, "secal_model.vvp")]
        cmd += [f"-D{d}" for d in defines] + srcs + rtl
        SIM["cmd"] = ["vvp", "-n", os.path.join(bdir, "secal_model.vvp")]
    else:
        cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "secal_model", "-I" + HERE, "-I" + rtl_dir,
               "--Mdir", os.path.join(bdir, "obj_dir"), "-o", "secal_model_vl"]
        cmd += [f"-D{d}" for d in defines] + srcs + rtl
        SIM["cmd"] = [os.path.join(bdir, "obj_dir", "secal_model_vl")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(bdir, "build.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        raise SystemExit(1)


def parse(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = m.group(2)
    return out


def simulate(bdir, name, plusargs):
    log = os.path.join(bdir, name + ".log")
    cmd = SIM["cmd"] + [f"+{a}" for a in plusargs]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=bdir)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    res = parse(r.stdout)
    res["_rc"] = r.returncode
    res["_ok"] = r.returncode == 0 and "sim_end_us" in res
    res["_name"] = name
    return res

# --------------------------------------------------------------------------------------
# Analysis of recorded edges (times in ps)


def read_rec(path):
    ck, fb, rf = [], [], []
    with open(path) as f:
        for line in f:
            k, v = line.split()
            if k == "t0":
                continue
            if k == "c":
                ck.append(int(v))
            elif k == "f":
                fb.append(int(v))
            elif k == "r":
                rf.append(int(v))
    return np.array(ck, float), np.array(fb, float), np.array(rf, float)


def time_error(t):
    """Edge times minus the best straight line (ps)."""
    k = np.arange(len(t), dtype=float)
    a, b = np.polyfit(k, t, 1)
    return t - (a * k + b), a


def ref_spur_dbc(t_ck, f_ref_hz=50e6):
    """Largest of the tones at f_ref and 2 f_ref in the excess phase, as a
    sideband at +-50 MHz from the carrier: 20 log10(phi_peak / 2)."""
    x, tper = time_error(t_ck)
    phi = 2 * np.pi * x / tper                      # rad
    w = np.hanning(len(phi))
    ts = t_ck * 1e-12
    amp = abs(np.sum(w * phi * np.exp(-2j * np.pi * f_ref_hz * ts))) * 2 / np.sum(w)
    return 20 * math.log10(max(amp, 1e-12) / 2.0)


def rj_ps(t_ck, f_lo=10e3, f_hi=25e6):
    """Rms time error of the CK edges, 10 kHz to 25 MHz (Hann-windowed periodogram
    of the edge time error, sampled at each edge)."""
    x, tper = time_error(t_ck)
    n = len(x)
    fs = 1e12 / tper
    w = np.hanning(n)
    X = np.fft.rfft((x - x.mean()) * w)
    psd = 2 * np.abs(X) ** 2 / (fs * np.sum(w ** 2))   # ps^2/Hz one-sided
    f = np.fft.rfftfreq(n, 1 / fs)
    sel = (f >= f_lo) & (f <= f_hi)
    return math.sqrt(np.sum(psd[sel]) * (f[1] - f[0]))


def tone(t, fm_mhz, tref=20000.0):
    """Complex amplitude at fm of the edges' time error against the ideal
    reference grid (multiples of 20 ns), Hann window (ps)."""
    k = np.round(t / tref)
    x = t - k * tref
    x = x - x.mean()
    w = np.hanning(len(x))
    return np.sum(w * x * np.exp(-2j * np.pi * fm_mhz * 1e6 * t * 1e-12)) * 2 / np.sum(w)


def transfer(t_fb, t_rf, fm_mhz):
    """|H(fm)|: FCLK's phase modulation over REF's (same window, same edges)."""
    return abs(tone(t_fb, fm_mhz)) / max(abs(tone(t_rf, fm_mhz)), 1e-9)

# --------------------------------------------------------------------------------------


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--osc", help="oscillator record (JSON): bands[{band,u,f_mhz}], vr_tau_ns")
    ap.add_argument("--det", help="detector record (JSON): offset_ps, meta_ps")
    ap.add_argument("--dcr", help="DCR record (JSON): prop_free_ratio (12 legs, dynamic over static step "
                    "with VR free on the ring's load, BBUP toggling at the reference rate), vr_bbup_tau_ns (F2); --synthetic without it "
                    "takes a synthetic record")
    ap.add_argument("--synthetic", action="store_true", help="analytic oscillator table")
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl"), help="folder of the logic (secal_logic)")
    ap.add_argument("--build", "--dir", dest="build", default=os.path.join(ROOT, "build", "model", "run"),
                    help="run folder")
    ap.add_argument("--corner", default="", help="corner name (a label in the log)")
    ap.add_argument("--jobs", type=int, default=2, help="simulations at once (at most 2)")
    ap.add_argument("--sim", choices=("icarus", "verilator"), default="verilator",
                    help="simulator (same sources; Verilator builds in ~10 s and runs ~10x faster)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--seeds", type=int, default=8, help="lock and relock runs at this many seeds from --seed (worst)")
    ap.add_argument("--n", default="10-16", help="N values, e.g. 10-16 or 10,16")
    ap.add_argument("--scenarios", default="lock,monitor,modes,stops,ratio,spur,bw,jitter,ramp",
                    help="lock (cold start and relock), monitor, modes (loss of lock, stopped "
                         "clock, the dither near 0 and 1), stops (the ring stopped 0.25 to 3 us "
                         "at every N), ratio (the PROP legs' weights +-30 %%), spur, bw, jitter, "
                         "ramp (supply and temperature ramps across a band edge; the fastest drift followed)")
    ap.add_argument("--vernier-mean", action="store_true",
                    help="development only: one rho (the record's mean vernier_ratio) for bands 0..13, "
                         "not the measured ratio of each band")
    ap.add_argument("--ramp-rate", type=float, default=0.005,
                    help="ramp rate of the band-edge runs, %% of f a us")
    ap.add_argument("--ramp-ladder", default="0.0025,0.005,0.01,0.02,0.04",
                    help="rates (%% a us) of the fastest-drift search, highest N, walking up and down")
    ap.add_argument("--armed-us", type=float, default=20.0,
                    help="each locked segment of the lock, relock and dither runs holds this long "
                         "with the monitor armed (F11)")
    ap.add_argument("--hold-us", type=float, default=3.0, help="lock must hold this long")
    ap.add_argument("--limit-us", type=float, default=40.0, help="a lock not reached by then fails")
    ap.add_argument("--judge-us", type=float, default=20.0,
                    help="a locked figure is judged to the end of a run that goes on at least this long "
                         "after the lock pin rose (or after a ramp ended)")
    ap.add_argument("--stop-us", default="0.25,0.5,1,1.5,2,3", help="stop lengths of the stops sweep (us)")
    ap.add_argument("--stop-seeds", type=int, default=2, help="seeds of the stops sweep, from --seed")
    ap.add_argument("--ratio-seeds", type=int, default=8, help="seeds of each ratio case, from --seed")
    ap.add_argument("--stby-us", type=float, default=5.0, help="standby length")
    ap.add_argument("--relock-span-us", type=float, default=30.0,
                    help="a relock run goes on this long after the wake at least; relock_us is the "
                         "last lock rise from which the phase held to the end")
    ap.add_argument("--drift", default="0,-2,2",
                    help="oscillator drift during standby, %% (relock runs at each; second review, case 1)")
    ap.add_argument("--jit-ps", type=float, default=None, help="osc white period jitter, rms (jitter run)")
    ap.add_argument("--rw-fs", type=float, default=None, help="osc random-walk period step, rms (jitter run)")
    ap.add_argument("--jitter-us", type=float, default=200.0, help="jitter record length")
    ap.add_argument("--pm-ps", type=float, default=5.0,
                    help="reference phase modulation for the bandwidth (ps, small against the limit cycle)")
    ap.add_argument("--bw-us", type=float, default=10.0,
                    help="record length a point of the jitter transfer (longer with ring noise)")
    ap.add_argument("--define", action="append", default=[], help="extra define (register map)")
    ap.add_argument("--wr", default=None, help="one register write after N in every run: AHHHH (hex)")
    a = ap.parse_args()

    if not (a.osc or a.synthetic):
        ap.error("give --osc FILE or --synthetic")
    if a.vernier_mean:
        VMEAN.append(1)
    jobs = max(1, min(2, a.jobs))
    bdir = os.path.abspath(a.build)
    os.makedirs(bdir, exist_ok=True)
    rec = synthetic_table(a.seed) if a.synthetic else json.load(open(a.osc))
    det = json.load(open(a.det)) if a.det else {"offset_ps": 0.0, "meta_ps": 0.0}
    dcr_missing = 0
    if a.dcr:
        dcr = json.load(open(a.dcr))
    elif a.synthetic:
        dcr = synthetic_dcr()
    else:
        # a measured oscillator record without the DCR's dynamic step (F2): the
        # static step with VR's fine time constant, and a printed figure saying so
        sys.stderr.write("run.py: no --dcr record: PROP legs at their static step (F2 open)\n")
        dcr = {"prop_free_ratio": [lag_ratio(float(rec.get("vr_tau_ns", 1.0)))] * NPROP,
               "vr_bbup_tau_ns": float(rec.get("vr_tau_ns", 1.0))}
        dcr_missing = 1
    write_table(rec, os.path.join(bdir, "osc_table.txt"), dcr)
    wts = dcr_weights(dcr)[1]

    def table_for(seed):
        # lock and relock runs: with --synthetic each seed has its own table (seed 1
        # the nominal one); a measured record is the same for every seed
        if not a.synthetic or seed == a.seed:
            return os.path.join(bdir, "osc_table.txt")
        path = os.path.join(bdir, f"osc_table_v{seed}.txt")
        write_table(synthetic_table(seed), path, dcr)
        return path
    jit = a.jit_ps if a.jit_ps is not None else float(rec.get("jit_ps", 0.0))
    rw = a.rw_fs if a.rw_fs is not None else float(rec.get("rw_fs", 0.0))

    if "-" in a.n:
        lo, hi = (int(v) for v in a.n.split("-"))
        ns = list(range(lo, hi + 1))
    else:
        ns = [int(v) for v in a.n.split(",")]
    scen = set(a.scenarios.split(","))

    build(bdir, os.path.abspath(a.rtl), a.define, a.sim)
    common = [f"osc_table={os.path.join(bdir, 'osc_table.txt')}", f"seed={a.seed}",
              f"det_offset_ps={float(det.get('offset_ps', 0.0))}",
              f"det_meta_ps={float(det.get('meta_ps', 0.0))}",
              f"hold_us={a.hold_us}", f"limit_us={a.limit_us}", f"stby_us={a.stby_us}",
              f"judge_us={a.judge_us}"]
    if a.wr:
        common.append(f"wr={a.wr}")
    noise = [f"osc_jit_ps={jit}", f"osc_rw_fs={rw}"]
    runs = []                         # (name, plusargs, kind, info)
    drifts = [float(v) for v in a.drift.split(",")] if a.drift else [0.0]
    if "lock" in scen:
        for n in ns:
            for k in range(a.seeds):
                sk = a.seed + k
                sd = [c for c in common if not c.startswith(("seed=", "osc_table="))] + [
                    f"seed={sk}", f"osc_table={table_for(sk)}"]
                for dr in drifts:
                    nm = f"relock_n{n}" + (f"_s{sk}" if a.seeds > 1 else "") + (
                        f"_d{dr:+g}" if dr != 0.0 else "")
                    runs.append((nm, sd + noise + ["scenario=relock", f"N={n}", f"stby_drift_pct={dr}",
                                                   f"armed_us={a.armed_us}",
                                                   f"relock_span_us={a.relock_span_us}"],
                                 "relock", {"n": n, "drift": dr, "seed": sk}))
        # the counts' quantisation phase: the ring started at four phases of a REF cycle
        for n in ns:
            for k in range(4):
                runs.append((f"start_n{n}_p{k}", common + noise + ["scenario=cold", f"N={n}",
                                                                   f"start_ns={0.2 + 5.0 * k:g}"],
                             "start", {"n": n}))
    if "monitor" in scen:
        for n in sorted({ns[0], ns[-1]}):
            for d in (1, -1):
                for k in range(0, 256, 32):             # the move at eight phases of a 256-cycle window
                    runs.append((f"monitor_n{n}_{'p' if d > 0 else 'm'}_d{k}",
                                 common + noise + ["scenario=monitor", f"N={n}", f"mon_dir={d}", f"mon_delay={k}"],
                                 "monitor", {"n": n}))
    if "modes" in scen:
        # loss of lock (F7, F16), the stopped clock (F8, F20), each flag by its fault (F10)
        for n in sorted({ns[0], ns[-1]}):
            for pct in (0.3, -0.3, 1, -1, 3, -3):
                runs.append((f"fstep_n{n}_{pct:+g}", common + noise + [
                    "scenario=fstep", f"N={n}", f"fstep_pct={pct}", "armed_us=1"], "fstep", {"n": n}))
            for pct, rus in ((1, 5), (-1, 5), (0.3, 2)):   # slow steps: the ALGC's gain rises first
                runs.append((f"slow_n{n}_{pct:+g}_r{rus:g}", common + noise + [
                    "scenario=fstep", f"N={n}", f"fstep_pct={pct}", f"fstep_ramp_us={rus}", "armed_us=1"],
                    "slow", {"n": n}))
            stop_c = [c for c in common if not c.startswith("hold_us")] + noise + ["hold_us=0.02"]
            for k in (10, 300):
                for w in (0, 1):
                    runs.append((f"stop_n{n}_{'wake' if w else 'lock'}_k{k}", stop_c + [
                        "scenario=stop", f"N={n}", f"stop_after={k}", f"stop_wake={w}"], "stop", {"n": n}))
            runs.append((f"stop_n{n}_stby", stop_c + ["scenario=stop", f"N={n}", "stop_after=10",
                                                      "stop_stby=1"], "stop_stby", {"n": n}))
        for n in ns:
            for fr in (0.03, 0.97):
                runs.append((f"dither_n{n}_f{fr:g}", common + noise + [
                    "scenario=dither", f"N={n}", f"dither_frac={fr}", f"armed_us={a.armed_us}"],
                    "dither", {"n": n}))
    if "stops" in scen:
        # F23: the ring stopped (CK held low) 10 REF cycles after lock has held hold_us, or
        # after a wake, for each length, at every N
        for n in ns:
            for k in range(a.stop_seeds):
                sk = a.seed + k
                sd = [c for c in common if not c.startswith(("seed=", "osc_table="))] + [
                    f"seed={sk}", f"osc_table={table_for(sk)}"]
                for w in (0, 1):
                    for us in [float(v) for v in a.stop_us.split(",")]:
                        runs.append((f"stops_n{n}_s{sk}_{'wake' if w else 'lock'}_{us:g}us", sd + noise + [
                            "scenario=stop", f"N={n}", "stop_after=10", f"stop_wake={w}", f"stop_us={us}"],
                            "stops", {"n": n, "seed": sk, "wake": w, "us": us}))
    if "ratio" in scen:
        # F22: the proportional bank 30 % stronger and weaker than the logic takes it (the DCR
        # record's dynamic weights scaled), cold lock and relock at N = 16
        for tag, sc in (("up30", 1.3), ("dn30", 0.7)):
            dr = dict(dcr)
            dr["prop_free_ratio"] = [sc * float(x) for x in dcr["prop_free_ratio"]]
            path = os.path.join(bdir, f"osc_table_{tag}.txt")
            write_table(rec, path, dr)
            for k in range(a.ratio_seeds):
                sk = a.seed + k
                sd = [c for c in common if not c.startswith(("seed=", "osc_table="))] + [
                    f"seed={sk}", f"osc_table={path}"]
                runs.append((f"ratio_{tag}_n16_s{sk}", sd + noise + [
                    "scenario=relock", "N=16", "stby_drift_pct=0", f"armed_us={a.armed_us}",
                    f"relock_span_us={a.relock_span_us}"], "ratio", {"n": 16, "seed": sk, "tag": tag}))
    if "spur" in scen:
        for n in ns:
            runs.append((f"spur_n{n}", common + noise + ["scenario=record", f"N={n}", "rec_us=5",
                                                  f"rec_file=spur_n{n}.txt"], "spur", {"n": n}))
    bw_f = [0.25, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0, 15.0]
    if "bw" in scen:
        for n in ns:
            for fm in bw_f:
                rus = max(a.bw_us, 4.0 / fm)
                runs.append((f"bw_n{n}_f{fm:g}", common + ["scenario=record", f"N={n}", f"rec_us={rus}",
                                                           f"pm_ps={a.pm_ps}", f"pm_mhz={fm}"] + noise + [
                                                           f"rec_file=bw_n{n}_f{fm:g}.txt"],
                             "bw", {"n": n, "fm": fm}))
    if "ramp" in scen:
        # a preset near a walk threshold (fine 208 walking up, 48 walking down) in the band
        # whose fine code gives N x 50 MHz there, then a ramp of the band step there plus the
        # codes to the threshold, with 30 % margin: the walk crosses one band edge
        for n0 in sorted({ns[0], ns[-1]}):
            for up in (1, 0):
                n = ramp_n(rec, n0, up, ns)
                pct, fine = ramp_size(rec, n, up)[:2]
                runs.append((f"ramp_n{n}_{'up' if up else 'dn'}", common + noise + [
                    "scenario=ramp", f"N={n}", f"ramp_fine={fine}", f"ramp_pct={pct:.4f}",
                    f"ramp_us={abs(pct) / a.ramp_rate:.1f}", "armed_us=1", "hold_us=5",
                    f"limit_us={a.limit_us}"], "ramp", {"n": n, "up": up, "rate": a.ramp_rate}))
        for n0, up in ((n0, up) for n0 in sorted({ns[0], ns[-1]}) for up in (1, 0)):
            n = ramp_n(rec, n0, up, ns)
            pct, fine = ramp_size(rec, n, up)[:2]
            for rate in [float(x) for x in a.ramp_ladder.split(",")]:
                if rate == a.ramp_rate:
                    continue
                runs.append((f"rampx_n{n}_{'up' if up else 'dn'}_r{rate:g}", common + noise + [
                    "scenario=ramp", f"N={n}", f"ramp_fine={fine}", f"ramp_pct={pct:.4f}",
                    f"ramp_us={abs(pct) / rate:.1f}", "armed_us=1", "hold_us=5", f"limit_us={a.limit_us}",
                    "ramp_fault"],
                    "rampx", {"n": n, "up": up, "rate": rate}))
    if "jitter" in scen:
        runs.append(("jitter_n16", [c for c in common if not c.startswith("hold_us")] +
                     ["scenario=record", "N=16", "hold_us=5", f"rec_us={a.jitter_us}",
                      "rec_file=jitter_n16.txt"] + noise,
                     "jitter", {"n": 16}))

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(simulate, bdir, nm, pa): (nm, kind, info) for nm, pa, kind, info in runs}
        results = []
        for fu in cf.as_completed(futs):
            nm, kind, info = futs[fu]
            results.append((nm, kind, info, fu.result()))
    results.sort(key=lambda r: r[0])

    failed = [r[0] for r in results if not r[3]["_ok"]]
    if failed:
        sys.stderr.write("simulation failed: " + ", ".join(failed) + f" (logs in {bdir})\n")
    asserts = sum(int(r[3].get("assert_errors", 0)) for r in results)
    big_lock = BIG * a.limit_us
    fig = {}

    lock_n = {}
    relock_n = {}
    stops_missed = []
    relock_drift = []
    windows = []
    starts = []
    phases = []
    false_flags = 0
    flag_runs = []
    ratio_flags = 0
    for nm, kind, info, r in results:
        if kind == "start":
            starts.append(r)
            phases.append(r)
            continue
        if int(r.get("false_flags", 0)):
            flag_runs.append(nm)
        # the ratio cases model a bank 30 % off the logic's weights: their flags are theirs
        if kind == "ratio":
            ratio_flags += int(r.get("false_flags", 0))
            continue
        false_flags += int(r.get("false_flags", 0))
        if "lock_us" in r and kind == "relock":
            # judged to the end of the relock run's cold segment (the standby request), at
            # least judge_us after the pin rose; the other scenarios go on from a lock that
            # held hold_us, and their runs at seed 1 repeat the same cold start
            lk = r.get("lock_held_us", r["lock_us"])
            lock_n[info["n"]] = max(lock_n.get(info["n"], 0.0), lk)
        if "search_windows" in r:                 # the logic's own count (status register)
            windows.append(r["search_windows"])
        if kind == "relock" and info["drift"] == 0.0 and "search_done" in r:
            starts.append(r)
        if kind == "relock":
            relock_n[info["n"]] = max(relock_n.get(info["n"], 0.0), r.get("relock_us", big_lock))
            if info["drift"] != 0.0:
                relock_drift.append(r.get("relock_us", big_lock))
    if "lock" in scen:
        for n in ns:
            fig[f"lock_us_n{n}"] = lock_n.get(n, big_lock)
        fig["lock_us"] = max(fig[f"lock_us_n{n}"] for n in ns)
        for n in ns:
            fig[f"relock_us_n{n}"] = relock_n.get(n, big_lock)
        fig["relock_us"] = max(fig[f"relock_us_n{n}"] for n in ns)
        if relock_drift:
            fig["relock_us_drift"] = max(relock_drift)
        rl = [r for nm, kind, info, r in results if kind == "relock"]
        # over the runs that locked (a miss shows in lock_us and relock_us)
        fig["lock_judged_us_min"] = min((r["lock_judged_us"] for r in rl if r.get("lock_held_us", big_lock)
                                         < a.limit_us), default=0.0)
        fig["relock_judged_us_min"] = min((r["relock_judged_us"] for r in rl if r.get("relock_us", big_lock)
                                           < a.limit_us), default=0.0)
        if windows:
            fig["windows_max"] = max(windows)
        if starts:
            br = [r for r in starts if int(r.get("search_done", 0)) and not int(r.get("search_not_bracketed", 0))]
            fig["search_starts"] = len(starts)
            fig["search_flag_runs"] = sum(1 for r in starts if int(r.get("search_flag", 0)))
            fig["search_ran_on"] = sum(1 for r in starts if int(r.get("search_ran_on", 0)))
            fig["search_flag_false"] = sum(1 for r in br if int(r.get("search_flag", 0))
                                           and abs(r.get("search_err_pct", 100.0)) < 2.0)
            fig["search_err_pct_max"] = max((abs(r.get("search_err_pct", 100.0)) for r in br), default=100.0)
            fig["search_lock_us_max"] = max((r.get("lock_us", big_lock) for r in phases), default=big_lock)
    if "monitor" in scen:
        fig["monitor_flag_cycles"] = max(r.get("monitor_flag_cycles", 40960)
                                         for nm, kind, info, r in results if kind == "monitor")
    rj = [r.get("rec_judged_us", 0.0) for nm, kind, info, r in results
          if kind in ("spur", "bw", "jitter") and int(r.get("rec_locked", 0))]
    if rj:
        fig["rec_judged_us_min"] = min(rj)
    if "spur" in scen:
        sp = []
        for nm, kind, info, r in results:
            if kind != "spur":
                continue
            path = os.path.join(bdir, f"spur_n{info['n']}.txt")
            if r["_ok"] and r.get("lock_us", big_lock) < a.limit_us and r.get("rec_locked", 0) == 1:
                t_ck = read_rec(path)[0]
                fig[f"ref_spur_dbc_n{info['n']}"] = ref_spur_dbc(t_ck)
            else:
                fig[f"ref_spur_dbc_n{info['n']}"] = 0.0          # not locked: no figure to claim
            sp.append(fig[f"ref_spur_dbc_n{info['n']}"])
        fig["ref_spur_dbc"] = max(sp)
    jtf = {}
    if "bw" in scen:
        bws = []
        for n in ns:
            pts = []
            for nm, kind, info, r in results:
                path = os.path.join(bdir, f"bw_n{n}_f{info['fm']:g}.txt") if kind == "bw" else ""
                if (kind == "bw" and info["n"] == n and r["_ok"] and r.get("lock_us", big_lock) < a.limit_us
                        and r.get("rec_locked", 0) == 1 and os.path.exists(path)):
                    t_ck, t_fb, t_rf = read_rec(path)
                    h = transfer(t_fb, t_rf, info["fm"])
                    pts.append((info["fm"], h))
            pts.sort()
            if len(pts) < len(bw_f):
                pts = []                            # a run did not lock: no figure
            bw = pts[-1][0] if pts else 100.0
            for (f1, h1), (f2, h2) in zip(pts, pts[1:]):
                if h1 >= 1 / math.sqrt(2) > h2:
                    x = (math.log(f1) + (math.log(f2) - math.log(f1)) *
                         (h1 - 1 / math.sqrt(2)) / (h1 - h2))
                    bw = math.exp(x)
                    break
            if pts and pts[0][1] < 1 / math.sqrt(2):
                bw = pts[0][0]
            fig[f"bandwidth_mhz_n{n}"] = bw
            fig[f"peaking_db_n{n}"] = 20 * math.log10(max(h for f, h in pts)) if pts else 0.0
            jtf[n] = [(f, 20 * math.log10(max(h, 1e-6))) for f, h in pts]
            bws.append(bw)
        fig["bandwidth_mhz"] = max(bws)
    if "jitter" in scen:
        for nm, kind, info, r in results:
            if kind == "jitter":
                path = os.path.join(bdir, "jitter_n16.txt")
                if r["_ok"] and r.get("lock_us", big_lock) < a.limit_us and r.get("rec_locked", 0) == 1:
                    fig["rj_model_ps"] = rj_ps(read_rec(path)[0])
                else:
                    fig["rj_model_ps"] = 1000.0
        fig["rj_model_jit_ps"] = jit
        fig["rj_model_rw_fs"] = rw
        # R9: G = N g alpha U K_T sqrt(2/pi) / sigma_e with the settled gain and the
        # detector's phase error while recording (N = 16), alpha U and K_T (the period step a
        # code) at the run's lock code: N alpha U K_T is alpha_p T_ref
        for nm, kind, info, r in results:
            if kind == "jitter" and "gain_mean" in r and r.get("pe_rms_ps", 0) > 0 and "lock_band" in r:
                fig["gain_settled"] = r["gain_mean"]
                fig["pe_rms_ps"] = r["pe_rms_ps"]
                au = prop_step_lsb(r.get("lock_p1", 1024), wts)
                fig["alpha_u_lsb"] = au
                kt = 1e6 / (16 * 50.0) * local_kf(rec, r["lock_band"], r["lock_fine"])
                fig["alpha_p_pct_jitter"] = au * local_kf(rec, r["lock_band"], r["lock_fine"]) * 100.0
                fig["loop_gain_G"] = (16 * r["gain_mean"] * au * kt * math.sqrt(2 / math.pi) /
                                      r["pe_rms_ps"])
    # F17, F25, F32: the proportional step at g = 1 (alpha.U, the logic's PROP word at the
    # lock code with the legs' measured weights) in % of f at every lock code (each lock and
    # each relock that held), from the table the model ran: the local slope over +-8 codes
    ap_pct = []
    for nm, kind, info, r in results:
        if a.synthetic and info.get("seed", a.seed) != a.seed:
            continue
        if kind in ("stops", "ratio"):
            continue
        for pre, ok in (("lock", r.get("lock_us", big_lock) < a.limit_us),
                        ("relock", kind == "relock" and r.get("relock_us", big_lock) < a.limit_us)):
            if not ok or f"{pre}_band" not in r or f"{pre}_p1" not in r:
                continue
            kf = local_kf(rec, r[f"{pre}_band"], r[f"{pre}_fine"])
            ap_pct.append(prop_step_lsb(r[f"{pre}_p1"], wts) * kf * 100.0)
    if ap_pct:
        fig["alpha_p_pct_min"] = min(ap_pct)
        fig["alpha_p_pct_max"] = max(ap_pct)
    fig["dcr_record_missing"] = dcr_missing
    fig["dcr_bbup_tau_ns"] = dcr_weights(dcr)[0]
    fig["dcr_prop_weight_min"] = min(dcr_weights(dcr)[1])
    fig["dcr_prop_weight_max"] = max(dcr_weights(dcr)[1])
    if "modes" in scen or "lock" in scen:
        healthy = ("relock", "dither", "spur", "bw", "jitter", "monitor")
        for n in ns:
            v = [int(r.get("run_max_locked", 0)) for nm, kind, info, r in results
                 if kind in healthy and info["n"] == n]
            if v:
                fig[f"run_max_locked_n{n}"] = max(v)
        for o in range(10):                       # by the octave of the gain at the run's first sign
            v = [int(r.get(f"run_max_oct{o}", 0)) for nm, kind, info, r in results if kind in healthy]
            if v and max(v) > 0:
                fig[f"run_max_locked_g{o}"] = max(v)
        fig["lock_false_losses"] = sum(int(r.get("unexpected_losses", 0)) for nm, kind, info, r in results
                                       if kind != "ratio")
        hr = [r for nm, kind, info, r in results if kind in healthy]
        if hr:                                    # what the monitor's thresholds must clear (F10)
            fig["imb_max_healthy"] = max(int(r.get("imb_max_armed", 0)) for r in hr)
            fig["gain_peak_healthy"] = max(r.get("gain_peak_armed", 0.0) for r in hr)
        arm = [r.get("armed_us_min", 0.0) for nm, kind, info, r in results if kind in ("relock", "dither")]
        if arm:
            fig["armed_us_min"] = min(arm)
    if "modes" in scen:
        def of(kind):
            return [r for nm, k, info, r in results if k == kind]
        lc = [int(r.get("loss_cycles", -1)) for r in of("fstep")]
        fig["loss_cycles_max"] = max(v if v >= 0 else 100000 for v in lc)
        fig["loss_missed"] = sum(1 for v in lc if v < 0)
        fig["loss_pe_ps_max"] = max(abs(r.get("pe_at_loss_ps", 0.0)) for r in of("fstep"))
        fig["slow_slip_locked_max"] = max(int(r.get("slip_locked", 0)) for r in of("slow"))
        fig["slow_pe_locked_ps_max"] = max(r.get("pe_locked_fault_ps", 0.0) for r in of("slow"))
        st = [r for r in of("stop") if int(r.get("lock_at_stop", 0)) == 1]
        fig["stop_lock_low_cycles_max"] = max(int(r.get("stop_lock_low_cycles", 100000)) for r in st) if st else 0
        fig["stop_relock_us_max"] = max(r.get("stop_relock_us", big_lock) for r in of("stop") + of("stop_stby"))
        fig["bad_relock"] = sum(int(r.get("bad_relock", 0)) for kind in ("fstep", "slow", "stop", "stop_stby")
                                for r in of(kind))
        bits = {"freq": 0, "phase": 1, "gain": 2, "lost": 6, "stale": 7, "ack_timeout": 5}
        for name, b in bits.items():
            fig[f"flag_{name}_runs"] = sum(1 for nm, kind, info, r in results
                                          if (int(r.get("fault_flags", 0)) >> b) & 1)
        want = {"monitor": 0, "fstep": 6, "stop": 7, "stop_stby": 5}
        fig["flags_missed"] = sum(1 for nm, kind, info, r in results if kind in want
                                  and not (int(r.get("fault_flags", 0)) >> want[kind]) & 1)
    if "stops" in scen:
        sr = [(nm, info, r) for nm, kind, info, r in results if kind == "stops"]
        relocked = [r.get("stop_relock_us", big_lock) < a.limit_us and r["_ok"] for nm, info, r in sr]
        fig["stops_runs"] = len(sr)
        fig["stops_no_relock"] = sum(1 for ok in relocked if not ok)
        fig["stops_unreported"] = sum(1 for ok, (nm, info, r) in zip(relocked, sr)
                                      if not ok and not int(r.get("fault_flags", 0)))
        fig["stops_stuck"] = sum(1 for nm, info, r in sr if int(r.get("stop_search_stuck", 1)) or not r["_ok"])
        fig["stops_flagged"] = sum(1 for nm, info, r in sr if int(r.get("fault_flags", 0)) & 0xa0)
        fig["stops_relock_us_max"] = max((r["stop_relock_us"] for ok, (nm, info, r) in zip(relocked, sr) if ok),
                                         default=big_lock)
        fig["stops_bad_relock"] = sum(int(r.get("bad_relock", 0)) for nm, info, r in sr)
        stops_missed = [nm for ok, (nm, info, r) in zip(relocked, sr) if not ok]
    if "ratio" in scen:
        bad = 0
        for tag in ("up30", "dn30"):
            rr = [r for nm, kind, info, r in results if kind == "ratio" and info["tag"] == tag]
            lk = [r.get("lock_held_us", r.get("lock_us", big_lock)) for r in rr]
            rl = [r.get("relock_us", big_lock) for r in rr]
            fig[f"ratio_{tag}_lock_us"] = max(lk) if lk else big_lock
            fig[f"ratio_{tag}_relock_us"] = max(rl) if rl else big_lock
            fig[f"ratio_{tag}_unlocked"] = sum(1 for v in lk if v >= a.limit_us)
            bad += fig[f"ratio_{tag}_unlocked"]
        fig["ratio_unlocked"] = bad
        fig["ratio_false_flags"] = ratio_flags
    if "ramp" in scen:
        rr = [(info, r) for nm, kind, info, r in results if kind == "ramp"]
        fig["ramp_runs"] = len(rr)
        fig["ramp_lock_lost"] = sum(1 for info, r in rr if int(r.get("ramp_lock_lost", 1)) or not r["_ok"])
        fig["ramp_pe_max_ps"] = max(float(r.get("ramp_pe_max_ps", 1000.0)) for info, r in rr)
        fig["ramp_gain_max"] = max(float(r.get("ramp_gain_max", 1.0)) for info, r in rr)
        fig["ramp_flags"] = sum(1 for info, r in rr if int(r.get("ramp_flags", 1)))
        fig["ramp_moves"] = sum(int(r.get("ramp_substeps", 0)) for info, r in rr)
        fig["ramp_swaps"] = sum(int(r.get("ramp_swaps", 0)) for info, r in rr)
        fig["ramp_swap_missing"] = sum(1 for info, r in rr if int(r.get("ramp_swaps", 0)) < 1)
        fig["ramp_other_moves"] = sum(int(r.get("ramp_other_moves", 0)) for info, r in rr)
        fig["ramp_rate_pct_us"] = a.ramp_rate
        fig["ramp_judged_us"] = min(float(r.get("ramp_judged_us", 0.0)) for info, r in rr)
        # the fastest drift followed: every rate of the ladder up to it kept lock with no flag,
        # in all four band-edge cases (lowest and highest N, walking up and down)
        ok = {}
        for nm, kind, info, r in results:
            if kind in ("ramp", "rampx"):
                good = not int(r.get("ramp_lock_lost", 1)) and not int(r.get("ramp_flags", 1)) and r["_ok"]
                ok[info["rate"]] = ok.get(info["rate"], True) and good
        best = 0.0
        for rate in sorted(ok):
            if not ok[rate]:
                break
            best = rate
        fig["ramp_drift_max_pct_us"] = best
    fig["monitor_false_flags"] = false_flags
    fig["assert_errors"] = asserts
    fig["runs"] = len(results)
    fig["runs_failed"] = len(failed)

    with open(os.path.join(bdir, "figures.json"), "w") as f:
        json.dump({"corner": a.corner, "figures": fig, "jtf_db": jtf, "false_flag_runs": flag_runs,
                   "stops_missed": stops_missed,
                   "runs": {nm: {k: v for k, v in r.items() if not k.startswith("_")}
                            for nm, kind, info, r in results}}, f, indent=1)
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if failed:
        return 1
    if asserts:
        sys.stderr.write(f"model assertions fired: {asserts} (see the logs in {bdir})\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
