#!/usr/bin/env python3
"""The settling run: SECAL's closed loop with a behavioural ring and divider, cold start to lock at
N = 16, held, then a 200 ps reference phase step at each limit-cycle state.

    python3 benches/settling.py --corner tt --dir build/settle
    python3 benches/settling.py --corner tt --dir build/settle --fit build/settle/ringvr_tt.json

refbuf, detector (PFD, arbiter, retimer) and DCR are transistors from the leaf cells; the ring and
the divider are behavioural (benches/settling.sp), fitted at the corner by benches/measure/ringvr.py
(run first unless --fit names a record); the RTL runs in Icarus through benches/settling_cosim.sv,
which also makes the reference and sequences the steps:

  lock      the lock pin up, and from then to the end of the hold the phase error (FCLK rise minus
            the nearest buffered REF rise) within +-100 ps; lock_us counts from rst_n rising (20 ns)
  hold      HOLD_US from that point (the wrapper's own phase error), then the locked sign pattern's
            period P (the smallest period of the detector's last 64 signs, up to 32 cycles) and the
            settled ALGC gain word
  states    P states when P <= 8, else 8 spread over P (position j * P / 8); P = 0 (no period found)
            gives 8 steps at any cycle. Each step waits for GAP_CYCLES (64) cycles, the gain word back at
            its settled value, and the last 2P signs matching the pattern with the stepped REF cycle
            at the state's position (after WAIT_MAX cycles any cycle is taken, matched 0)
  step      REF later by 200 ps from step_cycle on; the step ends when the wrapper's phase error,
            averaged over P cycles (16 with no period), is back within 10 % of the step from its mean
            over the 64 cycles before the step (the gain can still be up when a step is taken);
            after STEP_MAX (1000) cycles the run ends unsettled

Files in the run folder:

  settling_state.vcd   snapshots of secal_logic (instance settling_cosim.u_logic), one $dumpon
                       section each: index 0 at the end of the hold, index 1 + j right before step j
                       (python3 benches/rtl_state.py settling_state.vcd --index K --root
                       settling_cosim.u_logic ...)
  steps.json           {"corner", "n", "tref_ns", "step_ps", "period", "lock": {...}, "steps": [...]}
                       lock: snapshot, t_ns (the snapshot's time, ns from the run's start), band, vern,
                       fine (16 x FINE_T ones + FINE_B), prop (PROP word), dith (the DCR's inputs at
                       t_ns), f_mhz and vr (the behavioural ring at t_ns), ref_ns and fb_ns (the four
                       buffered REF rises and the four FCLK rises before t_ns and the four after),
                       lock_us, t_lock_ns, gain_word, pe_rms_ps, pe_peak_ps, pe_mean_ps
                       steps[j]: the same fields, and state (j), position (in the pattern), matched,
                       step_cycle (index of the first late REF rise, REF rises counted from the run's
                       start, first 0), pe_first (-16), pe_ps (FCLK rise minus nearest buffered REF
                       rise, ps, at every REF cycle from step_cycle + pe_first to the end of the
                       step's run: the next step's snapshot or the run's end), settled_ns (when the
                       wrapper found it settled, or null), t50_ns and t10_ns (from step_cycle to 50 %
                       and to within 10 % of the step: pe less its mean over the 16 cycles before,
                       averaged over the period, or 8 cycles when none was found; null if never)
  settling_logic.txt   on every FCLK rise: t (ns), g, band, w_f, p_f, i_int, lock, sgn, state, vern,
                       xfer_start, xfer_busy, xfer_done, the wrapper's phase error (ps), then the
                       DCR's inputs: band ones, vernier ones, fine, dith, PROP word
  settling_events.txt  the wrapper's events (lock_pin, hold_end, snapshot, step_cycle, settled)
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
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import corners  # noqa: E402
import ringvr  # noqa: E402

N_DIV = 16
TREF_NS = 20.0
STEP_PS = 200
T_RST_NS = 20.0
HOLD_US = 5.2
PE_FIRST = -16
R_DIV = 300.0            # the divider's output stage, ohm
T_STOP_US = 80.0
T_MAX_PS = 50.0          # largest time step
LEAVES = ["refbuf", "pfd", "arbiter", "retimer", "dcr", "ring", "divider", "prescaler"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def setup(corner, workdir):
    corner = os.environ.get("SIGNOFF_CORNER") or corner
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    os.makedirs(workdir, exist_ok=True)
    if not header:
        header = corners.write_header(corner, os.path.join(workdir, "header.spice"))
    if not netlist:
        netlist = corners.write_netlist(LEAVES, os.path.join(workdir, "cells.spice"), ROOT)
    if not os.environ.get("SIGNOFF_DIR"):
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("\n".join(SPICEINIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = workdir
    return corner, os.path.abspath(header), os.path.abspath(netlist)


def build_rtl(workdir, rtl_dir, hold_us):
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    out = os.path.join(workdir, "settling_rtl")
    cmd = ["iverilog", "-g2012", "-o", out, "-s", "settling_cosim",
           "-P", f"settling_cosim.HOLD_NS={hold_us * 1e3:g}",
           os.path.join(ROOT, "benches", "settling_cosim.sv"),
           os.path.join(ROOT, "model", "prescaler.sv")] + rtl
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed: " + p.stderr[-2000:])
    return out


def deck_files(workdir, header, netlist, fit, vdd, t_stop_us):
    ring = os.path.join(workdir, "settling_ring.spice")
    with open(ring, "w") as f:
        f.write(ringvr.ring_model(fit, vdd))
    # FCLK's 20-80 % edge from the tanh: arg +-0.693 over the edge time at N cycles a period
    f_ghz = N_DIV * TREF_NS ** -1
    kfclk = 1.386 * N_DIV / (2 * np.pi * f_ghz * fit["div_edge_ps"] * 1e-3)
    run = os.path.join(workdir, "settling_run.spice")
    with open(run, "w") as f:
        f.write("* this run's values for benches/settling.sp (written by benches/settling.py)\n"
                f".param tstop={t_stop_us * 1e3 + 0.0013:.4f}n ndiv={N_DIV} tpd={fit['div_tpd_ns']:.5g} "
                f"kfclk={kfclk:.4g} rdiv={R_DIV:g} tmax={T_MAX_PS:g}p\n"
                '.model secal_rtl d_cosim simulation="ivlng" sim_args=["settling_rtl"]\n')
    top = os.path.join(workdir, "settling_top.sp")
    with open(top, "w") as f:
        f.write("* SECAL settling run: benches/settling.sp with this run's corner and values\n"
                f".include {header}\n.include {netlist}\n.include {ring}\n.include {run}\n"
                f".include {os.path.join(ROOT, 'benches', 'settling.sp')}\n.end\n")
    return top


def read_raw(path):
    data = open(path, "rb").read()
    at = data.index(b"Binary:\n")
    head = data[:at].decode("ascii", "replace").splitlines()
    nv = npt = None
    names, in_vars = [], False
    for line in head:
        if line.startswith("No. Variables:"):
            nv = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npt = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    body = np.frombuffer(data[at + 8:], dtype=np.float64)
    npt = min(npt, body.size // nv)
    body = body[: npt * nv].reshape(npt, nv)
    return {n: body[:, i] for i, n in enumerate(names)}


def crossings(t, v, level):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def events(path):
    ev = dict(snapshots=[], step_cycles=[], settled={}, lock_pin=[], hold_end=None)
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "snapshot":
            ev["snapshots"].append(dict(index=int(w[1]), t_ns=float(w[2]), state=int(w[3]),
                                        ref_index=int(w[4]), matched=int(w[5])))
        elif w[0] == "step_cycle":
            ev["step_cycles"].append((int(w[1]), float(w[2])))
        elif w[0] == "settled":
            ev["settled"][int(w[1])] = float(w[2])
        elif w[0] == "lock_pin":
            ev["lock_pin"].append(float(w[1]))
        elif w[0] == "hold_end":
            ev["hold_end"] = dict(t_ns=float(w[1]), g=int(w[3]), period=int(w[5]), states=int(w[7]))
    return ev


def logic_rows(path):
    rows = []
    for line in open(path):
        w = line.split()
        if len(w) == 19:
            rows.append([float(x) for x in w])
    return np.array(rows)


def pe_by_ref(t_ref, t_fb):
    """FCLK rise nearest each buffered REF rise, minus it (s); nan where none is within half a REF
    period."""
    pe = np.full(len(t_ref), np.nan)
    if len(t_fb):
        j = np.searchsorted(t_fb, t_ref)
        for k, tr in enumerate(t_ref):
            c = [t_fb[i] for i in (j[k] - 1, j[k]) if 0 <= i < len(t_fb)]
            x = min(c, key=lambda y: abs(y - tr))
            if abs(x - tr) < TREF_NS * 0.5e-9:
                pe[k] = x - tr
    return pe


def state_at(rows, d, t_ns):
    """The DCR's inputs (last FCLK record before t_ns) and the ring's f and VR at t_ns."""
    r = rows[np.searchsorted(rows[:, 0], t_ns) - 1]
    t = d["time"]
    return dict(band=int(r[14]), vern=int(r[15]), fine=int(r[16]), dith=int(r[17]), prop=int(r[18]),
                gain_word=int(r[1]),
                f_mhz=round(float(np.interp(t_ns * 1e-9, t, d["v(fr)"])) * 1e3, 4),
                vr=round(float(np.interp(t_ns * 1e-9, t, d["v(vr)"])), 5))


def step_times(pe_ps, first, period):
    """Times (ns from the step) to 50 % and to within 10 % of the step: the phase error less its
    mean over the cycles before the step, averaged over the limit-cycle period (8 cycles when none
    was found), interpolated between cycles."""
    w = period if period > 0 else 8
    pe = np.array([np.nan if x is None else x for x in pe_ps], dtype=float)
    base = np.nanmean(pe[:-first])
    d = np.abs(np.convolve(pe[-first:] - base, np.ones(w) / w, mode="valid"))
    k_at = np.arange(len(d)) + (w - 1) / 2.0

    def cross(level):
        over = np.nonzero(d > level)[0]
        if len(over) == 0 or over[-1] + 1 >= len(d):
            return None
        k = over[-1]
        x = k_at[k] + (d[k] - level) / (d[k] - d[k + 1])
        return round(float(x) * TREF_NS, 2)

    return cross(0.5 * STEP_PS), cross(0.1 * STEP_PS)


def around(x, t_s):
    k = int(np.searchsorted(x, t_s))
    return [round(float(v) * 1e9, 4) for v in x[max(0, k - 4):k + 4]]


def analyse(workdir, vdd):
    d = read_raw(os.path.join(workdir, "settling.raw"))
    ev = events(os.path.join(workdir, "settling_events.txt"))
    rows = logic_rows(os.path.join(workdir, "settling_logic.txt"))
    t = d["time"]
    t_ref = crossings(t, d["v(ref)"], vdd / 2)
    t_fb = crossings(t, d["v(fclk)"], vdd / 2)
    pe = pe_by_ref(t_ref, t_fb)
    res = dict(t_end_us=float(t[-1] * 1e6), locked=0)
    if ev["hold_end"] is None:
        return res, ev, None
    t_hold = ev["hold_end"]["t_ns"] * 1e-9
    lock = d["v(lock)"] > vdd / 2
    w = t <= t_hold
    falls = np.nonzero(~lock & w)[0]
    t_rise = t[falls[-1] + 1] if len(falls) else t[0]
    held = (t_ref >= t_rise) & (t_ref <= t_hold)
    bad = t_ref[held & ~(np.abs(pe) <= 100e-12)]
    t_lock = max(t_rise, bad[-1] + TREF_NS * 1e-9) if len(bad) else t_rise
    span = (t_ref >= t_lock) & (t_ref <= t_hold)
    e = pe[span] * 1e12
    res.update(locked=int(lock[w][-1]), lock_us=(t_lock - T_RST_NS * 1e-9) * 1e6,
               t_lock_ns=t_lock * 1e9, held_us=(t_hold - t_lock) * 1e6,
               gain_word=ev["hold_end"]["g"], period=ev["hold_end"]["period"],
               pe_rms_ps=float(np.sqrt(np.mean(e ** 2))), pe_peak_ps=float(np.max(np.abs(e))),
               pe_mean_ps=float(np.mean(e)))
    snaps = ev["snapshots"]
    lk = snaps[0]
    lock_rec = dict(snapshot=lk["index"], t_ns=lk["t_ns"], **state_at(rows, d, lk["t_ns"]),
                    ref_ns=around(t_ref, lk["t_ns"] * 1e-9), fb_ns=around(t_fb, lk["t_ns"] * 1e-9),
                    lock_us=round(res["lock_us"], 4), t_lock_ns=round(res["t_lock_ns"], 3),
                    pe_rms_ps=round(res["pe_rms_ps"], 2), pe_peak_ps=round(res["pe_peak_ps"], 2),
                    pe_mean_ps=round(res["pe_mean_ps"], 2))
    steps = []
    for j, s in enumerate(snaps[1:]):
        if j >= len(ev["step_cycles"]):
            break
        c = ev["step_cycles"][j][0]
        t_end = snaps[j + 2]["t_ns"] * 1e-9 if j + 2 < len(snaps) else t[-1]
        last = int(np.searchsorted(t_ref, t_end))
        seg = pe[max(0, c + PE_FIRST):min(last, len(pe))]
        steps.append(dict(state=s["state"], snapshot=s["index"], t_ns=s["t_ns"], step_cycle=c,
                          matched=s["matched"], **state_at(rows, d, s["t_ns"]),
                          ref_ns=around(t_ref, s["t_ns"] * 1e-9), fb_ns=around(t_fb, s["t_ns"] * 1e-9),
                          pe_first=PE_FIRST,
                          pe_ps=[None if np.isnan(x) else round(float(x) * 1e12, 2) for x in seg],
                          settled_ns=ev["settled"].get(j)))
        steps[-1]["t50_ns"], steps[-1]["t10_ns"] = step_times(steps[-1]["pe_ps"], PE_FIRST, res["period"])
    rec = dict(corner=None, n=N_DIV, tref_ns=TREF_NS, step_ps=STEP_PS, period=res["period"],
               lock=lock_rec, steps=steps)
    return res, ev, rec


def plot(workdir, vdd, path):
    """Phase error at every REF cycle and the ALGC gain word over the run (matplotlib)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = read_raw(os.path.join(workdir, "settling.raw"))
    rows = logic_rows(os.path.join(workdir, "settling_logic.txt"))
    ev = events(os.path.join(workdir, "settling_events.txt"))
    t_ref = crossings(d["time"], d["v(ref)"], vdd / 2)
    pe = pe_by_ref(t_ref, crossings(d["time"], d["v(fclk)"], vdd / 2)) * 1e12
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=90, sharex=True)
    a1.plot(t_ref * 1e6, np.clip(pe, -300, 300), ".", ms=1.5, color="C0")
    a1.axhspan(-100, 100, color="0.92", zorder=0)
    a1.set_ylabel("FCLK - REF (ps)")
    a2.semilogy(rows[:, 0] * 1e-3, rows[:, 1], "-", lw=0.8, color="C1")
    a2.set_ylabel("gain word")
    a2.set_xlabel("time (us)")
    for s in ev["step_cycles"]:
        a1.axvline(s[1] * 1e-3, color="0.6", lw=0.5, ls=":")
    a1.set_title(f"settling run, {os.path.basename(workdir)}: cold start, hold, 200 ps steps "
                 "(grey: +-100 ps)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def run(corner, workdir, fit_path=None, rtl=None, t_stop_us=T_STOP_US, hold_us=HOLD_US, jobs=2):
    t0 = time.time()
    workdir = os.path.abspath(workdir)
    corner, header, netlist = setup(corner, workdir)
    vdd = corners.CORNERS[corner]["vdd"]
    print(f"settling run at {corner} in {workdir}", flush=True)
    if fit_path:
        fit = json.load(open(fit_path))
    else:
        fit = ringvr.measure(header, netlist, os.path.join(workdir, "fit"), corner, jobs=jobs)
        with open(os.path.join(workdir, "ringvr.json"), "w") as f:
            json.dump(fit, f, indent=1)
    print(f"fit: c_vr_pf {fit['c_vr_pf']}, div_tpd_ns {fit['div_tpd_ns']:.4f}, div_edge_ps "
          f"{fit['div_edge_ps']:.1f}, check against transistors {fit['check_max_pct']} % of f", flush=True)
    build_rtl(workdir, os.path.abspath(rtl or os.path.join(ROOT, "rtl")), hold_us)
    top = deck_files(workdir, header, netlist, fit, vdd, t_stop_us)
    for f in ("settling.raw", "settling_state.vcd", "settling_events.txt", "settling_logic.txt"):
        if os.path.exists(os.path.join(workdir, f)):
            os.remove(os.path.join(workdir, f))
    t1 = time.time()
    log = os.path.join(workdir, "settling.log")
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", top], stdout=f, stderr=subprocess.STDOUT, cwd=workdir)
    text = open(log, errors="replace").read()
    cpu = [l for l in text.splitlines() if "Total analysis time" in l or "Total elapsed time" in l]
    print(f"ngspice ran in {time.time() - t1:.0f} s wall (exit {p.returncode}); " + "; ".join(c.strip() for c in cpu),
          flush=True)
    if p.returncode != 0 or not os.path.exists(os.path.join(workdir, "settling.raw")):
        raise SystemExit(f"the settling run failed: see {log}")
    res, ev, rec = analyse(workdir, vdd)
    print(f"simulated {res['t_end_us']:.2f} us", flush=True)
    if rec is None:
        print("the loop did not finish its hold (no lock)")
        return res
    rec["corner"] = corner
    with open(os.path.join(workdir, "steps.json"), "w") as f:
        json.dump(rec, f, indent=1)
    for k in ("lock_us", "held_us", "gain_word", "pe_rms_ps", "pe_peak_ps", "pe_mean_ps", "period"):
        v = res[k]
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    for s in rec["steps"]:
        print(f"step state {s['state']} (matched {s['matched']}): cycle {s['step_cycle']}, "
              f"t {s['t_ns']:.1f} ns, {len(s['pe_ps'])} cycles recorded, to 50 % {s['t50_ns']} ns, "
              f"to 10 % {s['t10_ns']} ns")
    print(f"settling run wall time {time.time() - t0:.0f} s", flush=True)
    return res


def main():
    global T_MAX_PS
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--dir", default=os.path.join("build", "settle"))
    ap.add_argument("--fit", default=None, help="a ringvr.py record to use instead of measuring")
    ap.add_argument("--rtl", default=None)
    ap.add_argument("--tstop-us", type=float, default=T_STOP_US)
    ap.add_argument("--hold-us", type=float, default=HOLD_US)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--tmax-ps", type=float, default=None)
    ap.add_argument("--analyse", action="store_true", help="only analyse the run folder again")
    ap.add_argument("--plot", metavar="PNG", help="only plot the run folder's phase error and gain")
    a = ap.parse_args()
    wd = os.path.abspath(os.path.join(a.dir, a.corner))
    if a.plot:
        plot(wd, corners.CORNERS[a.corner]["vdd"], a.plot)
        return
    if a.analyse:
        vdd = corners.CORNERS[a.corner]["vdd"]
        res, ev, rec = analyse(wd, vdd)
        print(json.dumps(res, indent=1))
        if rec is not None:
            rec["corner"] = a.corner
            with open(os.path.join(wd, "steps.json"), "w") as f:
                json.dump(rec, f, indent=1)
        for st in (rec or {}).get("steps", []):
            print(f"step state {st['state']}: cycle {st['step_cycle']}, to 50 % {st['t50_ns']} ns, "
                  f"to 10 % {st['t10_ns']} ns")
        return
    if a.tmax_ps:
        T_MAX_PS = a.tmax_ps
    run(a.corner, wd, a.fit, a.rtl, a.tstop_us, a.hold_us, a.jobs)


if __name__ == "__main__":
    main()
