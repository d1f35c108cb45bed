#!/usr/bin/env python3
"""SECAL model runner: the real-number models around the real RTL.

Builds model/*.sv with rtl/*.sv (Icarus, -g2012) in a run folder, writes the
oscillator table from the measured record (or an analytic one), runs the
scenarios (at most --jobs simulations at once) and prints the figures as
"name = number":

  lock_us, lock_us_n10..lock_us_n16   cold start, rst_n rising to locked
  windows_max                         search windows used (the logic's status register)
  relock_us, relock_us_n10..          after --stby-us of standby, request falling to locked
  monitor_flag_cycles                 locked, filter held (open loop), oscillator +-1 %
  monitor_false_flags                 flags raised after lock in every locked run
  ref_spur_dbc                        largest tone at +-50 MHz from the carrier, worst of N
  bandwidth_mhz                       -3 dB of the jitter transfer, worst of N
  rj_model_ps                         N = 16 with the noise sources, 10 kHz to 25 MHz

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
    scatter a band, tau 1 to 2 ns."""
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
    t0 = 1.0 / f_lo
    t15 = 1.0 / (f_hi / shape(255, a_b[15]))
    bands = []
    for b in range(16):
        x = b / 15.0
        sc = 1.0 if (rng is None or b in (0, 15)) else (1.0 + rng.uniform(-0.005, 0.005))
        f0 = sc / (t0 + (t15 - t0) * x + bow * (t0 - t15) * x * (1.0 - x))
        bands.append({"band": b, "u": us, "f_mhz": [float(v) for v in f0 * shape(us, a_b[b])]})
    return {"corner": "synthetic" if variant <= 1 else f"synthetic-v{variant}", "bands": bands,
            "vr_tau_ns": float(tau)}


T_HALF_NS = 10.0   # BBUP toggling at the reference rate: a REF half period


def lag_ratio(tau_ns, t_ns=T_HALF_NS):
    """Mean step over a half period of a first-order lag driven by a square wave
    of half period t, over the static step: 1 - (2 tau/t) tanh(t / 2 tau)."""
    return 1.0 - 2.0 * tau_ns / t_ns * math.tanh(t_ns / (2.0 * tau_ns))


def dcr_weights(dcr):
    """PROP leg weights for the model from the DCR's measured dynamic step (F2):
    the model lags the proportional part with vr_bbup_tau_ns, so leg k's static
    weight is prop_ratio[k] over that lag's own mean ratio; the model's mean step
    over a REF half period is then the measured one."""
    tau = float(dcr["vr_bbup_tau_ns"])
    ratios = [float(x) for x in dcr["prop_ratio"]]
    if len(ratios) != 10:
        raise SystemExit("--dcr: prop_ratio needs 10 values (PROP legs 0..9)")
    lr = lag_ratio(tau)
    return tau, [r / lr for r in ratios]


def synthetic_dcr():
    """The synthetic run's DCR record: VR's response to BBUP 1.4 ns and the mean
    step of that lag alone (0.72), so each leg keeps its static weight."""
    return {"corner": "synthetic", "prop_ratio": [lag_ratio(1.4)] * 10, "vr_bbup_tau_ns": 1.4}


def write_table(rec, path, dcr=None):
    bands = sorted(rec["bands"], key=lambda d: d["band"])
    with open(path, "w") as f:
        f.write(f"{len(bands)} {float(rec.get('vr_tau_ns', 1.0)):.6f}\n")
        for d in bands:
            pts = sorted(zip(d["u"], d["f_mhz"]))
            f.write(f"{int(d['band'])} {len(pts)}\n")
            for u, fm in pts:
                f.write(f"{float(u):.6f} {float(fm):.6f}\n")
        if dcr is not None:
            tau, w = dcr_weights(dcr)
            f.write(f"prop {tau:.6f}\n" + " ".join(f"{x:.6f}" for x in w) + "\n")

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
    ap.add_argument("--dcr", help="DCR record (JSON): prop_ratio (10 legs, dynamic over static step, "
                    "BBUP toggling at the reference rate), vr_bbup_tau_ns (F2); --synthetic without it "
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
    ap.add_argument("--scenarios", default="lock,monitor,spur,bw,jitter",
                    help="lock (cold start and relock), monitor, spur, bw, jitter")
    ap.add_argument("--hold-us", type=float, default=3.0, help="lock must hold this long")
    ap.add_argument("--limit-us", type=float, default=40.0, help="a lock not reached by then fails")
    ap.add_argument("--stby-us", type=float, default=5.0, help="standby length")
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
        dcr = {"prop_ratio": [lag_ratio(float(rec.get("vr_tau_ns", 1.0)))] * 10,
               "vr_bbup_tau_ns": float(rec.get("vr_tau_ns", 1.0))}
        dcr_missing = 1
    write_table(rec, os.path.join(bdir, "osc_table.txt"), dcr)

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
              f"hold_us={a.hold_us}", f"limit_us={a.limit_us}", f"stby_us={a.stby_us}"]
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
                    runs.append((nm, sd + noise + ["scenario=relock", f"N={n}", f"stby_drift_pct={dr}"],
                                 "relock", {"n": n, "drift": dr, "seed": sk}))
    if "monitor" in scen:
        for n in sorted({ns[0], ns[-1]}):
            for d in (1, -1):
                for k in range(0, 256, 32):             # the move at eight phases of a 256-cycle window
                    runs.append((f"monitor_n{n}_{'p' if d > 0 else 'm'}_d{k}",
                                 common + noise + ["scenario=monitor", f"N={n}", f"mon_dir={d}", f"mon_delay={k}"],
                                 "monitor", {"n": n}))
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
    relock_drift = []
    windows = []
    false_flags = 0
    flag_runs = []
    for nm, kind, info, r in results:
        false_flags += int(r.get("false_flags", 0))
        if int(r.get("false_flags", 0)):
            flag_runs.append(nm)
        if "lock_us" in r:
            lock_n.setdefault(info["n"], r["lock_us"])
            lock_n[info["n"]] = max(lock_n[info["n"]], r["lock_us"])
        if "search_windows" in r:                 # the logic's own count (status register)
            windows.append(r["search_windows"])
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
        if windows:
            fig["windows_max"] = max(windows)
    if "monitor" in scen:
        fig["monitor_flag_cycles"] = max(r.get("monitor_flag_cycles", 40960)
                                         for nm, kind, info, r in results if kind == "monitor")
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
                        and os.path.exists(path)):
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
        # detector's phase error while recording (N = 16); K_T at 800 MHz from the table
        for nm, kind, info, r in results:
            if kind == "jitter" and "gain_mean" in r and r.get("pe_rms_ps", 0) > 0:
                from budget import k_t_ps
                kt = k_t_ps(rec)[0]
                fig["gain_settled"] = r["gain_mean"]
                fig["pe_rms_ps"] = r["pe_rms_ps"]
                fig["loop_gain_G"] = (16 * r["gain_mean"] * 2.0 ** -4 * 2.0 ** 9 * kt *
                                      math.sqrt(2 / math.pi) / r["pe_rms_ps"])
    # F17: the proportional step at g = 1 (P = 1023: +-32 LSB) in % of f at each
    # cold lock's code, from the table the model ran (the PROP bank's full scale:
    # U cannot make it larger)
    ap_pct = []
    for nm, kind, info, r in results:
        if "lock_band" in r and "lock_fine" in r and (not a.synthetic or info.get("seed") == a.seed):
            b = int(r["lock_band"])
            d = [x for x in rec["bands"] if int(x["band"]) == b][0]
            uu, ff = zip(*sorted(zip(d["u"], d["f_mhz"])))
            u0 = float(r["lock_fine"])
            f0 = float(np.interp(u0, uu, ff))
            kf = (float(np.interp(u0 + 8, uu, ff)) - float(np.interp(u0 - 8, uu, ff))) / 16.0 / f0
            ap_pct.append(32.0 * kf * 100.0)
    if ap_pct:
        fig["alpha_p_pct_min"] = min(ap_pct)
        fig["alpha_p_pct_max"] = max(ap_pct)
    fig["dcr_record_missing"] = dcr_missing
    fig["dcr_bbup_tau_ns"] = dcr_weights(dcr)[0]
    fig["dcr_prop_weight_min"] = min(dcr_weights(dcr)[1])
    fig["dcr_prop_weight_max"] = max(dcr_weights(dcr)[1])
    fig["monitor_false_flags"] = false_flags
    fig["assert_errors"] = asserts
    fig["runs"] = len(results)
    fig["runs_failed"] = len(failed)

    with open(os.path.join(bdir, "figures.json"), "w") as f:
        json.dump({"corner": a.corner, "figures": fig, "jtf_db": jtf, "false_flag_runs": flag_runs,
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
