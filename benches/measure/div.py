"""Divider and prescaler measurement: cells divider and prescaler in transistors at one corner.

measure(header, netlist, workdir, corner, jobs=2) runs plain ngspice decks that .include the
corner header and the leaf-cell netlist and returns:

  div_ok          1 only if every check below passes at 0.3 GHz, 0.8 GHz and the top CK
  div_fail_count  number of failed checks there (each N, each frequency, each check)
  f_max_ghz       highest CK tested at which every N tested and the prescaler work
  p_div_mw        divider supply power at CK = 0.8 GHz, N = 16 (the 800 MHz lock point)
  p_psc_mw        prescaler supply power at CK = 0.8 GHz
  ck_cin_ff       charge the CK source delivers per cycle / VDD, divider (N = 16) + prescaler
  tcq_fclk_ps     CK rise to FCLK rise (VDD/2 crossings), at the top CK, worst N
  fclk_dip_v      deepest dip of FCLK below VDD while it is high (and rise above 0 while low),
                  worst N and frequency; the retimer is a 9-device TSPC flop
  ok              {f_ghz: {N: 1/0}} for the record of docs/design.md

Each CK frequency tests one divider per N (N = 10..16, or 10, 11, 15, 16 on the frequencies
above the top) and one prescaler, each on its own supply and its own ideal CK source (50 ps
edges, the CMOS buffer's), each in its own deck with the frequency's one timing (set by its
largest N, 16), so every unit sees the stimulus it saw beside the others (`--combined`: one
deck a frequency with all its units, as before; the same checks at three times the CPU time).
Timing: CK runs; SYNC (and RSTB) rise half a CK period before CK edge k0; after the first FCLK
rise and two more periods, SYNC falls in the middle of a high phase, stays low for 6 CK cycles
and rises again half a period before edge k1 (a restart from a
running divider, as standby and wake do).

Checks, for each N (edges are VDD/2 crossings; CK edge 1 is the first CK rising edge after SYNC
rises; SYNC rises T/2 before it):
  - FCLK stays low while SYNC is low (and within T/2 after SYNC falls + 2 CK edges);
  - the first FCLK rise after each SYNC rise follows CK edge N (i.e. lies in (t_N, t_N + T/2));
  - every FCLK period after it is N*T and every high time floor(N/2)*T, within T/4;
  - FCLK has no spurious crossing (counts of rises match), and its dip stays < VDD/4;
  - the prescaler's period is 8*T within T/4 after RSTB rises, and PSC is low while RSTB is low.

Transient with trap, maximum step T/40. Each deck runs ngspice -b with num_threads=1; a failed
simulation raises.

CLI: python3 benches/measure/div.py --corner tt [--jobs 2] [--dir build/div] [--combined]
       [--mismatch SEED]                 the same with device mismatch (design-time header)
       [--sync-sweep N [--offsets ps,..]] instead: SYNC setup sweep at the corner's top CK
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
import corners  # noqa: E402

N_ALL = list(range(10, 17))
N_FAST = [10, 11, 15, 16]
F_LOW = 0.3
F_MID = 0.8                                   # power point (N = 16 locks at 800 MHz)
F_TOP = {"ff": 2.0, "tt": 1.6, "ss": 1.2}     # >= 1.2x the ff top band at ff; ss top band ~1 GHz
F_OVER = (1.15, 1.3)                          # extra points above the top, for f_max only
T_EDGE = 50e-12                               # CK 0-100 % edge
C_FCLK = 10e-15                               # PFD FB input, retimer strobe, logic pin
C_PSC = 5e-15                                 # logic clock pin
VDD = {k: v["vdd"] for k, v in corners.CORNERS.items()}


class SimError(RuntimeError):
    pass


def nbits(n):
    return [(n >> b) & 1 for b in (4, 3, 2, 1, 0)]


def plan(f_ghz, ns):
    """Times of a deck: CK period, edges k0 and k1 before which SYNC rises, SYNC fall, stop."""
    T = 1e-9 / f_ghz
    nmax = max(ns)
    k0 = 4                                    # CK runs 3 cycles with SYNC low first
    k_fall = k0 + 3 * nmax + nmax // 4        # inside a high phase of the largest N
    k1 = k_fall + 6
    k_stop = k1 + 3 * nmax + 2
    return dict(T=T, k0=k0, k_fall=k_fall, k1=k1, k_stop=k_stop, t0=1e-9)


def deck_text(header, netlist, f_ghz, ns, vdd, units=None):
    """The deck at one CK frequency: the plan of dividers ns (its length set by the largest N),
    with the units in it (default: a divider for each N in ns and the prescaler; a unit is an
    N or "psc")."""
    p = plan(f_ghz, ns)
    units = list(ns) + ["psc"] if units is None else units
    T, t0 = p["T"], p["t0"]
    edge = lambda k: t0 + (k - 1) * T        # CK rising edge k (k = 1 at t0); SYNC timing below
    ts_r0 = edge(p["k0"]) - T / 2
    ts_f = edge(p["k_fall"]) - T / 2
    ts_r1 = edge(p["k1"]) - T / 2
    tr = 30e-12
    sync = (f"pwl(0 0 {ts_r0:.6e} 0 {ts_r0 + tr:.6e} {vdd} {ts_f:.6e} {vdd} "
            f"{ts_f + tr:.6e} 0 {ts_r1:.6e} 0 {ts_r1 + tr:.6e} {vdd})")
    high = T / 2 - T_EDGE
    ck = f"pulse(0 {vdd} {t0 - T_EDGE / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {high:.6e} {T:.6e})"
    lines = [f"* divider and prescaler at CK = {f_ghz} GHz (generated by benches/measure/div.py)",
             f".include {header}", f".include {netlist}",
             f"VSYNC sync 0 {sync}", "VH hi 0 {vdd}", "VL lo 0 0"]
    dividers = [n for n in units if n != "psc"]
    for n in dividers:
        pins = " ".join("hi" if b else "lo" for b in nbits(n))
        lines += [f"VCK{n} ck{n} 0 {ck}", f"VD{n} vd{n} 0 {{vdd}}",
                  f"X{n} ck{n} {pins} sync fclk{n} vd{n} 0 divider",
                  f"CL{n} fclk{n} 0 {C_FCLK:.3e}"]
    if "psc" in units:
        lines += [f"VCKP ckp 0 {ck}", "VDP vdp 0 {vdd}", "XP ckp sync psc vdp 0 prescaler",
                  f"CLP psc 0 {C_PSC:.3e}"]
    tstop = t0 + p["k_stop"] * T
    save = " ".join([f"v(fclk{n}) i(VD{n}) i(VCK{n})" for n in dividers]
                    + (["v(psc) i(VDP) i(VCKP)"] if "psc" in units else []) + ["v(sync)"])
    lines += [".options method=trap",
              f".tran {T / 40:.4e} {tstop:.6e} 0 {T / 40:.4e}",
              ".control", "set num_threads=1", "set filetype=binary",
              f"save {save}", "run", f"write out.raw {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n", p


def read_raw(path):
    """One real transient plot of an ngspice binary raw file: {name: array}."""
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


def crossings(t, v, level, rising=True):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def run_deck(workdir, name, text):
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    deck = os.path.join(d, "deck.sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(d, "ngspice.log")
    raw = os.path.join(d, "out.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=d)
    txt = open(log, errors="replace").read()
    bad = [l for l in txt.splitlines() if l.lower().startswith("error")
           or "fatal" in l.lower() or "aborted" in l.lower() or "timestep too small" in l.lower()]
    if p.returncode != 0 or bad or not os.path.exists(raw):
        raise SimError(f"ngspice failed on {deck} (exit {p.returncode}): "
                       + "; ".join(bad[:4]) + f"; see {log}")
    return raw


def check_one(d, p, n, vdd):
    """The checks of one divider in one deck: (list of failures, figures)."""
    t = d["time"]
    T, t0 = p["T"], p["t0"]
    edge = lambda k: t0 + (k - 1) * T
    v = d[f"v(fclk{n})"]
    half = vdd / 2
    fails, fig = [], {}
    rises = crossings(t, v, half, True)
    falls = crossings(t, v, half, False)
    m = n // 2
    ts_f = edge(p["k_fall"]) - T / 2
    # held low before the first start, and after SYNC falls (2 CK edges to clear, + tcq)
    if np.any(rises < edge(p["k0"])):
        fails.append("FCLK rose while SYNC was low")
    clear = edge(p["k_fall"]) + 2 * T
    if np.any((rises > clear) & (rises < edge(p["k1"]))):
        fails.append("FCLK rose after SYNC fell")
    if np.any((v > half) & (t > clear + T) & (t < edge(p["k1"]))):
        fails.append("FCLK not low while SYNC low")
    dips = []
    for k0, t_end in ((p["k0"], ts_f), (p["k1"], t[-1])):
        seg_r = rises[(rises > edge(k0)) & (rises < t_end)]
        seg_f = falls[(falls > edge(k0)) & (falls < t_end)]
        if len(seg_r) == 0:
            fails.append(f"no FCLK rise after SYNC (edge {k0})")
            continue
        first = seg_r[0]
        # first rise after CK edge N (counting edge k0 as 1), within half a period of it
        e_n = edge(k0 + n - 1)
        if not (e_n < first < e_n + T / 2):
            fails.append(f"first rise at {(first - edge(k0)) / T + 1:.2f} CK edges, not after edge {n}")
        fig.setdefault("tcq", []).append(first - e_n)
        per = np.diff(seg_r)
        if len(per) < 1:
            fails.append("fewer than two FCLK rises")
        elif np.any(np.abs(per - n * T) > T / 4):
            fails.append(f"period {np.round(per / T, 2).tolist()} CK, not {n}")
        highs = []
        for r in seg_r:
            f_after = seg_f[seg_f > r]
            if len(f_after):
                highs.append(f_after[0] - r)
        highs = np.array(highs)
        if len(highs) == 0 or np.any(np.abs(highs - m * T) > T / 4):
            fails.append(f"high {np.round(highs / T, 2).tolist()} CK, not {m}")
        # dips: while high (between each rise + T/2 and its fall - T/2) and bumps while low
        for r in seg_r:
            f_after = seg_f[seg_f > r]
            if len(f_after):
                w = (t > r + T / 2) & (t < f_after[0] - T / 2)
                if np.any(w):
                    dips.append(vdd - v[w].min())
        for fl in seg_f:
            r_after = seg_r[seg_r > fl]
            t_e = r_after[0] if len(r_after) else t_end
            w = (t > fl + T / 2) & (t < t_e - T / 2)
            if np.any(w):
                dips.append(v[w].max())
    fig["dip"] = max(dips) if dips else 0.0
    if fig["dip"] > vdd / 4:
        fails.append(f"FCLK dip {fig['dip']:.2f} V")
    return fails, fig


def check_psc(d, p, vdd):
    t = d["time"]
    T, t0 = p["T"], p["t0"]
    edge = lambda k: t0 + (k - 1) * T
    v = d["v(psc)"]
    fails = []
    r = crossings(t, v, vdd / 2, True)
    clear = edge(p["k_fall"]) + 4 * T
    if np.any(r < edge(p["k0"])) or np.any((v > vdd / 2) & (t > clear) & (t < edge(p["k1"]))):
        fails.append("PSC not low while RSTB low")
    for k0, t_end in ((p["k0"], edge(p["k_fall"])), (p["k1"], t[-1])):
        seg = r[(r > edge(k0)) & (r < t_end)]
        per = np.diff(seg)
        if len(per) < 2 or np.any(np.abs(per - 8 * T) > T / 4):
            fails.append(f"PSC period {np.round(per / T, 2).tolist()} CK, not 8")
    return fails


def supply_power(d, name, t_a, t_b, vdd):
    t = d["time"]
    w = (t >= t_a) & (t <= t_b)
    i = -d[name][w]
    return float(np.trapezoid(i, t[w]) / (t_b - t_a) * vdd) if hasattr(np, "trapezoid") \
        else float(np.trapz(i, t[w]) / (t_b - t_a) * vdd)


def input_charge(d, name, t_a, t_b, T):
    """Charge the CK source delivers per cycle (positive current out of its + node)."""
    t = d["time"]
    w = (t >= t_a) & (t <= t_b)
    i = np.clip(-d[name][w], 0, None)
    q = np.trapezoid(i, t[w]) if hasattr(np, "trapezoid") else np.trapz(i, t[w])
    return float(q / ((t_b - t_a) / T))


def measure(header, netlist, workdir, corner, jobs=2, split=True):
    """The record. split (the default): one deck per unit (each divider, the prescaler) with its
    frequency's plan, the units being independent circuits (own supply, own CK source; SYNC,
    hi and lo are ideal sources); split=False: one deck per frequency with all its units."""
    vdd = VDD[corner]
    os.makedirs(workdir, exist_ok=True)
    top = F_TOP[corner]
    runs = [(F_LOW, N_ALL), (F_MID, N_ALL), (top, N_ALL)]
    runs += [(round(top * k, 3), N_FAST) for k in F_OVER]
    decks = {}
    for f, ns in runs:
        for units in ([[u] for u in ns] + [["psc"]]) if split else [None]:
            text, p = deck_text(os.path.abspath(header), os.path.abspath(netlist), f, ns, vdd, units)
            name = f"f{f:g}" + (f"_{units[0] if units[0] == 'psc' else 'n' + str(units[0])}"
                                if units else "")
            decks[name] = (text, p, f, units)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
        futs = {k: ex.submit(run_deck, workdir, k, decks[k][0]) for k in decks}
        raws = {k: fu.result() for k, fu in futs.items()}

    def data(f, unit):
        """The simulated vectors of a unit at f: its own deck's, or the frequency's deck's."""
        key = f"f{f:g}" + (f"_{unit if unit == 'psc' else 'n' + str(unit)}" if split else "")
        return read_raw(raws[key]), decks[key][1]

    rec = {"corner": corner, "ok": {}, "failures": []}
    fail_in_range = 0
    f_works = []
    dip = 0.0
    tcq_top = 0.0
    for f, ns in runs:
        ok_f = {}
        all_ok = True
        for n in ns:
            d, p = data(f, n)
            fails, fig = check_one(d, p, n, vdd)
            ok_f[n] = 0 if fails else 1
            all_ok &= not fails
            rec["failures"] += [f"{f} GHz N={n}: {x}" for x in fails]
            if f in (F_LOW, F_MID, top):
                fail_in_range += len(fails)
                dip = max(dip, fig["dip"])
                if f == top and fig.get("tcq"):
                    tcq_top = max(tcq_top, max(fig["tcq"]))
        dp, p = data(f, "psc")
        pf = check_psc(dp, p, vdd)
        rec["failures"] += [f"{f} GHz prescaler: {x}" for x in pf]
        ok_f["psc"] = 0 if pf else 1
        all_ok &= not pf
        if f in (F_LOW, F_MID, top):
            fail_in_range += len(pf)
        rec["ok"][f"{f:g}"] = ok_f
        if all_ok:
            f_works.append(f)
        if f == F_MID:
            T, t0 = p["T"], p["t0"]
            edge = lambda k: t0 + (k - 1) * T
            # two whole FCLK periods of N = 16 (= four PSC periods) in the first run
            t_a = edge(p["k0"] + 16 + 2)
            t_b = t_a + 32 * T
            d16, _ = data(f, 16)
            rec["p_div_mw"] = supply_power(d16, "i(vd16)", t_a, t_b, vdd) * 1e3
            rec["p_psc_mw"] = supply_power(dp, "i(vdp)", t_a, t_b, vdd) * 1e3
            q = input_charge(d16, "i(vck16)", t_a, t_b, T) + input_charge(dp, "i(vckp)", t_a, t_b, T)
            rec["ck_cin_ff"] = q / vdd * 1e15
    # f_max: the highest frequency such that it and every lower tested frequency work
    f_max = 0.0
    for f, _ in sorted(runs):
        if f in f_works:
            f_max = f
        else:
            break
    rec["div_ok"] = 1 if fail_in_range == 0 else 0
    rec["div_fail_count"] = fail_in_range
    rec["f_max_ghz"] = f_max
    rec["tcq_fclk_ps"] = tcq_top * 1e12
    rec["fclk_dip_v"] = dip
    return rec


def sync_sweep(header, netlist, workdir, corner, n, f_ghz, offsets_ps):
    """SYNC setup: one divider per offset, SYNC crossing VDD/2 offset_ps before CK edge k0.

    Returns [(offset_ps, first rise counted from edge k0 = 1, periods in CK, highs in CK)]. A
    correct divider starts on edge N (SYNC early enough) or N + 1 (too late for edge k0), and runs
    correctly either way.
    """
    vdd = VDD[corner]
    T = 1e-9 / f_ghz
    t0, k0 = 1e-9, 4
    ek0 = t0 + (k0 - 1) * T
    pins = " ".join("hi" if b else "lo" for b in nbits(n))
    L = [f"* SYNC setup sweep, N = {n}, CK = {f_ghz} GHz (generated by benches/measure/div.py)",
         f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
         "VH hi 0 {vdd}", "VL lo 0 0", "VDD vdd 0 {vdd}",
         f"VCK ck 0 pulse(0 {vdd} {t0 - T_EDGE / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
         f"{T / 2 - T_EDGE:.6e} {T:.6e})"]
    for i, o in enumerate(offsets_ps):
        ts = ek0 - o * 1e-12 - 15e-12
        L += [f"VS{i} s{i} 0 pwl(0 0 {ts:.6e} 0 {ts + 30e-12:.6e} {vdd})",
              f"X{i} ck {pins} s{i} f{i} vdd 0 divider", f"C{i} f{i} 0 {C_FCLK:.3e}"]
    save = " ".join(f"v(f{i})" for i in range(len(offsets_ps)))
    L += [".options method=trap", f".tran {T / 40:.4e} {t0 + (k0 + 4 * n) * T:.6e} 0 {T / 40:.4e}",
          ".control", "set num_threads=1", "set filetype=binary", f"save {save}", "run",
          f"write out.raw {save}", ".endc", ".end"]
    raw = run_deck(workdir, f"sync_n{n}_f{f_ghz:g}", "\n".join(L) + "\n")
    d = read_raw(raw)
    t = d["time"]
    out = []
    for i, o in enumerate(offsets_ps):
        r = crossings(t, d[f"v(f{i})"], vdd / 2)
        fl = crossings(t, d[f"v(f{i})"], vdd / 2, False)
        first = int(np.floor((r[0] - ek0) / T)) + 1 if len(r) else -1
        highs = [float(np.round((fl[fl > x][0] - x) / T, 2)) for x in r if np.any(fl > x)]
        out.append((o, first, np.round(np.diff(r) / T, 2).tolist(), highs))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "div"))
    ap.add_argument("--out", default=None, help="JSON record (default DIR/CORNER/div.json)")
    ap.add_argument("--mismatch", type=int, metavar="SEED", default=None,
                    help="device mismatch on, with this seed (design-time header)")
    ap.add_argument("--sync-sweep", type=int, metavar="N", default=None,
                    help="instead: SYNC setup sweep for this N at the corner's top CK")
    ap.add_argument("--combined", action="store_true",
                    help="one deck per frequency with all its units (as before the split)")
    ap.add_argument("--offsets", default="0,40,80,120,160,200,240",
                    help="SYNC lead before the CK edge, ps (with --sync-sweep)")
    a = ap.parse_args()
    t_start = time.time()
    sub = a.corner if a.mismatch is None else f"{a.corner}_mm{a.mismatch}"
    wd = os.path.abspath(os.path.join(a.dir, sub))
    os.makedirs(wd, exist_ok=True)
    if a.mismatch is None:
        header = corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    else:
        header = corners.write_header(a.corner, os.path.join(wd, "header.spice"),
                                      seed=a.mismatch, mismatch=True)
    netlist = corners.write_netlist(["divider", "prescaler"], os.path.join(wd, "cells.spice"), ROOT)
    if a.sync_sweep is not None:
        offs = [float(x) for x in a.offsets.split(",")]
        n = a.sync_sweep
        for o, first, per, hi in sync_sweep(header, netlist, wd, a.corner, n, F_TOP[a.corner], offs):
            ok = first in (n, n + 1) and all(abs(p - n) < 0.25 for p in per) and len(per) >= 2 \
                and all(abs(h - n // 2) < 0.25 for h in hi)
            print(f"sync lead {o:g} ps: first rise on CK edge {first}, periods {per}, "
                  f"high {hi} -> {'ok' if ok else 'FAIL'}")
        print(f"wall time = {time.time() - t_start:.0f} s")
        return 0
    rec = measure(header, netlist, wd, a.corner, jobs=a.jobs, split=not a.combined)
    with open(a.out or os.path.join(wd, "div.json"), "w") as f:
        json.dump(rec, f, indent=1)
    for k in ("div_ok", "div_fail_count", "f_max_ghz", "p_div_mw", "p_psc_mw", "ck_cin_ff",
              "tcq_fclk_ps", "fclk_dip_v"):
        v = rec[k]
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for x in rec["failures"][:40]:
        print("FAIL", x)
    print(f"wall time = {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
