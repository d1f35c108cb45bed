#!/usr/bin/env python3
"""SECAL's command benches.

    python3 benches/secal.py blocks      every leaf measured in transistors at the corner, then
                                         the real-number model around the real RTL with those
    python3 benches/secal.py loop        the settling run (behavioural ring and divider fitted at
                                         the corner, every other block in transistors, the RTL
                                         co-simulated): cold start at N = 16, hold, phase steps
                                         beside the model started from the same states
    python3 benches/secal.py transistor  the transistor run: every analog block in transistors,
                                         started in lock from the model's state on the corner's
                                         own table
    python3 benches/secal.py cold        the whole transistor loop's cold start (make loop-cold)

Under `signoff`, the corner, its model header and the leaf cells come from $SIGNOFF_CORNER,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the bench works in $SIGNOFF_DIR. Alone, `--corner`
writes a design-time header and netlist (benches/corners.py) into `--dir`.

Figures are printed as `name = number`. The script exits non-zero when a simulation fails.
"""
import argparse
import concurrent.futures as cf
import json
import multiprocessing
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402

LEAVES = ["refbuf", "pfd", "arbiter", "retimer", "dcr", "ring", "divider", "prescaler"]
REF_MHZ = 50.0
# signoff's ngspice start-up lines for this kit (what CI runs), used when a bench runs alone
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def fig(name, value):
    """Print one figure the way signoff reads it."""
    if isinstance(value, float):
        print(f"{name} = {value:.6g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def setup(args):
    """Corner, header, netlist and run folder: signoff's, or design-time ones."""
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, args.dir, corner)
    os.makedirs(workdir, exist_ok=True)
    if not header:
        header = corners.write_header(corner, os.path.join(workdir, "header.spice"))
    if not netlist:
        netlist = corners.write_netlist(LEAVES, os.path.join(workdir, "cells.spice"), ROOT)
    if not os.environ.get("SIGNOFF_DIR"):
        # alone, ngspice starts as under signoff (its .spiceinit for this kit): the compatibility
        # mode ngbehavior=hsa moves the kit's NMOS at L 0.25 by +7 % (ss, 125 C) and -3 % (ff,
        # -40 C) in drain current against no mode, and the ring by +1.3 % at ss
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("\n".join(SPICEINIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = workdir
    return corner, os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(workdir)


# --- ngspice raw files -------------------------------------------------------------------

def read_raw(path):
    """Read an ngspice binary raw file of one real transient plot: {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    marker = b"Binary:\n"
    at = data.index(marker)
    head = data[:at].decode("ascii", "replace").splitlines()
    nvars = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1])
    if nvars is None or npts is None or len(names) != nvars:
        raise ValueError(f"{path}: raw header not understood")
    body = np.frombuffer(data[at + len(marker):], dtype=np.float64)
    npts = min(npts, body.size // nvars)
    body = body[: npts * nvars].reshape(npts, nvars)
    return {n.lower(): body[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation)."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    frac = (level - a[idx]) / (b[idx] - a[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def run_ngspice(deck, log, timeout_s=None):
    """Run ngspice in batch mode; raise when it fails or reports an error."""
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                           cwd=os.path.dirname(deck), timeout=timeout_s)
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower() or "aborted" in l.lower()]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {p.returncode}): "
                           + "; ".join(bad[:5]) + f"; see {log}")
    return text


# --- blocks -------------------------------------------------------------------------------

def measure_to_file(name, header, netlist, workdir, corner, jobs, path):
    """One block's measurement in a process of its own, its record written to path."""
    # a spawned process hands spawn on to its pools, whose workers would then miss what this one
    # measures first (the divider's load on CK); forking from here is safe, one thread
    multiprocessing.set_start_method("fork", force=True)
    from measure import osc, det, div, dcr, noise  # noqa: F401, E402  (benches/measure)
    r = {"osc": osc, "det": det, "div": div, "dcr": dcr, "noise": noise}[name].measure(
        header, netlist, workdir, corner, jobs=jobs)
    with open(path, "w") as f:
        json.dump(r, f, indent=1)


def blocks(args):
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    print(f"bench blocks at {corner} in {workdir}", flush=True)
    from measure import osc, det, div, dcr, noise  # noqa: E402  (benches/measure)

    # the oscillator's sweep, the longest part, runs in a process of its own beside the others
    rec = {}
    sub = os.path.join(workdir, "osc")
    os.makedirs(sub, exist_ok=True)
    t_osc = time.time()
    sweep = multiprocessing.get_context("spawn").Process(
        target=measure_to_file, args=("osc", header, netlist, sub, corner, args.jobs,
                                      os.path.join(workdir, "osc.json")))
    sweep.start()

    def report(name, r, t1):
        rec[name] = r
        for k, v in r.items():
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                fig(k, float(v))
        print(f"{name} measured in {time.time() - t1:.0f} s", flush=True)

    try:
        for name, mod in (("det", det), ("div", div), ("dcr", dcr), ("noise", noise)):
            sub = os.path.join(workdir, name)
            os.makedirs(sub, exist_ok=True)
            t1 = time.time()
            r = mod.measure(header, netlist, sub, corner, jobs=args.jobs)
            with open(os.path.join(workdir, name + ".json"), "w") as f:
                json.dump(r, f, indent=1)
            report(name, r, t1)
    finally:
        sweep.join()
    if sweep.exitcode != 0:
        raise SystemExit(f"the oscillator's measurement failed (exit {sweep.exitcode}); see {workdir}/osc")
    with open(os.path.join(workdir, "osc.json")) as f:
        report("osc", json.load(f), t_osc)

    # The drawing's speed factor (design review F5): the ring that signoff extracted from
    # layout/ring.py against the bare schematic (cells/ring.spice), top and bottom of the range.
    sub = os.path.join(workdir, "drawn")
    os.makedirs(sub, exist_ok=True)
    t1 = time.time()
    ext = os.path.join(sub, "ring_extracted.spice")
    with open(ext, "w") as f:
        f.write("\n".join(noise.subckt_text(netlist, "ring")) + "\n")
    rec["drawn"] = osc.drawn_factor(header, ext, sub, corner, jobs=args.jobs)
    for k, v in rec["drawn"].items():
        fig(k, float(v))
    print(f"drawn measured in {time.time() - t1:.0f} s", flush=True)

    # The ring's and the DCR's measured noise (benches/measure/noise.py) sizes the model's seeded
    # sequences: white period jitter and random-walk period step, into the oscillator record.
    for k in ("jit_ps", "rw_fs"):
        rec["osc"][k] = rec["noise"][k]
    with open(os.path.join(workdir, "osc.json"), "w") as f:
        json.dump(rec["osc"], f, indent=1)

    # The model around the real RTL, with this corner's measured oscillator and detector.
    model_dir = os.path.join(workdir, "model")
    os.makedirs(model_dir, exist_ok=True)
    cmd = [sys.executable, os.path.join(ROOT, "model", "run.py"),
           "--osc", os.path.join(workdir, "osc.json"),
           "--det", os.path.join(workdir, "det.json"),
           "--dcr", os.path.join(workdir, "dcr.json"),
           "--corner", corner, "--dir", model_dir, "--jobs", str(args.jobs)]
    t1 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    for line in p.stdout.splitlines():
        if " = " in line:
            print(line, flush=True)
    print(f"model ran in {time.time() - t1:.0f} s", flush=True)
    if p.returncode != 0:
        print(p.stderr[-3000:], file=sys.stderr)
        raise SystemExit(f"the model failed (exit {p.returncode}); see {workdir}/model.log")

    # The jitter budget (an estimate) from the noise record, with the model's bandwidth and
    # settled gain.
    cmd = [sys.executable, os.path.join(ROOT, "model", "budget.py"),
           "--noise", os.path.join(workdir, "noise.json"),
           "--model", os.path.join(model_dir, "figures.json")]
    b = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(workdir, "budget.log"), "w") as f:
        f.write(b.stdout + b.stderr)
    if b.returncode != 0:
        raise SystemExit(f"the jitter budget failed (exit {b.returncode}): {b.stderr[-1000:]}")
    for line in b.stdout.splitlines():
        if line.startswith("#"):
            print("note: " + line[1:].strip())
        elif " = " in line and line.split(" = ")[0].strip().startswith("rj_"):
            print(line.strip(), flush=True)
        elif " = " in line:
            print("budget_" + line.strip(), flush=True)
    print(f"bench blocks wall time {time.time() - t0:.0f} s", flush=True)


# --- loop ---------------------------------------------------------------------------------

# The loop runs LOCKED_SPAN_US after the lock pin rises (design review F3: at least 5 us locked);
# a run that has not locked by LOCK_LIMIT_US still has that span to show it, then stops.
LOCK_LIMIT_US = 12.0
LOCKED_SPAN_US = 5.2
T_RST_NS = 20.0           # rst_n rises here (benches/loop.sp); lock time counts from it
N_LOOP = 16
# ngspice's lines when the co-simulated logic did not load (the loop would run open)
COSIM_FAILED = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def loop_files(workdir, header, netlist, vvp, t_stop_us, span_us):
    """The run's own include (the values that vary) and the top deck around benches/loop.sp."""
    run_inc = os.path.join(workdir, "loop_run.spice")
    with open(run_inc, "w") as f:
        f.write("* this run's values for benches/loop.sp (written by benches/secal.py)\n"
                f".param tstop={t_stop_us:g}u tspan={span_us:g}u\n"
                # the compiled logic by its name in the run folder (ngspice's working folder):
                # ngspice lowercases this string, so a full path with capitals is not found
                f'.model secal_rtl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]\n')
    top = os.path.join(workdir, "loop_top.sp")
    with open(top, "w") as f:
        f.write("* SECAL whole transistor loop: benches/loop.sp with this run's corner and values\n"
                f".include {header}\n.include {netlist}\n.include {run_inc}\n"
                f".include {os.path.join(ROOT, 'benches', 'loop.sp')}\n.end\n")
    return top


def build_rtl(workdir, rtl_dir, preset=None):
    """Compile the real RTL with its co-simulation wrapper for Icarus (d_cosim's ivlng); preset
    (band, fine) compiles the wrapper's warm start (a design-time option)."""
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    out = os.path.join(workdir, "secal_rtl")
    pre = []
    if preset is not None:
        pre = ["-P", f"loop_cosim.PRESET_BAND={preset[0]}", "-P", f"loop_cosim.PRESET_FINE={preset[1]}"]
    cmd = ["iverilog", "-g2012", "-o", out, "-s", "loop_cosim"] + pre + [
           os.path.join(ROOT, "benches", "loop_cosim.sv")] + rtl
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed: " + p.stderr[-2000:])
    return out


def phase_errors(t_ref, t_fb):
    """Each FB rise minus the nearest REF rise (s), with the FB rise times."""
    errs, times = [], []
    if len(t_ref) and len(t_fb):
        j = np.searchsorted(t_ref, t_fb)
        for k, tf in enumerate(t_fb):
            cands = [t_ref[i] for i in (j[k] - 1, j[k]) if 0 <= i < len(t_ref)]
            errs.append(tf - min(cands, key=lambda x: abs(x - tf)))
            times.append(tf)
    return np.array(errs), np.array(times)


def analyse_loop(raw, vdd, t_rst):
    """Lock time by the specification's definition, phase error and power while locked."""
    d = read_raw(raw)
    t = d["time"]
    half = vdd / 2
    errs, times = phase_errors(crossings(t, d["v(ref)"], half), crossings(t, d["v(fclk)"], half))
    lock = d["v(lock)"] > half
    res = {"t_end_us": t[-1] * 1e6, "locked": 0}
    if not lock[-1]:
        return res, errs, times
    # the last rise of lock that stays up to the end; locked from there, or from the last FB edge
    # outside +-100 ps after it
    falls = np.nonzero(~lock)[0]
    t_rise = t[falls[-1] + 1] if len(falls) else t[0]
    bad = times[(times >= t_rise) & (np.abs(errs) > 100e-12)]
    t_lock = max(t_rise, bad[-1]) if len(bad) else t_rise
    res.update(locked=1, t_lock_us=t_lock * 1e6, lock_us=(t_lock - t_rst) * 1e6,
               locked_span_us=(t[-1] - t_lock) * 1e6)
    after = times >= t_lock
    if after.sum() > 2:
        e = errs[after] * 1e12
        res["pe_peak_ps"] = float(np.max(np.abs(e)))
        res["pe_rms_ps"] = float(np.std(e))           # about the mean (the static error apart)
        res["pe_mean_ps"] = float(np.mean(e))
    w = t >= t_lock
    if res["locked_span_us"] > 0:
        i = -d["i(vdda)"][w]
        res["power_mw"] = float(np.trapezoid(i, t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3)
        ck = crossings(t[w], d["v(ck)"][w], half)
        if len(ck) > 10:
            res["f_ck_mhz"] = float((len(ck) - 1) / (ck[-1] - ck[0]) / 1e6)
    return res, errs, times


def settled_gain(path, t_from_s):
    """Mean and last ALGC gain word (32768 = 1) from the logic's record, from t_from_s on."""
    rows = []
    if os.path.exists(path):
        for line in open(path):
            v = line.split()
            if len(v) == 6:
                rows.append([float(x) for x in v])
    g = [r[1] for r in rows if r[0] * 1e-9 >= t_from_s]
    if not g:
        return None
    last = rows[-1]
    return dict(gain_word=float(np.mean(g)), gain_word_last=last[1], gain_word_max=max(g),
                band=int(last[2]), fine=int(last[3]), prop=int(last[4]))


def osc_table_near(header, netlist, workdir, corner, f_target=N_LOOP * REF_MHZ, log=print, jobs=1):
    """The model's oscillator table, measured here (benches share no results): every band at
    fine codes 0, 128 and 255 (the search counts at the reset code 128), the full sweep of osc.py
    in the bands whose mid code lies within 15 % of f_target (where the loop locks), and the
    vernier at bands 8 and 13 as osc.py measures it. jobs ngspice processes at once."""
    from measure import osc  # noqa: E402  (benches/measure)
    t0 = time.time()
    pts = {}
    if osc.CK_CELLS_FF is None:
        osc.ck_cells(header, netlist, workdir, corner)
    pool = cf.ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork"))

    def run(points):
        keys = [k for k in points if k not in pts]
        jobs_ = [(header, netlist, workdir, corner, b, u, points[(b, u)], 8.0) for b, u in keys]
        for k, r in zip(keys, pool.map(osc.point, jobs_)):
            pts[k] = r

    with pool:
        run({(15, 128): 1200.0, (0, 128): 500.0})
        T15, T0 = 1 / pts[(15, 128)]["f_mhz"], 1 / pts[(0, 128)]["f_mhz"]
        fmid = {b: 1 / (T0 + (T15 - T0) * b / 15) for b in range(osc.NB)}
        run({(b, u): fmid[b] * osc.u_shape(u) for b in range(osc.NB) for u in (128, 0, 255)})
        near = [b for b in range(osc.NB) if abs(pts[(b, 128)]["f_mhz"] / f_target - 1) <= 0.15]

        # the near bands' sweep, VR's time constant and the vernier walked across a band unit
        # at bands 8 and 13 (as osc.py measures it), all at once
        tau = pool.submit(osc.tau_job, (header, netlist, workdir, corner, pts[(15, 128)]["f_mhz"]))
        vjobs = []
        for b, vs in osc.VERNIER:
            f0, f1 = pts[(b, 128)]["f_mhz"], pts[(b + 1, 128)]["f_mhz"]
            vjobs += [(header, netlist, workdir, corner, b, 128,
                       f0 * (1 + vv / 16 * (f1 / f0 - 1)), 8.0, None, vv) for vv in vs]
        vfut = [pool.submit(osc.point, j) for j in vjobs]
        run({(b, u): fmid[b] * osc.u_shape(u) for b in near for u in osc.U_SWEEP})
        tau = tau.result()
        fv = {(j[4], j[9]): f.result()["f_mhz"] for j, f in zip(vjobs, vfut)}

    vern = []
    for b, vs in osc.VERNIER:
        f0, f1 = pts[(b, 128)]["f_mhz"], pts[(b + 1, 128)]["f_mhz"]
        ratio = (1 / f0 - 1 / fv[(b, 16)]) / (1 / f0 - 1 / f1)
        vern.append(dict(band=b, u=128, v=[0] + list(vs), f_mhz=[round(f0, 3)]
                         + [round(fv[(b, vv)], 3) for vv in vs], f_next_mhz=round(f1, 3),
                         ratio=round(ratio, 5)))
    bands = []
    for b in range(osc.NB):
        us = sorted(u for (bb, u) in pts if bb == b)
        bands.append(dict(band=b, u=us, f_mhz=[round(pts[(b, u)]["f_mhz"], 3) for u in us]))
    log(f"oscillator table for the model: {len(pts)} points, full sweep in bands {near}, "
        f"vr_tau_ns {tau['vr_tau_ns']:.3f}, in {time.time() - t0:.0f} s", flush=True)
    return dict(corner=corner, bands=bands, vr_tau_ns=tau["vr_tau_ns"], near_bands=near,
                vernier=vern, vernier_ratio=round(sum(v["ratio"] for v in vern) / len(vern), 5))


def table_step_factor(header, netlist, workdir, corner, band, v, u):
    """osc.py times every point at 50 points a cycle, where the trapezoidal rule reads the ring
    0.1 to 0.2 % slow, while the settling run's fit is timed at five times that. The factor of the
    lock code's point at 250 points a cycle over the same point at 50 (the error is a near-constant
    fraction of f at a fixed number of points a cycle) brings the model's table to the fit's step."""
    from measure import osc  # noqa: E402  (benches/measure)
    if osc.CK_CELLS_FF is None:
        osc.ck_cells(header, netlist, workdir, corner)
    jobs = []
    for name, f_step in (("p50", None), ("p250", 5 * 800.0)):
        sub = os.path.join(workdir, name)
        os.makedirs(sub, exist_ok=True)
        jobs.append((header, netlist, sub, corner, band, u, 800.0, 8.0, f_step, v))
    with cf.ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        coarse, fine = pool.map(osc.point, jobs)
    return fine["f_mhz"] / coarse["f_mhz"], coarse["f_mhz"], fine["f_mhz"]


def model_compare(rec, workdir, corner, rtl, dcr=None, log=print):
    """The model around the same RTL at N = 16, noise-free like the transistor loop, with this
    bench's oscillator table and DCR record: lock, then 5 us held and 5 us recorded. Returns its
    lock time, settled gain, rms and peak phase error."""
    mdir = os.path.join(workdir, "model")
    os.makedirs(mdir, exist_ok=True)
    path = os.path.join(workdir, "osc_model.json")
    with open(path, "w") as f:
        json.dump(rec, f, indent=1)
    extra = []
    if dcr is not None:
        dpath = os.path.join(workdir, "dcr_loop.json")
        with open(dpath, "w") as f:
            json.dump(dcr, f, indent=1)
        extra = ["--dcr", dpath]
    cmd = [sys.executable, os.path.join(ROOT, "model", "run.py"), "--osc", path, "--corner", corner,
           "--dir", mdir, "--jobs", "1", "--rtl", rtl, "--scenarios", "jitter", "--n", str(N_LOOP),
           "--jitter-us", "5", "--jit-ps", "0", "--rw-fs", "0"] + extra
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    out = {}
    try:
        r = json.load(open(os.path.join(mdir, "figures.json")))["runs"]["jitter_n16"]
        for k in ("lock_us", "pe_rms_ps", "pe_max_ps", "gain_mean", "rec_locked"):
            if k in r and isinstance(r[k], (int, float)):
                out[k] = float(r[k])
    except (OSError, KeyError, ValueError):
        pass
    log(f"model ran in {time.time() - t0:.0f} s (exit {p.returncode})", flush=True)
    return out, p.returncode


def cold(args):
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.CORNERS[corner]["vdd"])
    print(f"whole transistor loop, cold start, at {corner} in {workdir}", flush=True)
    rtl = os.path.abspath(args.rtl)
    preset = None
    if args.preset:
        if os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("--preset is a design-time option: the sign-off bench runs a cold start")
        preset = tuple(int(x) for x in args.preset.split(","))
        print(f"note: warm start: band {preset[0]} and fine {preset[1]} preset through the host port "
              "in restart, no search; lock_us counts from rst_n as for a cold start", flush=True)
    vvp = build_rtl(workdir, rtl, preset)
    t_stop_us = args.t_stop_us
    top = loop_files(workdir, header, netlist, vvp, t_stop_us, args.span_us)
    for f in ("loop.raw", "loop_logic.txt"):
        if os.path.exists(os.path.join(workdir, f)):
            os.remove(os.path.join(workdir, f))
    # the transistor loop in the background; the model's table and the model beside it
    t1 = time.time()
    log = os.path.join(workdir, "loop.log")
    with open(log, "w") as lf:
        proc = subprocess.Popen(["ngspice", "-b", top], stdout=lf, stderr=subprocess.STDOUT,
                                cwd=workdir)
    model, model_rc, side_err = {}, 0, None
    if not args.no_model:
        try:
            osc_dir = os.path.join(workdir, "osc")
            os.makedirs(osc_dir, exist_ok=True)
            rec = osc_table_near(header, netlist, osc_dir, corner)
            # the DCR's dynamic proportional step, as the blocks bench gives it to the model
            from measure import dcr as dcr_meas  # noqa: E402  (benches/measure)
            t2 = time.time()
            dcr = dcr_meas.measure(header, netlist, os.path.join(workdir, "dcr"), corner, jobs=1)
            print(f"DCR's proportional path measured for the model in {time.time() - t2:.0f} s",
                  flush=True)
            model, model_rc = model_compare(rec, workdir, corner, rtl, dcr)
        except Exception as e:          # reported after the loop, and the bench fails
            side_err = e
    # while the transistor loop runs, its progress every 5 minutes from the logic's record (time,
    # gain word, band, fine, PROP, lock), so that a run stopped by its time-out still shows in its
    # log how far it got; this decides nothing
    rec_path = os.path.join(workdir, "loop_logic.txt")

    def cosim_failed():
        """ngspice's log says the co-simulated logic did not load (the loop would run open)."""
        text = open(log, errors="replace").read() if os.path.exists(log) else ""
        return [l for l in text.splitlines() if any(m in l for m in COSIM_FAILED)]

    while True:
        bad_cosim = cosim_failed()
        if bad_cosim:
            proc.kill()
            proc.wait()
            raise SystemExit("the logic's co-simulation did not load: " + "; ".join(bad_cosim[:3])
                             + f"; see {log}")
        try:
            rc = proc.wait(timeout=300)
            break
        except subprocess.TimeoutExpired:
            last = ""
            if os.path.exists(rec_path):
                with open(rec_path, errors="replace") as f:
                    rows = f.read().splitlines()
                last = rows[-1] if rows else ""
            v = last.split()
            if len(v) == 6:
                print(f"transistor loop after {time.time() - t1:.0f} s wall: {float(v[0]) / 1e3:.3f} us "
                      f"simulated, gain word {v[1]}, band {v[2]}, fine {v[3]}, PROP {v[4]}, "
                      f"lock {v[5]}", flush=True)
            else:
                print(f"transistor loop after {time.time() - t1:.0f} s wall: no FCLK edge yet",
                      flush=True)
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower() or "aborted" in l.lower()
           or any(m in l for m in COSIM_FAILED)]
    t_loop = time.time() - t1
    cpu = [l.split("=")[1].strip() for l in text.splitlines() if l.startswith("Total analysis time")]
    print(f"transistor loop ran in {t_loop:.0f} s wall"
          + (f", {float(cpu[-1]):.0f} s ngspice analysis" if cpu else ""), flush=True)
    if rc != 0 or bad or not os.path.exists(os.path.join(workdir, "loop.raw")):
        raise SystemExit(f"ngspice failed on {top} (exit {rc}): " + "; ".join(bad[:5])
                         + f"; see {log}")
    res, errs, times = analyse_loop(os.path.join(workdir, "loop.raw"), vdd, T_RST_NS * 1e-9)
    np.savetxt(os.path.join(workdir, "phase_error.txt"), np.c_[times, errs],
               header="time_s phase_error_s (FCLK rise minus nearest REF rise)")
    print(f"transistor loop: {res['t_end_us']:.2f} us simulated (at most {t_stop_us})", flush=True)
    if res["locked"]:
        g = settled_gain(os.path.join(workdir, "loop_logic.txt"), res["t_lock_us"] * 1e-6)
        if g:
            res.update(g)
    if not res["locked"]:
        print("note: the transistor loop did not hold lock to the end of the run")
        res["lock_us"] = res["t_end_us"]   # not locked: the run's length, never a small number
    elif res["locked_span_us"] < 5.0:
        print(f"note: only {res['locked_span_us']:.2f} us locked (5 us needed): lock_us is the "
              "run's length")
        res["lock_us"] = res["t_end_us"]
    if res.get("locked_span_us", 0) < 1.0:
        res.pop("power_mw", None)
    order = ["lock_us", "locked", "t_end_us", "locked_span_us", "power_mw", "f_ck_mhz",
             "gain_word", "gain_word_last", "gain_word_max", "band", "fine", "prop",
             "pe_rms_ps", "pe_peak_ps", "pe_mean_ps"]
    for k in order:
        if k in res:
            fig(k, float(res[k]))
    if "gain_word" in res:
        print(f"note: settled gain {res['gain_word'] / 32768:.5f} (gain word / 32768)")
    for k, name in (("lock_us", "model_lock_us"), ("gain_mean", "model_gain"),
                    ("pe_rms_ps", "model_pe_rms_ps"), ("pe_max_ps", "model_pe_peak_ps")):
        if k in model:
            fig(name, model[k])
    if "gain_mean" in model:
        fig("model_gain_word", model["gain_mean"] * 32768)
    if not args.no_model:
        print("note: transistor pe_rms_ps is the rms about the mean from lock to the end of the run; "
              "the model's is over 5 us recorded after 5 us locked; both noise-free, N = 16; the "
              "model's detector has no offset (the detector is not measured by this bench)")
    if os.path.exists(os.path.join(workdir, "loop.raw")) and not args.keep_raw:
        os.remove(os.path.join(workdir, "loop.raw"))
    print(f"cold start wall time {time.time() - t0:.0f} s", flush=True)
    if side_err is not None:
        raise SystemExit(f"the model comparison failed: {side_err}")
    if not args.no_model and (model_rc != 0 or not model):
        raise SystemExit(f"the model failed (exit {model_rc}); see {workdir}/model.log")

def table_to_file(header, netlist, workdir, corner, osc_path, dcr_path, jobs=1):
    """The model's oscillator table and DCR record: in bench loop a process of its own beside
    the settling run, in bench transistor on both processes."""
    multiprocessing.set_start_method("fork", force=True)
    from measure import dcr as dcr_meas  # noqa: E402  (benches/measure)
    osc_dir = os.path.join(workdir, "osc")
    os.makedirs(osc_dir, exist_ok=True)
    rec = osc_table_near(header, netlist, osc_dir, corner, jobs=jobs)
    with open(osc_path, "w") as f:
        json.dump(rec, f, indent=1)
    t = time.time()
    dcr = dcr_meas.measure(header, netlist, os.path.join(workdir, "dcr"), corner, jobs=jobs)
    with open(dcr_path, "w") as f:
        json.dump(dcr, f, indent=1)
    print(f"DCR's proportional path measured for the model in {time.time() - t:.0f} s", flush=True)


def loop(args):
    """The settling run (behavioural ring and divider, every other block in transistors) with the
    model's phase-step comparison beside it; the transistor run is bench transistor."""
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    print(f"bench loop at {corner} in {workdir}", flush=True)
    rtl = os.path.abspath(args.rtl)
    import settling  # noqa: E402  (benches/)
    import step_response  # noqa: E402

    # the settling run's fit on both processes, then the settling run on one and the model's
    # table and DCR record on the other
    from measure import ringvr  # noqa: E402  (benches/measure)
    fit_path = os.path.join(workdir, "ringvr.json")
    t1 = time.time()
    fit = ringvr.measure(header, netlist, os.path.join(workdir, "fit"), corner, jobs=2)
    with open(fit_path, "w") as f:
        json.dump(fit, f, indent=1)
    print(f"the ring's fit in {time.time() - t1:.0f} s", flush=True)
    osc_path = os.path.join(workdir, "osc_loop.json")
    dcr_path = os.path.join(workdir, "dcr_loop.json")
    side = multiprocessing.get_context("spawn").Process(
        target=table_to_file, args=(header, netlist, workdir, corner, osc_path, dcr_path))
    side.start()

    # the settling run: cold start, hold, phase steps
    sdir = os.path.join(workdir, "settling")
    try:
        res = settling.run(corner, sdir, fit_path=fit_path, rtl=rtl, jobs=1)
    finally:
        side.join()
    if side.exitcode != 0:
        raise SystemExit(f"the model's table or DCR record failed (exit {side.exitcode}); see "
                         f"{workdir}/osc and {workdir}/dcr")
    rec = json.load(open(osc_path))
    dcr = json.load(open(dcr_path))
    steps_path = os.path.join(sdir, "steps.json")
    if not res.get("locked") or res.get("held_us", 0.0) < 5.0 or not os.path.exists(steps_path):
        fig("lock_us", float(res.get("t_end_us", 1000.0)))
        raise SystemExit("the settling run did not lock and hold 5 us: lock_us is the run's length, "
                         "and the transistor run and the step comparison have no start")
    fig("lock_us", float(res["lock_us"]))
    for k in ("held_us", "gain_word", "pe_rms_ps", "pe_peak_ps", "pe_mean_ps"):
        fig("settling_" + k, float(res[k]))
    print("note: lock_us and the settling_ figures are the settling run's (behavioural ring and "
          "divider fitted at this corner, refbuf, detector and DCR in transistors, the RTL "
          "co-simulated); pe over the held span after lock", flush=True)

    # the model beside it: the same cold start, and each step from the settling run's state, on
    # its table brought to the fit's time step at the lock code
    lock = json.load(open(steps_path))["lock"]
    factor, f50, f250 = table_step_factor(header, netlist, os.path.join(workdir, "step_factor"),
                                          corner, int(lock["band"]), int(lock["vern"]),
                                          int(lock["fine"]))
    fig("table_step_factor", factor)
    print(f"note: the lock code (band {lock['band']}, vernier {lock['vern']}, fine {lock['fine']}) "
          f"runs {f50:.3f} MHz at 50 points a cycle and {f250:.3f} MHz at 250; the model's table "
          f"is scaled by {factor:.5f}", flush=True)
    rec = dict(rec, bands=[dict(b, f_mhz=[round(x * factor, 4) for x in b["f_mhz"]])
                           for b in rec["bands"]])
    osc_path = os.path.join(workdir, "osc_model.json")
    with open(osc_path, "w") as f:
        json.dump(rec, f, indent=1)
    model, model_rc = model_compare(rec, workdir, corner, rtl, dcr)
    for k, name in (("lock_us", "model_lock_us"), ("pe_rms_ps", "model_pe_rms_ps"),
                    ("pe_max_ps", "model_pe_peak_ps")):
        if k in model:
            fig(name, model[k])
    if "gain_mean" in model:
        fig("model_gain_word", model["gain_mean"] * 32768)
    errors = []
    try:
        agree = step_response.model_agreement(sdir, osc_path, dcr_path, jobs=2)
        for k, st in sorted(agree["states"].items()):
            print(f"step state {k}: " + ", ".join(f"{n} {v:.1f}" for n, v in st.items()), flush=True)
        for k in ("settling_t50_ns", "model_t50_ns", "settling_t10_ns", "model_t10_ns",
                  "step_mismatch_pct"):
            fig(k, float(agree[k]))
        print("note: step_mismatch_pct is the model against the settling run, noise-free, a 200 ps "
              "reference step at each state, both sides from the same snapshot of the logic",
              flush=True)
    except step_response.ResponseError as e:
        # the row goes unmeasured (and fails); the simulations themselves ran
        print(f"note: no step comparison: {e}", flush=True)

    print(f"bench loop wall time {time.time() - t0:.0f} s", flush=True)
    if model_rc != 0 or not model:
        errors.append(f"the model's cold start failed (exit {model_rc}); see {workdir}/model.log")
    if errors:
        raise SystemExit("; ".join(errors))


def transistor(args):
    """The transistor run as a bench of its own: this corner's oscillator table and DCR record,
    the model locked on them at N = 16 and snapped, then every analog block in transistors started
    in lock from that state."""
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.CORNERS[corner]["vdd"])
    print(f"bench transistor at {corner} in {workdir}", flush=True)
    rtl = os.path.abspath(args.rtl)
    import transistor_run  # noqa: E402  (benches/)
    osc_path = os.path.join(workdir, "osc_loop.json")
    dcr_path = os.path.join(workdir, "dcr_loop.json")
    table_to_file(header, netlist, workdir, corner, osc_path, dcr_path, jobs=2)
    try:
        vcd, root, state = transistor_run.model_snapshot(osc_path, dcr_path,
                                                         os.path.join(workdir, "model"), rtl)
        figs, _ = transistor_run.transistor_run(
            corner, header, netlist, os.path.join(workdir, "transistor"), vcd, root, state, rtl,
            vdd, hold_us=transistor_run.HOLD_US if corner == "tt" else 0.0, jobs=2)
    except (transistor_run.RunError, ValueError) as e:
        raise SystemExit(f"the transistor run failed: {e}")
    for k, v in figs.items():
        fig(k, float(v))
    print("note: every analog block in transistors and the RTL co-simulated, started in lock from "
          "the model's state on this corner's table; count_errors and wrong_sign over ten cycles "
          "at +60 and -60 ps, start_pe_ps the largest phase error there; at tt power_mw and "
          "locked_pe_ps over the 1 us run from zero phase error", flush=True)
    print(f"bench transistor wall time {time.time() - t0:.0f} s", flush=True)
    if "wrong_sign" not in figs:
        raise SystemExit("transistor run: wrong_sign could not be judged")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("bench", choices=["blocks", "loop", "transistor", "cold"])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--dir", default="build/secal", help="run folder when not under signoff")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--t-stop-us", type=float, default=LOCK_LIMIT_US + LOCKED_SPAN_US,
                    help="loop: longest simulated time (lock by 12 us, then 5.2 us locked)")
    ap.add_argument("--span-us", type=float, default=LOCKED_SPAN_US,
                    help="loop: how long the run goes on after lock rises (a shorter span, for a "
                         "design-time look, prints lock_us as the run's length)")
    ap.add_argument("--no-model", action="store_true",
                    help="loop: the transistor loop alone (no table, no model comparison)")
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl"), help="loop: the RTL's folder")
    ap.add_argument("--keep-raw", action="store_true", help="loop: keep the waveform file")
    ap.add_argument("--preset", metavar="BAND,FINE",
                    help="loop, by hand only: a warm start on this code preset (no search)")
    args = ap.parse_args()
    {"blocks": blocks, "loop": loop, "transistor": transistor, "cold": cold}[args.bench](args)


if __name__ == "__main__":
    main()
