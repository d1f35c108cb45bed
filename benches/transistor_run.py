#!/usr/bin/env python3
"""The transistor run: every analog block in transistors and the real RTL co-simulated, started in
lock by its initial state (no reset, no wake), for ten reference cycles after the first comparison
with a reference phase error of each sign, and at tt on for 1 us locked.

The start has three parts. The logic's registers come from a VCD snapshot of `secal_logic` taken
while locked (the settling run's, or one the model makes here), preset at time zero by the
co-simulation wrapper (benches/loop_cosim.sv, `SECAL_PRESET`). The analog nodes come from a short
open-loop run at the snapshot's codes (benches/lock_start.sp): the ring starts from RUN, the
divider from SYNC, the PFD is held in reset so that it is idle, and the arbiter's latch holds the
last decision. One instant of that run where FCLK has fallen and FCLK, PSC and REF are low is
the locked run's time zero: every node is held at its value there through the operating point
(.ic), and the same run, continued past that instant, predicts the first FB rise. The reference's
first edge is then placed so that the buffered REF rises at the predicted FB rise minus the
intended phase error (phase error = FB rise minus REF rise; positive is FB late).

Figures, over the ten REF cycles after the first comparison, summed over both runs:

    count_errors   FB periods whose count of CK rises between successive FCLK rises is not N
    wrong_sign     comparisons whose correction moves the ring's frequency the wrong way

A comparison k (FB rise k and its nearest buffered REF rise) is wrong when any link of the
correction's chain has the wrong sign:

    detector   |pe| > DEAD_BAND_PS and BBUP at the next FCLK fall disagrees with the edge order
               (REF first means up), so a reversed PFD or arbiter is caught while the phase is
               clear of the detector's offset and the edges' interpolation
    retimer    SGN as the logic takes it at FB rise k + 1 differs from that BBUP
    logic      the integrator's move at FB rise k + 1 has not the sign of that SGN, in every
               cycle where the integral path alone writes it (no load, band move, hold or
               finished transfer)
    ring       in the open loop at the lock code with a PROP word of 64 LSB, the ring must run
               faster with the arbiter's latch up than down (by at least 1 MHz, else wrong_sign
               is not judged); and, pooled over every FB period of the locked runs (the ten
               cycles of each sign, and the longer run's), each period's ring frequency is fitted as
               f = a + K.x + c.p, with x the period's mean fine code with its dither (from the
               DITH pin) and p the mean proportional code BBUP.P/16 (LSB); c must be positive.
               The dither's quarter to half LSB a cycle is in x, so it cannot pose as the
               proportional step. c counts where it is resolved: at least two standard errors
               from zero, and moving the ring by RESOLVE times the fit's residual over the
               code's range. When the open-loop step or a resolved c is not positive, every
               judged comparison counts as wrong (a reversed BBUP-to-DCR path turns every
               correction round).

start_pe_ps is the largest |phase error| over the ten cycles of each sign. At tt a third run starts
at zero phase error and goes on for at least 1 us: power_mw (mean VDDA power of every analog block
from the first comparison to the end) and locked_pe_ps (the largest |phase error| over the whole
run, with the lock pin held up throughout); its FB periods join the ring link's fit.

    python3 benches/transistor_run.py --corner tt --dir build/trun --osc osc_loop.json \\
        --dcr dcr_loop.json
    python3 benches/transistor_run.py --corner ss --snapshot settling_state.vcd \\
        --state-json steps.json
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
import rtl_state  # noqa: E402
import secal  # noqa: E402

N_LOOP = 16
TREF_NS = 20.0
CYCLES = 10
# The run starts 60 ps off: outside the detector's 3-sigma offset (40 ps) and the prediction's
# error with room to spare, so the sign of every first decision is known, and 40 ps inside the
# +-100 ps of lock, so the start is a locked state.
PE_PS = 60.0
DEAD_BAND_PS = 5.0
# the ring link is judged where the proportional code moves the ring by this many times the
# fit's residual: the ring's numerical wander is correlated over many periods, so the standard
# error alone overstates a fit of a few periods
RESOLVE = 4.0
# below tt (no hold run) the +60 ps run goes on this long, so that the gain rises while the sign
# holds and the ring's answer to the proportional code stands clear of its wander
RING_US = 0.6
# the open-loop check of the BBUP-to-DCR path: a PROP word of 64 LSB, and the least step that
# stands clear of the ring's wander (about 0.1 MHz)
PROP_CHECK = 1024
PROP_CHECK_MIN_MHZ = 1.0
HOLD_US = 1.0
START_NS = 90.0           # the open-loop start run
START_AFTER_NS = 50.0     # its instant is taken after the ring and divider have settled
MODEL_AFTER_US = 4.0      # the model's snapshot, this long after its lock


class RunError(RuntimeError):
    pass


# --- codes and states ---------------------------------------------------------------------

def code_pins(band, vern, fine, dith, prop):
    """The DCR and ring pins (name: 0 or 1) for one code, as rtl/dco_code.sv drives them."""
    if not (0 <= band <= 15 and 0 <= vern <= 16 and 0 <= fine <= 255 and dith in (0, 1)
            and 0 <= prop <= 4095):
        raise RunError(f"code out of range: band {band} vern {vern} fine {fine} dith {dith} prop {prop}")
    pins = {}
    for i in range(14):
        pins[f"band_t{i}"] = int(band > i)
    for i in range(16):
        pins[f"band_v{i}"] = int(vern > i)
    for i in range(15):
        pins[f"fine_t{i}"] = int(fine // 16 > i)
    for i in range(4):
        pins[f"fine_b{i}"] = (fine % 16 >> i) & 1
    pins["dith"] = dith
    for i in range(12):
        pins[f"prop{i}"] = (prop >> i) & 1
    return pins


def model_snapshot(osc_json, dcr_json, workdir, rtl_dir, after_us=MODEL_AFTER_US, log=print):
    """A snapshot of the logic from the model (cold start, N = 16, this corner's oscillator
    table), taken after_us after lock at a quiet instant. Returns (vcd, root, state)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import run as model_run  # noqa: E402  (model/run.py)
    os.makedirs(workdir, exist_ok=True)
    table = os.path.join(workdir, "osc_table.txt")
    model_run.write_table(json.load(open(osc_json)), table,
                          json.load(open(dcr_json)) if dcr_json else None)
    mdir = os.path.join(ROOT, "model")
    srcs = [os.path.join(mdir, s) for s in model_run.MODEL_SRC]
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    vvp = os.path.join(workdir, "snapshot.vvp")
    cmd = ["iverilog", "-g2012", "-I", mdir, "-I", rtl_dir, "-s", "secal_model", "-s",
           "model_snapshot", "-o", vvp] + srcs + rtl + [os.path.join(ROOT, "benches",
                                                                    "model_snapshot.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RunError("iverilog failed on the model snapshot: " + p.stderr[-2000:])
    p = subprocess.run(["vvp", "-n", vvp, f"+osc_table={table}", "+seed=1", "+N=16",
                        f"+hold_us={after_us + 20}", "+limit_us=40", f"+snap_after_us={after_us}"],
                       capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, "snapshot.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    path = os.path.join(workdir, "model_state.txt")
    if p.returncode != 0 or not os.path.exists(path):
        raise RunError(f"the model did not lock or snap (see {workdir}/snapshot.log)")
    state = {}
    for line in open(path):
        k, v = line.split()
        state[k] = float(v) if "." in v else int(v)
    log(f"model snapshot at {state['t_ns']:.3f} ns: band {state['band']} vern {state['vern']} "
        f"fine {state['fine']} dith {state['dith']} prop {state['prop']} bbup {state['bbup']} "
        f"gain word {state['g']}", flush=True)
    return os.path.join(workdir, "model_state.vcd"), "secal_model.dut", state


def settling_state(state_json, index):
    """The codes and the last decision of one snapshot of the settling run's step file."""
    d = json.load(open(state_json))
    entries = [d["lock"]] + list(d.get("steps", []))
    match = [e for e in entries if e.get("snapshot") == index]
    if not match:
        raise RunError(f"no entry with snapshot {index} in {state_json}")
    e = dict(match[0])
    # every domain's registers change only on its clock's rise, so a snapshot stands for the
    # whole interval to the next rises; it must not fall between a REF rise and its FB rise
    ref, fb = np.array(e["ref_ns"]), np.array(e["fb_ns"])
    for tf in fb:
        tr_ = ref[np.argmin(np.abs(ref - tf))]
        if min(tf, tr_) <= e["t_ns"] <= max(tf, tr_):
            raise RunError(f"snapshot {index} at {e['t_ns']} ns lies between a REF and an FB rise")
    if "bbup" not in e:
        # the last comparison before the snapshot: FB late means up
        ref = np.array(e["ref_ns"])
        fb = np.array([t for t in e["fb_ns"] if t < e["t_ns"]])
        if not len(fb) or not len(ref):
            raise RunError("no FB edge before the snapshot in the step file")
        near = ref[np.argmin(np.abs(ref - fb[-1]))]
        e["bbup"] = int(fb[-1] > near)
    return e, d


def reg(lines, name):
    """A register's value (int) in preset lines."""
    for line in lines:
        if line.startswith(name + " = "):
            return int(line.split("'b")[1].rstrip(";"), 2)
    raise RunError(f"{name} is not in the snapshot")


def set_reg(lines, name, value):
    for k, line in enumerate(lines):
        if line.startswith(name + " = "):
            width = int(line.split(" = ")[1].split("'b")[0])
            lines[k] = f"{name} = {width}'b{value % (1 << width):0{width}b};"
            return
    raise RunError(f"{name} is not in the snapshot")


W_FRAC = 16               # the DCO word's fraction bits (8.16)
II_FRAC = 20              # the integrator's


def shift_word(lines, delta):
    """Move the filter word W by delta (LSB) in every register that holds it: the integrator,
    both sides of the code crossing and the code on the legs. Returns the new code pins' fine
    code and fraction."""
    d = int(round(delta * (1 << W_FRAC)))
    set_reg(lines, "u_logic.u_pi.ii", reg(lines, "u_logic.u_pi.ii") + (d << (II_FRAC - W_FRAC)))
    for side in ("hold", "d_data"):
        name = f"u_logic.u_x_code.{side}"
        v = reg(lines, name)
        w = ((v >> 12) & ((1 << 24) - 1)) + d
        if not 0 <= w < (1 << 24):
            raise RunError("the shifted word leaves the fine range")
        set_reg(lines, name, (v & ~(((1 << 24) - 1) << 12)) | (w << 12))
    v = reg(lines, "u_logic.u_x_code.d_data")
    w, p = (v >> 12) & ((1 << 24) - 1), v & 0xfff
    weff = max(0, w - (p << (W_FRAC - 5)))
    fine, frac = weff >> W_FRAC, weff & ((1 << W_FRAC) - 1)
    set_reg(lines, "u_logic.u_code.fine_t", (1 << (fine // 16)) - 1)
    set_reg(lines, "u_logic.u_code.fine_b", fine % 16)
    set_reg(lines, "u_logic.u_code.frac", frac)
    return fine, frac / (1 << W_FRAC)


def word(lines):
    """The filter word W (LSB) in the snapshot's integrator."""
    return reg(lines, "u_logic.u_pi.ii") / (1 << II_FRAC)


# --- decks --------------------------------------------------------------------------------

def write_start(workdir, header, netlist, pins, bbup, vdd):
    """The open-loop start run's top deck."""
    inc = os.path.join(workdir, "lock_start_run.spice")
    with open(inc, "w") as f:
        f.write(f".param tstop={START_NS:g}n\n")
        for name, v in pins.items():
            f.write(f"V{name} {name} 0 {vdd * v:g}\n")
        # the last decision in the arbiter's latch, held through the operating point
        lu, ld = (vdd, 0.0) if bbup else (0.0, vdd)
        f.write(f".ic v(xana.xbbpd.xarb.lu)={lu:g} v(xana.xbbpd.xarb.ld)={ld:g}\n")
    top = os.path.join(workdir, "lock_start_top.sp")
    with open(top, "w") as f:
        f.write("* SECAL transistor run: the open-loop start at the lock codes\n"
                f".include {header}\n.include {netlist}\n.include {inc}\n"
                f".include {os.path.join(ROOT, 'benches', 'lock_start.sp')}\n.end\n")
    return top


def start_runs(workdir, header, netlist, vdd, bbup, jobs, plan):
    """Open-loop start runs, at most jobs at once: {name: (raw data, rusage)}. plan: (name, pins)
    or (name, pins, the arbiter's decision)."""
    out, todo, live = {}, list(plan), []
    while todo or live:
        while todo and len(live) < jobs:
            name, pins, *own = todo.pop(0)
            sub = os.path.join(workdir, name)
            os.makedirs(sub, exist_ok=True)
            top = write_start(sub, header, netlist, pins, own[0] if own else bbup, vdd)
            lf = open(os.path.join(sub, "lock_start.log"), "w")
            live.append((name, sub, subprocess.Popen(["ngspice", "-b", top], stdout=lf,
                                                     stderr=subprocess.STDOUT, cwd=sub)))
        name, sub, p = live.pop(0)
        rc = p.wait()
        text = open(os.path.join(sub, "lock_start.log"), errors="replace").read()
        bad = [l for l in text.splitlines() if l.lower().startswith("error") or "fatal" in l.lower()]
        if rc != 0 or bad or not os.path.exists(os.path.join(sub, "lock_start.raw")):
            raise RunError(f"ngspice failed in {sub} (exit {rc}): " + "; ".join(bad[:5]))
        out[name] = (secal.read_raw(os.path.join(sub, "lock_start.raw")), rusage(text))
    return out


def ring_mhz(d, vdd, after_ns=START_AFTER_NS - 25.0):
    """The ring's mean frequency in an open-loop start run, from CK's rises after after_ns."""
    t = d["time"] * 1e9
    ck = secal.crossings(t, d["v(ck)"], vdd / 2)
    ck = ck[ck > after_ns]
    if len(ck) < 20:
        raise RunError("the ring did not run in the start run")
    return float((len(ck) - 1) / (ck[-1] - ck[0]) * 1e3)


# nets outside the analog blocks that the blocks drive (the rest are the sources' and bridges')
DRIVEN_TOP = ("ref", "fclk", "psc", "sgn", "rup", "rdn", "bbup", "ck", "vr")


def pick_start(d, vdd, after_ns=START_AFTER_NS):
    """The start run's instant for the locked run: after FCLK's fall, with FCLK, PSC and REF low
    and clear of their edges, and at least 2 ns before the next FB rise (room for REF's edge).
    Returns the time point's index, its time and the prediction (first FB rise, FB period, REF
    buffer delay), all ns."""
    t = d["time"] * 1e9
    half = vdd / 2
    fr = secal.crossings(t, d["v(fclk)"], half)
    ff = secal.crossings(t, d["v(fclk)"], half, rising=False)
    pf = secal.crossings(t, d["v(psc)"], half, rising=False)
    pr = secal.crossings(t, d["v(psc)"], half)
    rr = secal.crossings(t, d["v(ref)"], half)
    rf = secal.crossings(t, d["v(ref)"], half, rising=False)
    if len(fr) < 3 or len(rr) != 1 or len(rf) != 1:
        raise RunError(f"start run: {len(fr)} FB rises, {len(rr)} REF rises (the ring or the "
                       "divider did not start)")
    for tp in pf:
        tc = tp + 0.25
        if tc < after_ns or tc < rf[0] + 5:
            continue
        nxt = fr[fr > tc]
        last_fall = ff[ff < tc]
        if not len(nxt) or not len(last_fall) or np.interp(tc, t, d["v(fclk)"]) > 0.1 * vdd:
            continue
        if last_fall[-1] < fr[fr < tc][-1] or tc - last_fall[-1] < 0.5 or nxt[0] - tc < 2.0:
            continue
        if len(pr[pr > tp]) and pr[pr > tp][0] - tc < 0.5:
            continue
        i = int(np.searchsorted(t, tc))
        period = float(np.mean(np.diff(fr[fr > after_ns - 20])))
        # REF_IN's source edge starts at 10 ns and takes 200 ps: the buffered REF crosses vdd/2
        # this long after the edge's start
        return i, float(t[i]), dict(t_fb1_ns=float(nxt[0] - t[i]), fb_period_ns=period,
                                    ref_delay_ns=float(rr[0] - 10.0))
    raise RunError("start run: no quiet instant after the ring settled")


def write_ic(d, index, path):
    """Every analog node at the chosen time point, as .ic lines."""
    names = [n[2:-1] for n in d if n.startswith("v(") and "#" not in n
             and (n.startswith("v(xana.") or n[2:-1] in DRIVEN_TOP)]
    with open(path, "w") as f:
        for k in range(0, len(names), 4):
            f.write(".ic " + " ".join(f"v({n})={d[f'v({n})'][index]:.6g}" for n in names[k:k + 4]) + "\n")
    return len(names)


def build_rtl(workdir, rtl_dir, preset_svh):
    """The wrapper and the real RTL for d_cosim, with the registers' preset at time zero."""
    out = os.path.join(workdir, "secal_rtl")
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-DSECAL_PRESET", "-I", os.path.dirname(preset_svh), "-o", out,
           "-s", "loop_cosim", os.path.join(ROOT, "benches", "loop_cosim.sv")] + rtl
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RunError("iverilog failed: " + p.stderr[-2000:])
    return out


def out_pins(pins):
    """The logic's outputs in the wrapper's order, each with its value in lock: [(pin, 0 or 1)].
    pins: the code pins of code_pins."""
    out = [("lock", 1), ("irq", 0), ("dcr_en", 1), ("run", 1), ("psc_rstb", 1), ("pfd_rstb", 1),
           ("sync", 1)]
    out += [(f"n{i}", (N_LOOP >> i) & 1) for i in range(4, -1, -1)]
    band = sum(pins[f"band_t{i}"] for i in range(14))
    out += [(f"band_t{i}", pins.get(f"band_t{i}", int(band > i))) for i in range(14, -1, -1)]
    out += [(f"band_v{i}", pins[f"band_v{i}"]) for i in range(15, -1, -1)]
    out += [(f"fine_t{i}", pins[f"fine_t{i}"]) for i in range(14, -1, -1)]
    out += [(f"fine_b{i}", pins[f"fine_b{i}"]) for i in range(3, -1, -1)]
    out += [("dith", pins["dith"])] + [(f"prop{i}", pins[f"prop{i}"]) for i in range(11, -1, -1)]
    return out


def write_mask(path, outs):
    with open(path, "w") as f:
        f.write(f"localparam logic [{len(outs) - 1}:0] OUT_MASK = {len(outs)}'b"
                + "".join(str(v) for _, v in outs) + ";\n")


def write_locked(workdir, header, netlist, vvp, ic, tstop_ns, tref0_ns, outs):
    """The locked run's top deck."""
    inc = os.path.join(workdir, "loop_locked_run.spice")
    with open(inc, "w") as f:
        f.write(f".param tstop={tstop_ns:.4f}n tref0={tref0_ns:.4f}n\n"
                f'.model secal_rtl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]\n'
                f".include {ic}\n")
        # each output's bridge, inverting where the wrapper inverts (its value in lock is 1)
        for pin, v in outs:
            f.write(f"Adac_{pin} [d_{pin}] [{pin.upper()}] {'dac_inv' if v else 'dac_vdd'}\n")
    top = os.path.join(workdir, "loop_locked_top.sp")
    with open(top, "w") as f:
        f.write("* SECAL transistor run: the whole loop started in lock\n"
                f".include {header}\n.include {netlist}\n.include {inc}\n"
                f".include {os.path.join(ROOT, 'benches', 'loop_locked.sp')}\n.end\n")
    return top


def rusage(text):
    """CPU seconds and Newton iterations from ngspice's rusage."""
    out = {}
    for line in text.splitlines():
        if line.startswith("Total analysis time"):
            out["cpu_s"] = float(line.split("=")[1])
        elif line.startswith("Transient iterations") and "=" in line:
            out["iterations"] = max(out.get("iterations", 0), int(line.split("=")[1]))
    return out


# --- measurements -------------------------------------------------------------------------

def count_errors(ck, fb, n=N_LOOP):
    """FB periods (between successive FB rises) whose count of CK rises is not n, and the
    counts. ck and fb are rise times in one unit, ascending."""
    ck, fb = np.asarray(ck, float), np.asarray(fb, float)
    if len(fb) < 2 or len(ck) < n:
        raise ValueError("too few edges to count")
    if np.any(np.diff(ck) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edges not ascending")
    if ck[0] > fb[0] or ck[-1] < fb[-1]:
        raise ValueError("the CK record does not cover the FB periods")
    counts = np.diff(np.searchsorted(ck, fb))
    return int(np.sum(counts != n)), counts.tolist()


def comparisons(ref, fb, first, cycles=CYCLES, tref=TREF_NS):
    """FB rises from `first` on and the nearest REF rise of each: [(t_fb, t_ref, pe = t_fb -
    t_ref)], `cycles` of them. A comparison with no REF rise within a quarter period fails."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    sel = fb[fb >= first][:cycles]
    if len(sel) < cycles:
        raise ValueError(f"{len(sel)} FB rises after the first comparison, {cycles} needed")
    out = []
    for tf in sel:
        j = int(np.argmin(np.abs(ref - tf))) if len(ref) else -1
        if j < 0 or abs(ref[j] - tf) > tref / 4:
            raise ValueError(f"no REF rise near the FB rise at {tf:.4f}")
        out.append((float(tf), float(ref[j]), float(tf - ref[j])))
    return out


def sign_links(cmp, bbup, sgn, moves, dead_band):
    """The detector, retimer and logic links of each comparison: a list of dicts with pe, the
    edge order's decision, BBUP, SGN, the integrator's move (None where another writer acts) and
    the links found wrong. bbup, sgn: 0/1 per comparison; moves: the integrator's change (any
    unit) or None, per comparison."""
    if not (len(cmp) == len(bbup) == len(sgn) == len(moves)):
        raise ValueError("one BBUP, SGN and move a comparison")
    rows = []
    for (tf, tr, pe), b, s, m in zip(cmp, bbup, sgn, moves):
        if b not in (0, 1) or s not in (0, 1):
            raise ValueError(f"BBUP {b} or SGN {s} not a logic level")
        up = pe > 0
        wrong = []
        if abs(pe) > dead_band and bool(b) != up:
            wrong.append("detector")
        if s != b:
            wrong.append("retimer")
        if m is not None and not ((m > 0) if s else (m < 0)):
            wrong.append("logic")
        rows.append(dict(t_fb=tf, pe=pe, up=int(up), bbup=b, sgn=s, move=m, wrong=wrong))
    return rows


def ring_sign(freq, fine, prop_code):
    """The ring's response to the proportional code, fitted over FB periods: freq = a + K.fine +
    c.prop_code. Returns c. fine is each period's mean fine code with its dither, prop_code its
    mean BBUP.P/16, both in LSB. Returns c, its standard error and the residual's rms. Fails
    when prop_code does not vary."""
    f, x, p = (np.asarray(v, float) for v in (freq, fine, prop_code))
    if not (len(f) == len(x) == len(p)) or len(f) < 4:
        raise ValueError("at least four periods, with a fine and a proportional code each")
    if not np.all(np.isfinite(f) & np.isfinite(x) & np.isfinite(p)):
        raise ValueError("a period's frequency or code is not a number")
    if np.ptp(p) <= 1e-9:
        raise ValueError("the proportional code does not vary: its sign cannot be judged")
    cols = [np.ones_like(f), p]
    if np.ptp(x) > 1e-9:
        cols.insert(1, x)
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, f, rcond=None)
    dof = len(f) - a.shape[1]
    resid = f - a @ coef
    var = float(resid @ resid) / dof if dof > 0 else 0.0
    se = float(np.sqrt(var * np.linalg.pinv(a.T @ a)[-1, -1]))
    return float(coef[-1]), se, float(np.sqrt(np.mean(resid ** 2)))


def prop_check(workdir, header, netlist, vdd, jobs, band, vern, fine, dith):
    """The BBUP-to-DCR path in the open loop: the ring at the lock code with PROP = PROP_CHECK
    and the arbiter's latch up, then down. Returns (f up, f down, rusage of each), MHz."""
    pins = code_pins(band, vern, fine, dith, PROP_CHECK)
    runs = start_runs(workdir, header, netlist, vdd, 1, jobs,
                      [("prop_up", pins, 1), ("prop_down", pins, 0)])
    return (ring_mhz(runs["prop_up"][0], vdd), ring_mhz(runs["prop_down"][0], vdd),
            runs["prop_up"][1], runs["prop_down"][1])


def wrong_sign(runs, prop_step=None, judged=None):
    """wrong_sign over the comparisons of the runs judged (default: all; each run: `rows` from
    sign_links), the ring fitted over every run's FB periods (`freq`, `fine`, `prop_code`); returns
    the count and the fitted ring coefficient. Fails when the fit does not resolve the
    coefficient's sign (within two standard errors of zero)."""
    f = np.concatenate([r.get("freq_all", r["freq"]) for r in runs])
    x = np.concatenate([r.get("fine_all", r["fine"]) for r in runs])
    p = np.concatenate([r.get("prop_all", r["prop_code"]) for r in runs])
    c, se, spread = ring_sign(f, x, p)
    resolved = abs(c) >= 2 * se and abs(c) * np.ptp(p) >= RESOLVE * spread
    if prop_step is not None and abs(prop_step) < PROP_CHECK_MIN_MHZ:
        raise ValueError(f"the open-loop PROP step ({prop_step:.3g} MHz) is not resolved")
    if not resolved and prop_step is None:
        raise ValueError(f"the ring's answer to the proportional code ({c:.4g} MHz a LSB, standard "
                         f"error {se:.2g}, {abs(c) * np.ptp(p):.3g} MHz over the code's range "
                         f"against a residual of {spread:.3g} MHz rms) is not resolved: its sign "
                         "cannot be judged")
    reversed_ring = (resolved and c <= 0) or (prop_step is not None and prop_step <= 0)
    n = 0
    for r in (runs if judged is None else judged):
        for row in r["rows"]:
            if reversed_ring and "ring" not in row["wrong"]:
                row["wrong"].append("ring")
            n += bool(row["wrong"])
    return n, (c if resolved else float("nan"))


def read_trace(path):
    """The wrapper's record: one row an FCLK rise."""
    cols = ("t", "sgn", "rup", "rdn", "lock", "g", "ii", "int_en", "load", "adj", "hold",
            "xfer_done", "prop", "fine", "dith")
    rows = []
    for line in open(path):
        v = line.split()
        if len(v) != len(cols):
            raise RunError(f"{path}: row not understood: {line!r}")
        rows.append(dict(zip(cols, (float(v[0]),) + tuple(int(x) for x in v[1:]))))
    return rows


def analyse(raw, trace, vdd, n=N_LOOP, cycles=CYCLES, dead_band=DEAD_BAND_PS):
    """One locked run: counts, links, the ring's per-period codes, phase errors, power."""
    d = secal.read_raw(raw)
    t = d["time"] * 1e9
    half = vdd / 2
    ref = secal.crossings(t, d["v(ref)"], half)
    fb = secal.crossings(t, d["v(fclk)"], half)
    fbf = secal.crossings(t, d["v(fclk)"], half, rising=False)
    ck = secal.crossings(t, d["v(ck)"], half)
    first = fb[0]
    cmp = comparisons(ref, fb, first, cycles)
    fb_win = fb[fb >= first][:cycles + 1]
    errors, counts = count_errors(ck, fb_win, n)
    tr = read_trace(trace)
    tt = np.array([r["t"] for r in tr])
    bbup, sgn, moves = [], [], []
    for tf, _, _ in cmp:
        fall = fbf[fbf > tf]
        if not len(fall):
            raise RunError("no FCLK fall after a comparison")
        bbup.append(int(np.interp(fall[0], t, d["v(bbup)"]) > half))
        # the logic's rows at FB rise k + 1 and k + 2 (its record is written 20 ps after the pin)
        k1 = int(np.searchsorted(tt, tf + 1.0))
        if k1 + 1 >= len(tr) or abs(tt[k1] - tf - TREF_NS) > 2.0:
            raise RunError(f"the logic's record has no FCLK rise one period after {tf:.3f} ns")
        a, b = tr[k1], tr[k1 + 1]
        sgn.append(a["sgn"])
        alone = a["int_en"] and not (a["load"] or a["adj"] or a["hold"] or b["xfer_done"])
        moves.append(b["ii"] - a["ii"] if alone else None)
    rows = sign_links(cmp, bbup, sgn, moves, dead_band * 1e-3)
    # every complete FB period from the first comparison on (the ten first)
    fb_all = fb[fb >= first]
    freq, fine, prop_code = [], [], []
    for k in range(len(fb_all) - 1):
        t0, t1 = fb_all[k], fb_all[k + 1]
        w = (t >= t0) & (t <= t1)
        span = t1 - t0
        dith = np.trapezoid(d["v(dith)"][w] / vdd, t[w]) / span
        up = np.trapezoid(d["v(bbup)"][w] / vdd, t[w]) / span
        row = tr[int(np.searchsorted(tt, t0 + 0.5))]
        freq.append(n / span * 1e3)                       # MHz
        fine.append(row["fine"] + dith)
        prop_code.append(up * row["prop"] / 16.0)
    pe_all = [e for _, _, e in comparisons(ref, fb, first, len(fb[fb >= first]) - 1)] \
        if len(fb[fb >= first]) > 1 else []
    res = dict(rows=rows, freq=np.array(freq[:cycles]), fine=np.array(fine[:cycles]),
               prop_code=np.array(prop_code[:cycles]), freq_all=np.array(freq),
               fine_all=np.array(fine), prop_all=np.array(prop_code),
               count_errors=errors, counts=counts,
               pe_ps=[e * 1e3 for e in pe_all], t_first_ns=float(first), t_end_ns=float(t[-1]))
    w = t >= first
    res["power_mw"] = float(-np.trapezoid(d["i(vdda)"][w], t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3)
    res["lock_low"] = int(np.any(d["v(lock)"][w] < half))
    ckw = ck[ck >= first]
    res["f_ck_mhz"] = float((len(ckw) - 1) / (ckw[-1] - ckw[0]) * 1e3) if len(ckw) > 2 else 0.0
    return res


# --- the run ------------------------------------------------------------------------------

def run_locked(name, workdir, header, netlist, vvp, ic, tstop_ns, tref0_ns, outs):
    """Start one locked run in its own folder; returns (process, folder, log)."""
    sub = os.path.join(workdir, name)
    os.makedirs(sub, exist_ok=True)
    for f in ("loop_locked.raw", "loop_trace.txt", "loop_logic.txt"):
        if os.path.exists(os.path.join(sub, f)):
            os.remove(os.path.join(sub, f))
    if not os.path.exists(os.path.join(sub, "secal_rtl")):
        os.symlink(vvp, os.path.join(sub, "secal_rtl"))
    top = write_locked(sub, header, netlist, os.path.join(sub, "secal_rtl"), ic, tstop_ns, tref0_ns,
                       outs)
    log = os.path.join(sub, "loop_locked.log")
    lf = open(log, "w")
    p = subprocess.Popen(["ngspice", "-b", top], stdout=lf, stderr=subprocess.STDOUT, cwd=sub)
    return p, sub, log


def finish(p, sub, log):
    rc = p.wait()
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines()
           if l.lower().startswith("error") or "fatal" in l.lower() or "aborted" in l.lower()
           or any(m in l for m in secal.COSIM_FAILED)]
    if rc != 0 or bad or not os.path.exists(os.path.join(sub, "loop_locked.raw")):
        raise RunError(f"ngspice failed in {sub} (exit {rc}): " + "; ".join(bad[:5]))
    return rusage(text)


def transistor_run(corner, header, netlist, workdir, vcd, root, state, rtl_dir, vdd,
                   pe_ps=PE_PS, hold_us=None, jobs=2, steps=None, log=print, ring_us=RING_US):
    """The whole transistor run at one corner. state: band, vern, fine, dith, prop, bbup.
    hold_us: the length of a third run from zero phase error, with the hold figures (power, locked
    phase error); without it the +pe_ps run goes on ring_us for the ring link alone.
    Returns the figures (dict) and the runs' records."""
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    snaps = rtl_state.snapshots(vcd)
    lines = rtl_state.preset_lines(snaps[state.get("index", 0)][1], root, "u_logic",
                                   rtl_state.enum_registers(rtl_dir))
    # the code on the pins is the snapshot's own (dco_code's and the delta-sigma's registers):
    # a step file logs the codes at the last FCLK rise, and PSC may have moved the dither since
    bbup = int(state["bbup"])
    band = bin(reg(lines, "u_logic.u_code.band_t")).count("1")
    vern = bin(reg(lines, "u_logic.u_code.band_v")).count("1")
    fine = (16 * bin(reg(lines, "u_logic.u_code.fine_t")).count("1")
            + reg(lines, "u_logic.u_code.fine_b"))
    dith = reg(lines, "u_logic.u_dsm.dith")
    prop = reg(lines, "u_logic.u_code.prop")
    logged = tuple(int(state[k]) for k in ("band", "vern", "fine", "dith", "prop"))
    if logged != (band, vern, fine, dith, prop):
        log(f"note: the snapshot's code (band {band}, vern {vern}, fine {fine}, DITH {dith}, PROP "
            f"{prop}) differs from the logged {logged}; the snapshot's is used", flush=True)

    # The snapshot's word puts the transistor ring near, not at, N x 50 MHz (its table is
    # interpolated and its time step differs): two open-loop runs, at the code and 8 LSB above,
    # give the ring's frequency and fine gain there, and the word is moved to where the ring's
    # mean frequency is N x 50 MHz, in every register that holds it.
    use = {}
    runs0 = start_runs(workdir, header, netlist, vdd, bbup, jobs,
                       [("start_code", code_pins(band, vern, fine, dith, prop)),
                        ("start_above", code_pins(band, vern, min(fine + 8, 255), dith, prop))])
    (d0, r0), (d1, r1) = runs0["start_code"], runs0["start_above"]
    use.update(start_code=r0, start_above=r1)
    f0, f1 = ring_mhz(d0, vdd), ring_mhz(d1, vdd)
    gain = (f1 - f0) / (min(fine + 8, 255) - fine)
    if gain <= 0:
        raise RunError(f"the ring's fine gain is not positive ({f0:.3f} and {f1:.3f} MHz)")
    u0 = fine + dith + bbup * prop / 16.0
    target = u0 + (N_LOOP * 1e3 / TREF_NS - f0) / gain
    delta = target - word(lines)
    fine1, frac1 = shift_word(lines, delta)
    log(f"open loop at fine {fine} (DITH {dith}, PROP {prop}, BBUP {bbup}): {f0:.3f} MHz; 8 LSB "
        f"above {f1:.3f} MHz ({gain:.4f} MHz a LSB); word {word(lines) - delta:.4f} moved by "
        f"{delta:+.4f} LSB to fine {fine1} + {frac1:.4f}", flush=True)
    # the BBUP-to-DCR path's sign at the lock code, in the open loop
    f_up, f_down, use["prop_up"], use["prop_down"] = prop_check(workdir, header, netlist, vdd,
                                                                jobs, band, vern, fine, dith)
    log(f"open loop at fine {fine} with PROP {PROP_CHECK}: {f_up:.3f} MHz with BBUP up, "
        f"{f_down:.3f} MHz down", flush=True)

    # the open-loop start at the new code: the locked run's nodes and its first FB rise. The fine
    # curve bends, so where the word moved by more than a quarter LSB too far or too short, by
    # the slope through both codes, it moves once more and the start runs again.
    target_mhz = N_LOOP * 1e3 / TREF_NS
    for attempt in (1, 2):
        pins = code_pins(band, vern, fine1, dith, prop)
        name = "start" if attempt == 1 else "start_again"
        d, use[name] = start_runs(workdir, header, netlist, vdd, bbup, jobs, [(name, pins)])[name]
        u1 = fine1 + dith + bbup * prop / 16.0
        f1 = ring_mhz(d, vdd)
        slope = (f1 - f0) / (u1 - u0) if abs(u1 - u0) >= 2 else gain
        rest = (target_mhz - (f1 + slope * (word(lines) - u1))) / slope
        log(f"open loop at fine {fine1} (DITH {dith}): {f1:.3f} MHz; the word's mean code "
            f"{rest:+.3f} LSB from N x 50 MHz", flush=True)
        if attempt == 2 or abs(rest) <= 0.25 or slope <= 0:
            break
        u0, f0 = u1, f1
        fine_was = fine1
        fine1, frac1 = shift_word(lines, rest)
        if fine1 == fine_was:
            break                       # the same pins: only the dither's fraction moved
    preset = os.path.join(workdir, "preset.svh")
    with open(preset, "w") as f:
        f.write("\n".join(lines) + "\n")
    outs = out_pins(pins)
    write_mask(os.path.join(workdir, "preset_mask.svh"), outs)
    vvp = build_rtl(workdir, rtl_dir, preset)
    idx, t_s, pred = pick_start(d, vdd)
    ic = os.path.join(workdir, "start_ic.spice")
    n_ic = write_ic(d, idx, ic)
    log(f"start run: time zero at {t_s:.4f} ns of the open-loop run ({n_ic} nodes); first FB rise "
        f"predicted at {pred['t_fb1_ns']:.4f} ns, FB period {pred['fb_period_ns']:.4f} ns "
        f"(ring {N_LOOP / pred['fb_period_ns'] * 1e3:.2f} MHz), REF buffer "
        f"{pred['ref_delay_ns'] * 1e3:.1f} ps", flush=True)

    # the locked runs, each sign of error, and at tt the hold run from zero error
    span = CYCLES * TREF_NS + 22.0
    plan = [("plus", pe_ps, span + (0.0 if hold_us else 1e3 * (ring_us or 0.0))),
            ("minus", -pe_ps, span)]
    if hold_us:
        plan.append(("hold", 0.0, span + 1e3 * hold_us))
    procs = []
    for name, pe, tail in plan:
        tref0 = pred["t_fb1_ns"] - pe * 1e-3 - pred["ref_delay_ns"]
        procs.append((name, pe, run_locked(name, workdir, header, netlist, vvp, ic,
                                           pred["t_fb1_ns"] + tail, tref0, outs)))
        if jobs < 2:
            procs[-1] += (finish(*procs[-1][2]),)
    runs = {}
    for item in procs:
        name, pe, (p, sub, lg) = item[:3]
        use[name] = item[3] if len(item) > 3 else finish(p, sub, lg)
        r = analyse(os.path.join(sub, "loop_locked.raw"), os.path.join(sub, "loop_trace.txt"), vdd)
        r["pe_intended_ps"] = pe
        r["fb1_off_ps"] = (r["t_first_ns"] - pred["t_fb1_ns"]) * 1e3
        runs[name] = r
        log(f"run {name}: first FB rise {r['fb1_off_ps']:+.2f} ps from the prediction, first "
            f"phase error {r['pe_ps'][0]:+.2f} ps (intended {pe:+.0f}), counts "
            f"{r['counts']}", flush=True)
        for k, row in enumerate(r["rows"]):
            log(f"  {name} cycle {k + 1}: pe {row['pe'] * 1e3:+8.2f} ps  up {row['up']}  BBUP "
                f"{row['bbup']}  SGN {row['sgn']}  integrator {row['move']}  f "
                f"{r['freq'][k]:.4f} MHz  fine {r['fine'][k]:.3f}  prop {r['prop_code'][k]:.4f}"
                + (f"  wrong: {','.join(row['wrong'])}" if row["wrong"] else ""), flush=True)
    save_records(os.path.join(workdir, "records.json"), corner, runs)
    fig = dict(count_errors=sum(r["count_errors"] for r in runs.values()))
    fig["prop_step_mhz"] = f_up - f_down
    try:
        fig["wrong_sign"], c = wrong_sign(list(runs.values()), f_up - f_down,
                                          judged=[runs["plus"], runs["minus"]])
        if np.isfinite(c):
            fig["ring_prop_mhz_lsb"] = c
        else:
            log("note: the locked runs' ring fit is not resolved; the ring link is the open-loop "
                "PROP step alone", flush=True)
    except ValueError as e:
        log(f"note: wrong_sign not judged: {e}", flush=True)
    fig["fb1_off_ps_max"] = max(abs(r["fb1_off_ps"]) for r in runs.values())
    fig["start_pe_ps"] = max(abs(e) for name in ("plus", "minus") for e in runs[name]["pe_ps"][:CYCLES])
    if hold_us:
        r = runs["hold"]
        locked_span_us = (r["t_end_ns"] - r["t_first_ns"]) * 1e-3
        if r["lock_low"] or max(abs(e) for e in r["pe_ps"]) > 100.0:
            log("note: the long run did not hold lock (lock pin low or |pe| > 100 ps)", flush=True)
        fig.update(power_mw=r["power_mw"], locked_pe_ps=max(abs(e) for e in r["pe_ps"]),
                   locked_span_us=locked_span_us, f_ck_mhz=r["f_ck_mhz"],
                   hold_locked=int(not r["lock_low"] and max(abs(e) for e in r["pe_ps"]) <= 100.0))
    fig["cpu_s"] = sum(u.get("cpu_s", 0.0) for u in use.values())
    fig["iterations"] = sum(u.get("iterations", 0) for u in use.values())
    log("ngspice: " + ", ".join(f"{k} {u.get('cpu_s', 0):.0f} s {u.get('iterations', 0)} iterations"
                                for k, u in use.items()) + f"; wall {time.time() - t0:.0f} s",
        flush=True)
    if steps is not None:
        compare_settling(runs, steps, log)
    return fig, runs


def save_records(path, corner, runs):
    """The runs' comparisons and per-period codes, as the sign measure reads them (JSON)."""
    keys = ("rows", "freq", "fine", "prop_code", "freq_all", "fine_all", "prop_all", "counts",
            "pe_ps", "pe_intended_ps", "fb1_off_ps")
    out = {"corner": corner, "runs": [
        dict(name=name, **{k: (r[k].tolist() if isinstance(r[k], np.ndarray) else r[k])
                           for k in keys}) for name, r in runs.items()]}
    with open(path, "w") as f:
        json.dump(out, f, indent=0)


def compare_settling(runs, entry, log=print):
    """The phase error per REF cycle beside the settling run's from the same start."""
    theirs = entry.get("pe_ps")
    if theirs is None:
        fb = [t for t in entry.get("fb_ns", []) if t > entry["t_ns"]]
        ref = np.array(entry.get("ref_ns", []))
        theirs = [(t - ref[np.argmin(np.abs(ref - t))]) * 1e3 for t in fb] if len(ref) else []
    for name, r in runs.items():
        log(f"phase error per REF cycle, transistor run {name} against the settling run (ps):")
        for k in range(max(len(r["pe_ps"][:CYCLES]), len(theirs[:CYCLES]))):
            a = f"{r['pe_ps'][k]:+8.2f}" if k < len(r["pe_ps"]) else "       -"
            b = f"{theirs[k]:+8.2f}" if k < len(theirs) else "       -"
            log(f"  {k + 1:2d} {a} {b}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(secal.corners.CORNERS))
    ap.add_argument("--dir", default="build/trun", help="run folder when not under signoff")
    ap.add_argument("--snapshot", help="VCD of secal_logic snapshots (the settling run's)")
    ap.add_argument("--index", type=int, default=0, help="which snapshot of the VCD")
    ap.add_argument("--root", default="settling_cosim.u_logic", help="the snapshot's instance")
    ap.add_argument("--state-json", help="the settling run's steps.json (codes of each snapshot)")
    ap.add_argument("--osc", help="without --snapshot: the oscillator record for the model's own "
                                  "snapshot (bench loop's osc_loop.json)")
    ap.add_argument("--dcr", help="without --snapshot: the DCR record (dcr_loop.json)")
    ap.add_argument("--pe-ps", type=float, default=PE_PS, help="reference phase error of each run")
    ap.add_argument("--hold-us", type=float, default=None,
                    help="the long run's extra length (default 1 us at tt, none elsewhere)")
    ap.add_argument("--ring-us", type=float, default=RING_US,
                    help="without a hold run: the +60 ps run's extra length, for the ring link")
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    corner, header, netlist, workdir = secal.setup(args)
    vdd = float(os.environ.get("SIGNOFF_VDD") or secal.corners.CORNERS[corner]["vdd"])
    hold = args.hold_us if args.hold_us is not None else (HOLD_US if corner == "tt" else 0.0)
    print(f"transistor run at {corner} in {workdir}", flush=True)
    entry = None
    try:
        if args.snapshot:
            if not args.state_json:
                raise RunError("--snapshot needs --state-json (the codes of each snapshot)")
            entry, _ = settling_state(args.state_json, args.index)
            vcd, root = os.path.abspath(args.snapshot), args.root
            state = dict(entry, index=args.index)
        else:
            if not args.osc:
                raise RunError("give --snapshot and --state-json, or --osc for the model's snapshot")
            vcd, root, state = model_snapshot(args.osc, args.dcr, os.path.join(workdir, "model"),
                                              os.path.abspath(args.rtl))
        figs, _ = transistor_run(corner, header, netlist, workdir, vcd, root, state,
                                 os.path.abspath(args.rtl), vdd, args.pe_ps, hold, args.jobs,
                                 steps=entry, ring_us=args.ring_us)
    except (RunError, ValueError, rtl_state.VcdError) as e:
        sys.exit(f"transistor run: {e}")
    for k, v in figs.items():
        secal.fig(k, float(v))
    if "wrong_sign" not in figs:
        sys.exit("transistor run: wrong_sign could not be judged")


if __name__ == "__main__":
    main()
