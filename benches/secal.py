#!/usr/bin/env python3
"""SECAL's two command benches.

    python3 benches/secal.py blocks   every leaf measured in transistors at the corner, then the
                                      real-number model around the real RTL with those figures
    python3 benches/secal.py loop     the corner's whole transistor loop (every analog block in
                                      transistors, the RTL co-simulated by d_cosim and Icarus):
                                      cold start to lock at N = 16, and supply power while locked

Under `signoff`, the corner, its model header and the leaf cells come from $SIGNOFF_CORNER,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the bench works in $SIGNOFF_DIR. Alone, `--corner`
writes a design-time header and netlist (benches/corners.py) into `--dir`.

Figures are printed as `name = number`. The script exits non-zero when a simulation fails.
"""
import argparse
import json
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
# Largest time step of the whole-loop transient: 40 ps is 31 steps a cycle at 800 MHz. A ring and
# DCR probe at 616 MHz read 0.25 % slow against a 10 ps step (25 ps: 0.09 %); the loop takes up such
# an offset in its code, and the step keeps 12 us of ~450 transistors within the bench's time.
MAX_STEP_PS = 40
LOCKED_SPAN_US = 1.5      # the loop runs on this long after the lock pin rises (power over >= 1 us)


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

def blocks(args):
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    print(f"bench blocks at {corner} in {workdir}", flush=True)
    from measure import osc, det, div, dcr, noise  # noqa: E402  (benches/measure)

    rec = {}
    for name, mod in (("osc", osc), ("det", det), ("div", div), ("dcr", dcr), ("noise", noise)):
        sub = os.path.join(workdir, name)
        os.makedirs(sub, exist_ok=True)
        t1 = time.time()
        r = mod.measure(header, netlist, sub, corner, jobs=args.jobs)
        rec[name] = r
        with open(os.path.join(workdir, name + ".json"), "w") as f:
            json.dump(r, f, indent=1)
        for k, v in r.items():
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                fig(k, float(v))
        print(f"{name} measured in {time.time() - t1:.0f} s", flush=True)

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

def bus(name, hi, lo=0):
    return [f"{name}{i}" for i in range(hi, lo - 1, -1)]


# The logic's outputs, in the order of the co-simulation wrapper's output ports.
LOGIC_OUT = (["LOCK", "IRQ", "DCR_EN", "RUN", "PSC_RSTB", "PFD_RSTB", "SYNC"] + bus("N", 4)
             + bus("BAND_T", 14) + bus("FINE_T", 14) + bus("FINE_B", 3) + ["DITH"] + bus("PROP", 9))
# The logic's inputs, in the order of the wrapper's input ports.
LOGIC_IN = ["REF", "FCLK", "PSC", "SGN", "RUP", "RDN", "RST_N", "STBY"]


def loop_deck(corner, header, netlist, workdir, vdd, t_stop_us, t_rst_ns, vvp):
    """The corner's whole transistor loop around the co-simulated RTL."""
    din = " ".join("d_" + n.lower() for n in LOGIC_IN)
    dout = " ".join("d_" + n.lower() for n in LOGIC_OUT)
    aout = " ".join(n for n in LOGIC_OUT)
    ports = (["REF_IN", "DCR_EN", "RUN", "PSC_RSTB", "PFD_RSTB", "SYNC"] + bus("N", 4)
             + bus("BAND_T", 14) + bus("FINE_T", 14) + bus("FINE_B", 3) + ["DITH"]
             + bus("PROP", 9) + ["REF", "FCLK", "PSC", "SGN", "RUP", "RDN", "BBUP", "CK", "VR",
                                 "VDDA", "0"])
    lines = [
        f"* SECAL whole transistor loop, corner {corner}, N = 16 (generated by benches/secal.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/bbpd.spice",
        f".include {ROOT}/cells/secal_analog.spice",
        "* supplies: the analog blocks on VDDA (measured), the bridges ideal",
        "VDDA VDDA 0 {vdd}",
        "* 50 MHz CMOS reference, 100 ps edges",
        "VREF REF_IN 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)",
        "* rst_n: high for 1 ns, then low until t_rst: the falling edge is what the RTL's",
        "* asynchronous-reset flops act on in the co-simulation (FCLK and PSC do not run yet)",
        f"VRST RST_N 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 {t_rst_ns}n 0 {t_rst_ns + 0.1}n {{vdd}})",
        "VSTBY STBY 0 0",
        "Xana " + " ".join(ports) + " secal_analog",
        "* clocks and detector outputs into the logic",
        f"Aadc [{' '.join(LOGIC_IN)}] [{din}] adc_vdd2",
        ".model adc_vdd2 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"Alogic [{din}] [{dout}] secal_rtl",
        f'.model secal_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"Adac [{dout}] [{aout}] dac_vdd",
        ".model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        "* the lock pin and IRQ load nothing",
        "RLOCK LOCK 0 1meg",
        "RIRQ IRQ 0 1meg",
        "* KLU, reltol 2e-3 and device bypass: a 0.4 us probe of this deck ran 1.7 times faster",
        ".options method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5 klu bypass=1",
        f".tran {MAX_STEP_PS}p {t_stop_us}u 0 {MAX_STEP_PS}p",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ref) v(fclk) v(lock) v(ck) v(vr) i(vdda) v(rst_n) v(sync)",
        # Run to the lock pin's rise, then on for the locked span; if lock has fallen by then,
        # on to its next rise; the run ends at the span's end or at the stop time.
        f"let tstop = {t_stop_us}e-6",
        f"stop when v(lock) > {vdd / 2}",
        "run",
        "let done = 0",
        "while done = 0",
        "  let tl = time[length(time)-1]",
        "  if tl >= tstop - 1e-9",
        "    let done = 1",
        "  else",
        f"    let tlim = tl + {LOCKED_SPAN_US}e-6",
        "    delete all",
        "    stop when time > $&tlim",
        "    resume",
        "    let vl = v(lock)[length(time)-1]",
        "    let tl = time[length(time)-1]",
        f"    if vl > {vdd / 2}",
        "      let done = 1",
        "    else",
        "      if tl >= tstop - 1e-9",
        "        let done = 1",
        "      else",
        "        delete all",
        f"        stop when v(lock) > {vdd / 2}",
        "        resume",
        "      end",
        "    end",
        "  end",
        "end",
        "rusage all",
        "write loop.raw v(ref) v(fclk) v(lock) v(ck) v(vr) i(vdda) v(rst_n) v(sync)",
        ".endc",
        ".end",
    ]
    deck = os.path.join(workdir, "loop.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck


def build_rtl(workdir, rtl_dir):
    """Compile the real RTL with its co-simulation wrapper for Icarus (d_cosim's ivlng)."""
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    out = os.path.join(workdir, "secal_rtl")
    cmd = ["iverilog", "-g2012", "-o", out, "-s", "loop_cosim",
           os.path.join(ROOT, "benches", "loop_cosim.sv")] + rtl
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed: " + p.stderr[-2000:])
    return out


def analyse_loop(raw, vdd, t_rst, n_div):
    """Lock time by the specification's definition, phase errors and locked power."""
    d = read_raw(raw)
    t = d["time"]
    half = vdd / 2
    ref_r = crossings(t, d["v(ref)"], half)
    fb_r = crossings(t, d["v(fclk)"], half)
    lock = d["v(lock)"] > half
    res = {"t_end_us": t[-1] * 1e6}
    # phase error of each FCLK rise against the nearest REF rise
    errs, times = [], []
    if len(ref_r) and len(fb_r):
        j = np.searchsorted(ref_r, fb_r)
        for k, tf in enumerate(fb_r):
            cands = [ref_r[i] for i in (j[k] - 1, j[k]) if 0 <= i < len(ref_r)]
            tr = min(cands, key=lambda x: abs(x - tf))
            errs.append(tf - tr)
            times.append(tf)
    errs, times = np.array(errs), np.array(times)
    if not lock[-1]:
        res["locked"] = 0
        return res, errs, times
    # the last rise of lock that stays up to the end
    falls = np.nonzero(~lock)[0]
    t_rise = t[falls[-1] + 1] if len(falls) else t[0]
    bad = times[(times >= t_rise) & (np.abs(errs) > 100e-12)]
    t_lock = max(t_rise, bad[-1]) if len(bad) else t_rise
    res["locked"] = 1
    res["lock_us"] = (t_lock - t_rst) * 1e6
    after = times >= t_lock
    if after.any():
        res["phase_err_ps_max"] = float(np.max(np.abs(errs[after])) * 1e12)
        res["phase_err_ps_mean"] = float(np.mean(errs[after]) * 1e12)
    # supply power of every analog block while locked
    w = t >= t_lock
    res["locked_span_us"] = (t[-1] - t_lock) * 1e6
    if res["locked_span_us"] > 0:
        i = -d["i(vdda)"][w]
        res["power_mw"] = float(np.trapezoid(i, t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3)
    ck = crossings(t[w], d["v(ck)"][w], half)
    if len(ck) > 10:
        res["f_ck_mhz"] = float((len(ck) - 1) / (ck[-1] - ck[0]) / 1e6)
    return res, errs, times


def loop(args):
    t0 = time.time()
    corner, header, netlist, workdir = setup(args)
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners.CORNERS[corner]["vdd"])
    print(f"bench loop at {corner} in {workdir}", flush=True)
    vvp = build_rtl(workdir, os.path.abspath(args.rtl))
    t_rst_ns = 20.0
    deck = loop_deck(corner, header, netlist, workdir, vdd, args.t_stop_us, t_rst_ns, vvp)
    t1 = time.time()
    run_ngspice(deck, os.path.join(workdir, "loop.log"))
    res, errs, times = analyse_loop(os.path.join(workdir, "loop.raw"), vdd, t_rst_ns * 1e-9, 16)
    print(f"transistor loop: {res['t_end_us']:.2f} us simulated (at most {args.t_stop_us}) "
          f"in {time.time() - t1:.0f} s", flush=True)
    np.savetxt(os.path.join(workdir, "phase_error.txt"), np.c_[times, errs],
               header="time_s phase_error_s (FCLK rise minus nearest REF rise)")
    if not res.get("locked"):
        # not locked: the lock figure is the run's length, never a small number
        res["lock_us"] = res["t_end_us"]
        print("note: the transistor loop did not hold lock to the end of the run")
    elif res.get("locked_span_us", 0) < 1.0:
        print("note: fewer than 1 us locked: power_mw not printed")
        res.pop("power_mw", None)
    for k, v in res.items():
        fig(k, float(v))
    if os.path.exists(os.path.join(workdir, "loop.raw")) and not args.keep_raw:
        os.remove(os.path.join(workdir, "loop.raw"))
    print(f"bench loop wall time {time.time() - t0:.0f} s", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("bench", choices=["blocks", "loop"])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--dir", default="build/secal", help="run folder when not under signoff")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    ap.add_argument("--t-stop-us", type=float, default=13.0,
                    help="loop: longest simulated time (lock by 12 us, then 1 us locked)")
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl"), help="loop: the RTL's folder")
    ap.add_argument("--keep-raw", action="store_true", help="loop: keep the waveform file")
    args = ap.parse_args()
    {"blocks": blocks, "loop": loop}[args.bench](args)


if __name__ == "__main__":
    main()
