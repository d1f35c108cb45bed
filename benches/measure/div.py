"""Divider and prescaler measurement: cells divider and prescaler in transistors at one corner.

measure(header, netlist, workdir, corner, jobs=2) runs plain ngspice decks that .include the
corner header and the leaf-cell netlist and returns:

  div_ok          1 only if every check below passes at 0.3 GHz, 0.8 GHz and F_RANGE, every N
  div_fail_count  number of failed checks there (each N, each frequency, each check)
  f_max_ghz       highest CK tested at which every N tested and the prescaler work, and every
                  lower frequency tested too
  p_div_mw        divider supply power at CK = 0.8 GHz, N = 16 (the 800 MHz lock point)
  p_psc_mw        prescaler supply power at CK = 0.8 GHz
  ck_cin_ff       charge drawn from CK per cycle / VDD, divider (N = 16) + prescaler
  tcq_fclk_ps     CK rise to FCLK rise (VDD/2 crossings at the pins), at F_RANGE, worst N that
                  passes there
  fclk_dip_v      deepest excursion of FCLK from its rail between edges, worst N and frequency
                  of those that pass (a failing one is counted in div_fail_count)
  fclk_edge_ps    FCLK 20-80 % rise or fall time into its load at 0.8 GHz, the slower, worst N
  psc_edge_ps     the same for PSC
  ok              {f_ghz: {N: 1/0, "psc": 1/0}}

Each deck holds one divider and one prescaler on one CK net, as on the chip: CK comes from a copy
of the ring's last two buffer stages (cells/ring.spice) and carries the CLK_OUT pin's 100 fF. FCLK
and PSC each drive the logic's clock root (taken as sky130_fd_sc_hd__clkbuf_16, the library's
largest clock buffer) over an estimated routed wire; FCLK also drives the PFD's FB and the
retimer's strobe, stood for by an inverter of their gate widths. SYNC, RSTB and N come through
the kit's inv_1 (SYNC, RSTB) or through a logic output's resistance (N). Frequencies: 0.3 and
0.8 GHz and F_RANGE for N = 10..16, then one more for f_max at N = 10, 11, 15, 16, above F_RANGE
when it works and below it when it does not. One deck a frequency runs its N values in turn: SYNC
(and RSTB) low for 6 CK cycles with N written in the middle, as the logic writes it, SYNC rising
0.7 CK before edge 1, then three FCLK rises and SYNC falling inside the third high phase, so every
start but the first is a restart from a running divider.

Checks, for each N (edges are VDD/2 crossings of the pins; CK edge 1 is the first CK rising edge
after SYNC rises):
  - FCLK stays low while SYNC is low (from 2 CK edges after SYNC falls);
  - the first FCLK rise after each SYNC rise lies within 3T/4 after CK edge N;
  - both FCLK periods after it are N*T and every high time floor(N/2)*T, within T/4;
  - FCLK has no spurious crossing, and its excursions between edges stay under VDD/4;
  - the prescaler's period is 8*T within T/4 after RSTB rises, and PSC is low while RSTB is low.

Transient with trap, maximum step T/40. Each deck runs ngspice -b with num_threads=1; a failed
simulation or a missing vector raises.

CLI: python3 benches/measure/div.py --corner tt [--jobs 2] [--dir build/div]
       [--mismatch SEED]                 the same with device mismatch (design-time header)
       [--sync-sweep N [--offsets ps,..] [--f-ghz F]] instead: SYNC setup sweep (CK F_RANGE)
       [--wire-loads]                    instead: each internal net's device capacitance, tt
"""
import argparse
import json
import os
import re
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
F_MID = 0.8                 # power point (N = 16 locks at 800 MHz)
F_RANGE = 1.86              # 1.2 x the drawn ring's ff top band, 1549.9 MHz extracted
LADDER_UP = (1.15,)         # x F_RANGE, for f_max when F_RANGE works
LADDER_DOWN = (0.8,)        # x F_RANGE, for f_max when it does not
T_EDGE = 50e-12             # edge of the ideal pulse into the CK buffer copy
C_CLK_OUT = 100e-15         # the CLK_OUT pin, outside the ring cell
C_WIRE = 20e-15             # about 100 um of routed met2 at 0.2 fF/um to the logic's clock root
C_TREE = 50e-15             # the clock tree's first level, on the clock root's output
R_LOGIC = 2e3               # a logic output's source resistance, for the static N bits
LOW_CYCLES = 6              # SYNC low between segments (the wake order gives at least 2)
SYNC_LEAD = 0.7             # SYNC rises this many CK periods before edge 1, past its setup time
VDD = {k: v["vdd"] for k, v in corners.CORNERS.items()}


class SimError(RuntimeError):
    pass


def junctions(w):
    a, p = 0.29 * w, 2 * (w + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def fet(name, d, g, s, b, kind, w, l=0.15, m=1):
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
             "ph": "sky130_fd_pr__pfet_01v8_hvt"}[kind]
    return f"{name} {d} {g} {s} {b} {model} w={w} l={l} {junctions(w)}" + (f" m={m}" if m > 1 else "")


# bench stand-ins: the ring's buffer, the clock root, the detector's FCLK gates, a logic output
STAND_INS = "\n".join([
    ".subckt ckbuf in out vdd vss",
    fet("XB2N", "b2", "in", "vss", "vss", "n", 4), fet("XB2P", "b2", "in", "vdd", "vdd", "p", 6),
    fet("XB3N", "out", "b2", "vss", "vss", "n", 10), fet("XB3P", "out", "b2", "vdd", "vdd", "p", 20),
    ".ends ckbuf",
    "* sky130_fd_sc_hd__clkbuf_16 with its parallel fingers merged (4 and 16 of each)",
    ".subckt clkroot a vdd vss",
    fet("X1N", "x", "a", "vss", "vss", "n", 0.42, m=4), fet("X1P", "x", "a", "vdd", "vdd", "ph", 1, m=4),
    fet("X2N", "y", "x", "vss", "vss", "n", 0.42, m=16), fet("X2P", "y", "x", "vdd", "vdd", "ph", 1, m=16),
    f"Ct y vss {C_TREE:.3e}",
    ".ends clkroot",
    "* the PFD's FB gates and the retimer's FCLK inverter (cells/pfd.spice, cells/retimer.spice)",
    ".subckt detgates a vdd vss",
    fet("XN", "x", "a", "vss", "vss", "n", 1.47), fet("XP", "x", "a", "vdd", "vdd", "p", 2.1),
    ".ends detgates",
    "* a logic output, sky130_fd_sc_hd__inv_1",
    ".subckt logicinv a y vdd vss",
    fet("XN", "y", "a", "vss", "vss", "n", 0.65), fet("XP", "y", "a", "vdd", "vdd", "ph", 1),
    ".ends logicinv",
])


def nbits(n):
    return [(n >> b) & 1 for b in (4, 3, 2, 1, 0)]


def plan(f_ghz, ns):
    """A deck's segments, in CK edges (edge k at t0 + (k - 1) T): for each N, SYNC is low for
    LOW_CYCLES with N written in the middle, rises half a CK before edge `start`, and falls inside
    the third high phase, after three FCLK rises."""
    T = 1e-9 / f_ghz
    segs, k = [], 1
    for n in ns:
        start = k + LOW_CYCLES
        fall = start + 3 * n + n // 4
        segs.append(dict(n=n, write=k + LOW_CYCLES // 2, start=start, fall=fall))
        k = fall
    return dict(T=T, t0=1e-9, segs=segs, k_stop=k + LOW_CYCLES)


def deck_text(header, netlist, f_ghz, ns, vdd):
    """Dividers N = ns in sequence on one divider and one prescaler, on a CK net driven as on the
    chip."""
    p = plan(f_ghz, ns)
    T, t0 = p["T"], p["t0"]
    at = lambda k: t0 + (k - 1) * T - SYNC_LEAD * T
    tr = 30e-12
    syncb, bits = [f"0 {vdd}"], [[f"0 {vdd * b}"] for b in nbits(ns[0])]
    for sg in p["segs"]:
        syncb += [f"{at(sg['start']):.6e} {vdd}", f"{at(sg['start']) + tr:.6e} 0",
                  f"{at(sg['fall']):.6e} 0", f"{at(sg['fall']) + tr:.6e} {vdd}"]
        if sg is not p["segs"][0]:
            for k, b in enumerate(nbits(sg["n"])):
                bits[k] += [f"{at(sg['write']):.6e} {bits[k][-1].split()[1]}",
                            f"{at(sg['write']) + tr:.6e} {vdd * b}"]
    ck = (f"pulse(0 {vdd} {t0 - T_EDGE / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
          f"{T / 2 - T_EDGE:.6e} {T:.6e})")
    lines = [f"* divider N = {ns} and prescaler at CK = {f_ghz} GHz (benches/measure/div.py)",
             f".include {header}", f".include {netlist}", STAND_INS,
             "VDD vdd 0 {vdd}", "VDIV vdiv 0 {vdd}", "VPSC vpsc 0 {vdd}",
             f"VSB syncb 0 pwl({' '.join(syncb)})", "XSYNC syncb sync vdd 0 logicinv"]
    for k, pts in enumerate(bits):
        lines += [f"VN{k} ns{k} 0 pwl({' '.join(pts)})", f"RN{k} ns{k} nb{k} {R_LOGIC:g}"]
    lines += [f"VCK cki 0 {ck}", "XCKB cki ck vdd 0 ckbuf", f"CCLK ck 0 {C_CLK_OUT:.3e}",
              "VAD ck ckd 0", "VAP ck ckp 0",
              "XD ckd nb0 nb1 nb2 nb3 nb4 sync fclk vdiv 0 divider",
              "XP ckp sync psc vpsc 0 prescaler",
              "XRF fclk vdd 0 clkroot", f"CWF fclk 0 {C_WIRE:.3e}", "XDG fclk vdd 0 detgates",
              "XRP psc vdd 0 clkroot", f"CWP psc 0 {C_WIRE:.3e}"]
    tstop = t0 + p["k_stop"] * T
    save = "v(ck) v(sync) v(fclk) v(psc) i(VDIV) i(VPSC) i(VAD) i(VAP)"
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


def run_deck(workdir, name, text, want=("time",)):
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
    data = read_raw(raw)
    missing = [w for w in want if w.lower() not in data]
    if missing:
        raise SimError(f"{deck}: {len(missing)} vectors missing, {missing[0]} first")
    return data


def segments(d, vdd, ns):
    """The measured segments: for each N, the index (into the CK pin's rising edges) of edge 1,
    the first after SYNC rises, SYNC's fall, and the next SYNC rise (or the end)."""
    t = d["time"]
    ek = crossings(t, d["v(ck)"], vdd / 2)
    rises = crossings(t, d["v(sync)"], vdd / 2)
    falls = crossings(t, d["v(sync)"], vdd / 2, False)
    if len(rises) != len(ns) or len(falls) != len(ns):
        raise SimError(f"SYNC rose {len(rises)} and fell {len(falls)} times, not {len(ns)}")
    out = []
    for i, n in enumerate(ns):
        k1 = int(np.searchsorted(ek, rises[i]))
        if k1 + 3 * n >= len(ek):
            raise SimError(f"CK stopped within segment N = {n}")
        out.append(dict(n=n, k1=k1, t_fall=float(falls[i]),
                        t_next=float(rises[i + 1]) if i + 1 < len(ns) else float(t[-1])))
    return ek, out


def edge_time(t, v, vdd, rising):
    """20-80 % transition times of every edge of v (rising or falling), in s."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    a = crossings(t, v, lo if rising else hi, rising)
    b = crossings(t, v, hi if rising else lo, rising)
    return [float(y - x) for x in a for y in b[(b > x)][:1]]


def check_fclk(d, vdd, ek, sg):
    """The divider's checks in one segment: (list of failures, figures)."""
    t, v = d["time"], d["v(fclk)"]
    n, k1 = sg["n"], sg["k1"]
    T = float(np.median(np.diff(ek)))
    half = vdd / 2
    m = n // 2
    fails, fig = [], {}
    rises = crossings(t, v, half, True)
    falls = crossings(t, v, half, False)
    seg_r = rises[(rises > ek[k1]) & (rises < sg["t_fall"])]
    seg_f = falls[(falls > ek[k1]) & (falls < sg["t_fall"])]
    # held low from two CK edges after SYNC falls (and tcq) to the next start
    i_f = int(np.searchsorted(ek, sg["t_fall"]))
    clear = ek[min(i_f + 1, len(ek) - 1)] + T / 2
    t_next = ek[int(np.searchsorted(ek, sg["t_next"]))] if sg["t_next"] < t[-1] else t[-1]
    if np.any((rises > clear) & (rises < t_next)) or np.any((v > half) & (t > clear) & (t < t_next)):
        fails.append("FCLK not low while SYNC low")
    if len(seg_r) < 3:
        return fails + [f"{len(seg_r)} FCLK rises after SYNC, not 3"], fig
    e_n = ek[k1 + n - 1]
    if not (e_n < seg_r[0] < e_n + 0.75 * T):
        fails.append(f"first rise at {(seg_r[0] - ek[k1]) / T + 1:.2f} CK edges, not after edge {n}")
    fig["tcq"] = seg_r[0] - e_n
    per = np.diff(seg_r)
    if np.any(np.abs(per - n * T) > T / 4):
        fails.append(f"period {np.round(per / T, 2).tolist()} CK, not {n}")
    highs = np.array([seg_f[seg_f > r][0] - r for r in seg_r if np.any(seg_f > r)])
    if len(highs) < 2 or np.any(np.abs(highs - m * T) > T / 4):
        fails.append(f"high {np.round(highs / T, 2).tolist()} CK, not {m}")
    # excursions from the rail between edges
    dips = []
    for r in seg_r:
        f_after = seg_f[seg_f > r]
        w = (t > r + T / 2) & (t < (f_after[0] if len(f_after) else sg["t_fall"]) - T / 2)
        if np.any(w):
            dips.append(vdd - v[w].min())
    for fl in seg_f:
        r_after = seg_r[seg_r > fl]
        w = (t > fl + T / 2) & (t < (r_after[0] if len(r_after) else sg["t_fall"]) - T / 2)
        if np.any(w):
            dips.append(v[w].max())
    fig["dip"] = max(dips) if dips else 0.0
    if fig["dip"] > vdd / 4:
        fails.append(f"FCLK dip {fig['dip']:.2f} V")
    w = (t > ek[k1]) & (t < sg["t_fall"])
    fig["edge"] = max(edge_time(t[w], v[w], vdd, True) + edge_time(t[w], v[w], vdd, False) or [np.inf])
    return fails, fig


def check_psc(d, vdd, ek, sg):
    t, v = d["time"], d["v(psc)"]
    T = float(np.median(np.diff(ek)))
    fails = []
    r = crossings(t, v, vdd / 2, True)
    i_f = int(np.searchsorted(ek, sg["t_fall"]))
    clear = ek[min(i_f + 4, len(ek) - 1)]
    t_next = ek[int(np.searchsorted(ek, sg["t_next"]))] if sg["t_next"] < t[-1] else t[-1]
    if np.any((r > clear) & (r < t_next)) or np.any((v > vdd / 2) & (t > clear) & (t < t_next)):
        fails.append("PSC not low while RSTB low")
    seg = r[(r > ek[sg["k1"]]) & (r < sg["t_fall"])]
    per = np.diff(seg)
    if len(per) < 2 or np.any(np.abs(per - 8 * T) > T / 4):
        fails.append(f"PSC period {np.round(per / T, 2).tolist()} CK, not 8")
    w = (t > ek[sg["k1"]]) & (t < sg["t_fall"])
    edge = max(edge_time(t[w], v[w], vdd, True) + edge_time(t[w], v[w], vdd, False) or [np.inf])
    return fails, edge


def window_mean(d, name, t_a, t_b):
    t = d["time"]
    w = (t >= t_a) & (t <= t_b)
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    return float(integ(d[name][w], t[w]) / (t_b - t_a))


def power_and_charge(d, vdd, ek, sg):
    """Divider and prescaler supply power over two FCLK periods of the segment (N = 16: four
    PSC periods), and the charge both CK pins draw per cycle / VDD."""
    n = sg["n"]
    k_a = sg["k1"] + n + 2
    t_a, t_b = ek[k_a], ek[k_a + 2 * n]
    p_div = -window_mean(d, "i(vdiv)", t_a, t_b) * vdd
    p_psc = -window_mean(d, "i(vpsc)", t_a, t_b) * vdd
    t = d["time"]
    w = (t >= t_a) & (t <= t_b)
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    q = sum(float(integ(np.clip(d[a][w], 0, None), t[w])) for a in ("i(vad)", "i(vap)"))
    return p_div * 1e3, p_psc * 1e3, q / (2 * n) / vdd * 1e15


WANT = ("time", "v(ck)", "v(sync)", "v(fclk)", "v(psc)", "i(vdiv)", "i(vpsc)", "i(vad)", "i(vap)")


def measure(header, netlist, workdir, corner, jobs=2):
    """The record, in two passes: the range (0.3, 0.8 GHz and F_RANGE, every N), then the
    ladder for f_max above F_RANGE if it works and below it if not."""
    vdd = VDD[corner]
    os.makedirs(workdir, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    rec = {"corner": corner, "ok": {}, "failures": []}
    figs = {}

    def run(points):
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as ex:
            futs = {f: ex.submit(run_deck, workdir, f"f{f:g}",
                                 deck_text(header, netlist, f, ns, vdd)[0], WANT)
                    for f, ns in points}
            return {f: fu.result() for f, fu in futs.items()}

    def judge(points, data):
        works = {}
        for f, ns in points:
            d = data[f]
            ek, segs = segments(d, vdd, ns)
            ok_f, psc_ok = {}, True
            for sg in segs:
                n = sg["n"]
                fails, fig = check_fclk(d, vdd, ek, sg)
                pf, pe = check_psc(d, vdd, ek, sg)
                figs[(f, n)] = dict(fig, psc_edge=pe, n_fail=len(fails) + len(pf))
                ok_f[str(n)] = 0 if fails else 1
                psc_ok &= not pf
                rec["failures"] += [f"{f:g} GHz N={n}: {x}" for x in fails]
                rec["failures"] += [f"{f:g} GHz prescaler, segment N={n}: {x}" for x in pf]
            ok_f["psc"] = int(psc_ok)
            rec["ok"][f"{f:g}"] = ok_f
            works[f] = all(ok_f.values())
            if f == F_MID:
                rec["p_div_mw"], rec["p_psc_mw"], rec["ck_cin_ff"] = power_and_charge(
                    d, vdd, ek, next(sg for sg in segs if sg["n"] == 16))
        return works

    range_pts = [(F_LOW, N_ALL), (F_MID, N_ALL), (F_RANGE, N_ALL)]
    works = judge(range_pts, run(range_pts))
    ladder = LADDER_UP if works[F_RANGE] else LADDER_DOWN
    ladder_pts = [(round(F_RANGE * k, 3), N_FAST) for k in ladder]
    works.update(judge(ladder_pts, run(ladder_pts)))

    in_range = [k for k in figs if k[0] in (F_LOW, F_MID, F_RANGE)]
    rec["div_fail_count"] = sum(figs[k]["n_fail"] for k in in_range)
    rec["div_ok"] = 1 if rec["div_fail_count"] == 0 else 0
    f_max = 0.0
    for f in sorted(works):
        if not works[f]:
            break
        f_max = f
    rec["f_max_ghz"] = f_max
    tcq = [figs[(F_RANGE, n)]["tcq"] for n in N_ALL if figs[(F_RANGE, n)]["n_fail"] == 0]
    rec["tcq_fclk_ps"] = max(tcq) * 1e12 if tcq else float("nan")
    dips = [figs[k]["dip"] for k in in_range if figs[k]["n_fail"] == 0]
    rec["fclk_dip_v"] = max(dips) if dips else float("nan")
    rec["fclk_edge_ps"] = max(figs[(F_MID, n)].get("edge", np.inf) for n in N_ALL) * 1e12
    rec["psc_edge_ps"] = max(figs[(F_MID, n)]["psc_edge"] for n in N_ALL) * 1e12
    return rec


def sync_sweep(header, netlist, workdir, corner, n, f_ghz, offsets_ps):
    """SYNC setup: one divider per offset, each on a CK buffer copy of its own, SYNC crossing
    VDD/2 offset_ps before the CK pin's edge k0 (the offsets are set from a first run that
    measures the buffer's and the logic inverter's delays).

    Returns [(offset_ps, first rise counted from edge k0 = 1, periods in CK, highs in CK)]. A
    correct divider starts on edge N (SYNC early enough) or N + 1 (too late for edge k0), and runs
    correctly either way.
    """
    vdd = VDD[corner]
    T = 1e-9 / f_ghz
    t0, k0 = 1e-9, 4
    ek0 = t0 + (k0 - 1) * T
    tr = 30e-12

    def deck(skew):
        L = [f"* SYNC setup sweep, N = {n}, CK = {f_ghz} GHz (benches/measure/div.py)",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             STAND_INS, "VDD vdd 0 {vdd}",
             f"VCK cki 0 pulse(0 {vdd} {t0 - T_EDGE / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} "
             f"{T / 2 - T_EDGE:.6e} {T:.6e})"]
        L += [f"XNB{k} {'0' if b else 'vdd'} nb{k} vdd 0 logicinv" for k, b in enumerate(nbits(n))]
        save = ["v(ck0)", "v(s0)"]
        for i, o in enumerate(offsets_ps):
            ts = ek0 - o * 1e-12 - skew
            L += [f"VS{i} sb{i} 0 pwl(0 {vdd} {ts:.6e} {vdd} {ts + tr:.6e} 0)",
                  f"XS{i} sb{i} s{i} vdd 0 logicinv",
                  f"XCB{i} cki ck{i} vdd 0 ckbuf", f"CC{i} ck{i} 0 {C_CLK_OUT:.3e}",
                  f"X{i} ck{i} nb0 nb1 nb2 nb3 nb4 s{i} f{i} vdd 0 divider",
                  f"XR{i} f{i} vdd 0 clkroot", f"CW{i} f{i} 0 {C_WIRE:.3e}",
                  f"XG{i} f{i} vdd 0 detgates"]
            save.append(f"v(f{i})")
        L += [".options method=trap", f".tran {T / 40:.4e} {t0 + (k0 + 4 * n) * T:.6e} 0 {T / 40:.4e}",
              ".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(save)}", "run",
              f"write out.raw {' '.join(save)}", ".endc", ".end"]
        return "\n".join(L) + "\n"

    # the buffer and the inverter delay the pins' edges unequally: the first run measures the
    # skew of SYNC's crossing against the CK pin's edge k0, the second removes it
    skew = 0.0
    for attempt in range(2):
        d = run_deck(workdir, f"sync_n{n}_f{f_ghz:g}", deck(skew), ["time", "v(ck0)", "v(s0)"])
        t = d["time"]
        ek = crossings(t, d["v(ck0)"], vdd / 2)
        e_k0 = ek[np.argmin(np.abs(ek - ek0))]
        lead = e_k0 - crossings(t, d["v(s0)"], vdd / 2)[0]
        skew += offsets_ps[0] * 1e-12 - lead
    out = []
    for i, o in enumerate(offsets_ps):
        r = crossings(t, d[f"v(f{i})"], vdd / 2)
        fl = crossings(t, d[f"v(f{i})"], vdd / 2, False)
        first = int(np.searchsorted(ek, r[0]) - np.searchsorted(ek, e_k0)) if len(r) else -1
        highs = [float(np.round((fl[fl > x][0] - x) / T, 2)) for x in r if np.any(fl > x)]
        out.append((o, first, np.round(np.diff(r) / T, 2).tolist(), highs))
    return out


PARAMS = ("cgg", "cdd", "css", "capbd", "capbs", "cgdo", "cgso")


def wire_loads(header, netlist, workdir):
    """Each internal net's device capacitance (gate: cgg + cgso + cgdo; drain: cdd + cgdo + capbd;
    source: css + cgso + capbs), time-averaged over 32 CK cycles of a running divider (N = 16)
    and prescaler at 0.8 GHz, the cells' own wire loads left out. Returns {cell: {net: fF}}."""
    bare = os.path.join(workdir, "cells_bare.spice")
    cells = {}
    with open(netlist) as f, open(bare, "w") as g:
        cell = None
        for line in f:
            tok = line.split()
            if tok[:1] == [".subckt"]:
                cell, cells[tok[1]] = tok[1], {"ports": tok[2:], "fets": []}
            elif cell and re.match(r"^X\S+ .*sky130_fd_pr__[np]fet", line):
                cells[cell]["fets"].append(tok[:6])
            elif cell and tok[:1] and tok[0].startswith("Cw"):
                line = "* " + line
            g.write(line)
    text, p = deck_text(os.path.abspath(header), bare, F_MID, [16], VDD["tt"])
    inst = {"divider": "xd", "prescaler": "xp"}
    vec = lambda x, name, model, q: f"@m.{x}.{name.lower()}.m{model}[{q}]"
    vecs = [vec(x, f[0], f[5], q) for cell, x in inst.items() for f in cells[cell]["fets"]
            for q in PARAMS]
    # too many vectors for one line: save them in chunks and write the whole plot
    chunks = [" ".join(vecs[i:i + 100]) for i in range(0, len(vecs), 100)]
    text = text.replace("save v(ck)", "".join(f"save {c}\n" for c in chunks) + "save v(ck)")
    text = re.sub(r"write out.raw .*", "write out.raw", text)
    d = run_deck(workdir, "wire_loads", text, ["time", "v(ck)"] + vecs)
    t = d["time"]
    ek, segs = segments(d, VDD["tt"], [16])
    t_a, t_b = ek[segs[0]["k1"] + 18], ek[segs[0]["k1"] + 50]
    out = {}
    for cell, x in inst.items():
        net_c = {}
        for name, dn, gn, sn, bn, model in cells[cell]["fets"]:
            c = {q: window_mean(d, vec(x, name, model, q), t_a, t_b) for q in PARAMS}
            for net, val in ((gn, c["cgg"] + c["cgso"] + c["cgdo"]),
                             (dn, c["cdd"] + c["cgdo"] + c["capbd"]),
                             (sn, c["css"] + c["cgso"] + c["capbs"])):
                net_c[net] = net_c.get(net, 0.0) + val * 1e15
        ports = set(cells[cell]["ports"]) | {"VDD", "VSS"}
        out[cell] = {k: v for k, v in net_c.items() if k not in ports}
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
                    help="instead: SYNC setup sweep for this N")
    ap.add_argument("--offsets", default="0,40,80,120,160,200,240",
                    help="SYNC lead before the CK edge, ps (with --sync-sweep)")
    ap.add_argument("--f-ghz", type=float, default=F_RANGE, help="CK of the SYNC sweep, GHz")
    ap.add_argument("--wire-loads", action="store_true",
                    help="instead: each internal net's device capacitance at tt, and 0.55 x it")
    a = ap.parse_args()
    t_start = time.time()
    corner = "tt" if a.wire_loads else a.corner
    sub = corner if a.mismatch is None else f"{corner}_mm{a.mismatch}"
    wd = os.path.abspath(os.path.join(a.dir, sub))
    os.makedirs(wd, exist_ok=True)
    header = corners.write_header(corner, os.path.join(wd, "header.spice"),
                                  seed=a.mismatch or 1, mismatch=a.mismatch is not None)
    netlist = corners.write_netlist(["divider", "prescaler"], os.path.join(wd, "cells.spice"), ROOT)
    if a.wire_loads:
        for cell, nets in wire_loads(header, netlist, wd).items():
            for net, c in sorted(nets.items()):
                print(f"{cell:9s} {net:6s} device {c:6.2f} fF  wire load {0.55 * c:5.2f} fF")
        print(f"wall time = {time.time() - t_start:.0f} s")
        return 0
    if a.sync_sweep is not None:
        offs = [float(x) for x in a.offsets.split(",")]
        n = a.sync_sweep
        for o, first, per, hi in sync_sweep(header, netlist, wd, corner, n, a.f_ghz, offs):
            ok = first in (n, n + 1) and all(abs(p - n) < 0.25 for p in per) and len(per) >= 2 \
                and all(abs(h - n // 2) < 0.25 for h in hi)
            print(f"sync lead {o:g} ps: first rise on CK edge {first}, periods {per}, "
                  f"high {hi} -> {'ok' if ok else 'FAIL'}")
        print(f"wall time = {time.time() - t_start:.0f} s")
        return 0
    rec = measure(header, netlist, wd, corner, jobs=a.jobs)
    with open(a.out or os.path.join(wd, "div.json"), "w") as f:
        json.dump(rec, f, indent=1)
    for k in ("div_ok", "div_fail_count", "f_max_ghz", "p_div_mw", "p_psc_mw", "ck_cin_ff",
              "tcq_fclk_ps", "fclk_dip_v", "fclk_edge_ps", "psc_edge_ps"):
        v = rec[k]
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for x in rec["failures"][:40]:
        print("FAIL", x)
    print(f"wall time = {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
