"""Noise measurement: the ring's jitter, the DCR's and PROP legs' noise on VR, the reference
buffer's and the detector's added jitter, in transistors at one corner.

measure(header, netlist, workdir, corner, jobs=2) runs plain ngspice decks that .include the
corner header and the leaf-cell netlist (ring, dcr, refbuf, pfd, arbiter) and returns a record:

  band, code, f_mhz      the point that gives 800 MHz at this corner, found by this bench's own
                         short transients (ring supplied by the DCR as in the loop; 50 steps a
                         cycle): band from the period's linearity in the band, code from two
                         codes of that band, then measured with code + 8 (and again from that
                         local slope while more than 0.5 % off)
  kvr_mhz_v, g_ring_ms   ring gain on VR and the ring's small-signal load on VR, from two codes
  isf_*                  the ring's impulse sensitivity: one transient with charge kicks of DQ_FC
                         on p0 and n0 (KICKS, alternately, each 3 cycles after the last, at phases
                         stepping through the cycle) against the same deck with zero kicks (the
                         same break points, so the same time steps up to the first kick); trap,
                         200 steps a cycle. h(phase) = crossing shift / kick charge (s/C). The six
                         other stage nodes take h of p0 or n0 shifted by their measured delay.
  s_white, s_flicker     the ring's noise at each kick's bias point: every stage node and VR held
                         at the reference run's voltages, .noise of the short-circuit current of
                         each node (white: at 100 MHz; flicker: the 1 kHz density times 1 kHz)
  ring_jit_ps            white period jitter: sum over nodes of the integral over a cycle of
                         h^2 S/2 (S one-sided, A^2/Hz)
  ring_fl_c              flicker FM: S_x(f) = ring_fl_c / f^3 (s^2/Hz), with
                         c = sum_n ((1/T) int h sqrt(K))^2 K-weighted, from the 1/f current
  dcr_*                  VR noise (.noise of v(VR) at the lock code with PROP legs on, the ring
                         replaced by its measured noiseless load), white part and 1/f part, turned
                         into period jitter and flicker FM through kvr
  jit_ps, rw_fs          the model's seeded sequences (model/run.py): jit_ps the white period
                         jitter of ring and DCR together; rw_fs the random-walk period step whose
                         1/f^4 phase noise gives, through the loop's high-pass, the same jitter
                         as the measured flicker FM (matched over 10 kHz to 25 MHz at the loop's
                         bandwidth BW_MATCH_MHZ)
  refbuf_ps, pfd_ps, arb_ps, det_ps   added jitter of the reference buffer, of one PFD side and of
                         one arbiter input (edge impulse sensitivity: kicks on each node around
                         one edge of a chain IN -> refbuf -> PFD -> arbiter, timed at the
                         arbiter's n1; .noise at each kick's bias point); det_ps = sqrt(2) x
                         (PFD side + arbiter input), the two sides alike
  wall_s

CLI: python3 benches/measure/noise.py --corner ss [--jobs 2] [--out build/noise/ss.json]
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
import corners  # noqa: E402
import osc      # noqa: E402  (DCR and ring pin helpers)
import det      # noqa: E402  (the reference pin's source and load)

F_TARGET = 800.0          # MHz
KB = 1.380649e-23
DQ_FC = 1.0               # kick charge: ~1 % of a stage node's swing charge (linear; shift ~1 ps)
KICKS = 32                # 16 on p0 and 16 on n0, interleaved in phase
KICK_GAP = 3              # cycles between kicks (the latch ring settles its amplitude in ~1)
STEPS_ISF = 200           # time steps a cycle for jitter (notes on the tools)
STEPS_F = 50              # for frequency
SETTLE_NS = 10.0          # VR settles (tau ~1 to 2 ns) before anything is read
NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
F_WHITE = 1e8             # Hz: white density read here (above the flicker corner)
F_FLICK = 1e3             # Hz: 1/f density read here
BW_MATCH_MHZ = 5.0        # loop bandwidth at which the flicker FM is matched to a random walk:
                          # the specification's largest, so that at any bandwidth it allows the
                          # model's random walk gives at least the flicker's jitter
F_LO, F_HI = 10e3, 25e6
VDD = {k: v["vdd"] for k, v in corners.CORNERS.items()}


class SimError(RuntimeError):
    pass


# --- netlist helpers ---------------------------------------------------------------------

def subckt_text(netlist, cell):
    """The text of `.subckt cell ... .ends` in the netlist, continuation lines joined."""
    lines, out, on = open(netlist).read().split("\n"), [], False
    for ln in lines:
        if re.match(rf"(?i)^\.subckt\s+{cell}\s", ln):
            on = True
        if on:
            if ln.startswith("+") and out:
                out[-1] += " " + ln[1:]
            else:
                out.append(ln)
            if re.match(r"(?i)^\.ends", ln):
                break
    if not on:
        raise SimError(f"no .subckt {cell} in {netlist}")
    return out


def probe_cell(netlist, cell, extra=None):
    """A copy of `cell` named cell_nz with internal nodes as extra ports (all when extra is
    None). Returns (text, ports, internal nodes)."""
    lines = subckt_text(netlist, cell)
    head = lines[0].split()
    ports = head[2:]
    nodes = []
    for ln in lines[1:]:
        t = ln.split(";")[0].split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        c = t[0][0].upper()
        if c == "X":
            model = next((k for k, x in enumerate(t) if "sky130_fd_pr__" in x), None)
            if model is None:
                continue
            nodes += t[1:model]
        elif c in "CRL":
            nodes += t[1:3]
    internal = []
    for n in nodes:
        if n not in ports and n.upper() not in ("VDD", "VSS", "0") and n not in internal:
            internal.append(n)
    extra = internal if extra is None else extra
    for e in extra:
        if e not in internal:
            raise SimError(f"{cell} has no internal node {e}")
    text = "\n".join([f".subckt {cell}_nz " + " ".join(ports + extra)] + lines[1:-1]
                     + [f".ends {cell}_nz"]) + "\n"
    return text, ports, extra


def run_deck(text, workdir, name, nvec):
    """Run one deck that writes `wrdata data.dat v1 .. vn`; return (t, [v1 .. vn]) as arrays."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    sp, dat, log = (os.path.join(workdir, name + x) for x in (".sp", ".dat", ".log"))
    with open(sp, "w") as f:
        f.write(text.replace("wrdata data.dat", f"wrdata {dat}"))
    if os.path.exists(dat):
        os.remove(dat)
    r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=workdir)
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(dat):
        raise SimError(f"ngspice failed on {sp} (rc {r.returncode})")
    d = np.loadtxt(dat)
    if d.ndim != 2 or d.shape[1] != 2 * nvec:
        raise SimError(f"{sp}: expected {nvec} vectors")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(nvec)]


def run_text(text, workdir, name):
    """Run a deck and return its output (raise on failure or an error line)."""
    workdir = os.path.abspath(workdir)
    sp, log = os.path.join(workdir, name + ".sp"), os.path.join(workdir, name + ".log")
    with open(sp, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=workdir)
    out = r.stdout + r.stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if re.match(r"\s*(error|fatal)\b", l, re.I)
           or "aborted" in l or "singular" in l.lower()]
    if r.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {sp}: {'; '.join(bad[:3]) or r.returncode}")
    return out


def crossings(t, v, level, rising=True):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def mean_between(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


# --- the ring and DCR as in the loop -------------------------------------------------------

def ring_deck(header, netlist, probe, band, F, tstop_ns, tmax_ns, kicks=None, save_all=False,
              P=0, bbup=0):
    """Ring (probe copy, stage nodes as ports) on the DCR at code F, an ammeter between them.
    kicks: list of (node, t_ns, q_fC) triangular current pulses 4 steps wide (q = 0 kept, so the
    reference run has the same break points)."""
    dp = osc.dcr_pins(F=int(F), dith=0, P=P, bbup=bbup)
    lines = [f"* noise bench: ring + DCR, band {band}, F {F}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             f".include {probe}",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             osc.run_rise(0.1),
             "XD " + " ".join(dp) + " vrd vdd 0 dcr",
             "Vm vrd vr 0  ; ammeter: the ring's current from the DCR",
             "XR vr " + " ".join(osc.ring_pins(band)) + " ck vdd 0 " + " ".join(NODES) + " ring_nz",
             osc.ck_load(t_sync_ns=0.1 + osc.SYNC_AFTER_RUN_NS)]
    if kicks:
        w = 4 * tmax_ns
        for node in sorted({k[0] for k in kicks}):
            pts = ["0 0"]
            for nd, tk, q in kicks:
                if nd != node:
                    continue
                ip = 2 * q * 1e-15 / (w * 1e-9)     # triangle: q = ip * w / 2
                pts += [f"{tk:.6f}n 0", f"{tk + w / 2:.6f}n {ip:.6g}", f"{tk + w:.6f}n 0"]
            lines.append(f"Ik_{node} 0 {node} pwl({' '.join(pts)})")
    vec = ["v(p3,n3)", "v(vr)", "i(vm)"] + ([f"v({n})" for n in NODES] if save_all else [])
    lines += [f".tran {tmax_ns:.5g}n {tstop_ns:.5g}n", ".control", "set num_threads=1",
              "option method=trap", "option klu", "run", "wrdata data.dat " + " ".join(vec),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vec)


def freq_job(job):
    """f, mean VR and mean ring current at (band, F): 10 cycles after SETTLE_NS."""
    header, netlist, probe, wd, band, F, f_guess = job
    T = 1e3 / f_guess
    for attempt in range(3):
        tstop = 0.15 + SETTLE_NS + 12.5 * T * 1.1
        text, nv = ring_deck(header, netlist, probe, band, F, tstop, T / STEPS_F)
        t, (vd, vr, im) = run_deck(text, wd, f"f_b{band:02d}_F{F:03d}", nv)
        tc = crossings(t, vd, 0.0)
        tc = tc[tc > (0.15 + SETTLE_NS) * 1e-9]
        if len(tc) >= 11:
            break
        if len(tc) < 2:
            raise SimError(f"band {band} F {F}: the ring does not run")
        T = (tc[-1] - tc[0]) / (len(tc) - 1) * 1e9 * 1.15
    else:
        raise SimError(f"band {band} F {F}: too few cycles")
    tc = tc[-11:]
    per = (tc[-1] - tc[0]) / 10
    return dict(band=band, F=F, f_mhz=1e-6 / per, vr=mean_between(t, vr, tc[0], tc[-1]),
                i_ma=mean_between(t, im, tc[0], tc[-1]) * 1e3)


def find_800(pool, header, netlist, probe, wd):
    """Band and code for F_TARGET: the period is linear in the band (capacitive bands)."""
    a, b = pool.map(freq_job, [(header, netlist, probe, wd, 15, 128, 900.0),
                               (header, netlist, probe, wd, 0, 128, 450.0)])
    T15, T0 = 1 / a["f_mhz"], 1 / b["f_mhz"]
    bx = (1 / F_TARGET - T0) / (T15 - T0) * 15
    band = int(min(15, max(0, round(bx))))
    fb = 1 / (T0 + (T15 - T0) * band / 15)
    p = list(pool.map(freq_job, [(header, netlist, probe, wd, band, 96, fb),
                                 (header, netlist, probe, wd, band, 160, fb)]))
    for _ in range(3):
        slope = (p[1]["f_mhz"] - p[0]["f_mhz"]) / (p[1]["F"] - p[0]["F"])
        F = int(round(p[0]["F"] + (F_TARGET - p[0]["f_mhz"]) / slope))
        if 8 <= F <= 247:
            break
        # outside this band's fine range: the next band towards the target
        band = band + (1 if F > 247 else -1)
        if not 0 <= band <= 15:
            raise SimError(f"{F_TARGET} MHz is outside the ring's range at this corner")
        fb = 1 / (T0 + (T15 - T0) * band / 15)
        p = list(pool.map(freq_job, [(header, netlist, probe, wd, band, 96, fb),
                                     (header, netlist, probe, wd, band, 160, fb)]))
    else:
        raise SimError("no band puts 800 MHz inside its fine range")
    F = min(247, max(8, F))
    q = list(pool.map(freq_job, [(header, netlist, probe, wd, band, F, F_TARGET),
                                 (header, netlist, probe, wd, band, F + 8, F_TARGET)]))
    for _ in range(2):
        # the fine curve bends: once more from the local slope when more than 0.5 % off
        if abs(q[0]["f_mhz"] / F_TARGET - 1) <= 0.005:
            break
        slope = (q[1]["f_mhz"] - q[0]["f_mhz"]) / 8
        F = int(min(247, max(8, round(F + (F_TARGET - q[0]["f_mhz"]) / slope))))
        q = list(pool.map(freq_job, [(header, netlist, probe, wd, band, F, F_TARGET),
                                     (header, netlist, probe, wd, band, F + 8, F_TARGET)]))
    kvr = (q[1]["f_mhz"] - q[0]["f_mhz"]) / (q[1]["vr"] - q[0]["vr"])        # MHz/V
    g_ring = (q[1]["i_ma"] - q[0]["i_ma"]) / (q[1]["vr"] - q[0]["vr"])        # mS (dI/dVR)
    kf = (q[1]["f_mhz"] - q[0]["f_mhz"]) / 8 / q[0]["f_mhz"] * 100             # % of f a code
    return dict(band=band, code=F, f_mhz=q[0]["f_mhz"], vr=q[0]["vr"], i_ring_ma=q[0]["i_ma"],
                kvr_mhz_v=kvr, g_ring_ms=g_ring, kf_pct=kf, pts=[a, b] + p + q)


# --- impulse sensitivity of the ring ---------------------------------------------------------

def isf_job(job):
    header, netlist, probe, wd, band, F, f_mhz, q_fc, name = job
    T = 1e3 / f_mhz
    tmax = T / STEPS_ISF
    t_first = 0.15 + SETTLE_NS + 4 * T
    kicks = []
    for k in range(KICKS):
        node = "p0" if k % 2 == 0 else "n0"
        ph = (k // 2) / (KICKS // 2) + (k % 2) / KICKS
        kicks.append((node, t_first + k * KICK_GAP * T + ph * T, q_fc))
    tstop = kicks[-1][1] + (KICK_GAP + 0.5) * T
    text, nv = ring_deck(header, netlist, probe, band, F, tstop, tmax, kicks=kicks,
                         save_all=(q_fc == 0))
    t, vals = run_deck(text, wd, name, nv)
    return dict(t=t, vals=vals, kicks=kicks, T=T * 1e-9)


def ring_isf(ref, kick):
    """h(phase) of p0 and n0 (s/C), and the bias points (node voltages at each kick)."""
    tr = crossings(ref["t"], ref["vals"][0], 0.0)
    tk = crossings(kick["t"], kick["vals"][0], 0.0)
    T = float(np.median(np.diff(tr[-20:])))
    n = min(len(tr), len(tk))
    tr, tk = tr[:n], tk[:n]
    d = tk - tr
    out = []
    first = kick["kicks"][0][1] * 1e-9
    pre = d[tr < first]
    noise_floor = float(np.max(np.abs(pre))) if len(pre) else 0.0
    for k, (node, tkick, q) in enumerate(kick["kicks"]):
        t0 = tkick * 1e-9
        t1 = kick["kicks"][k + 1][1] * 1e-9 if k + 1 < len(kick["kicks"]) else tr[-1] + 1e-12
        before = np.nonzero(tr < t0)[0]
        after = np.nonzero(tr < t1)[0]
        if not len(before) or not len(after) or after[-1] <= before[-1] + 1:
            raise SimError("isf: no crossing between kicks")
        shift = d[after[-1]] - d[before[-1]]
        # the amplitude has settled: the crossing before the last agrees
        settle = abs((d[after[-1]] - d[after[-1] - 1]))
        ph = ((t0 - tr[before[-1]]) / T) % 1.0
        bias = {nd: float(np.interp(t0, ref["t"], ref["vals"][3 + j])) for j, nd in enumerate(NODES)}
        bias["vr"] = float(np.interp(t0, ref["t"], ref["vals"][1]))
        out.append(dict(node=node, phase=ph, h=shift / (q * 1e-15), t=t0, bias=bias,
                        settle_s=settle, shift_s=shift))
    # each node's rising crossing of VR/2, as a phase after p3 - n3's (for the shifts)
    vr_mean = float(np.mean(ref["vals"][1][ref["t"] > tr[-10]]))
    delay = {}
    for j, nd in enumerate(NODES):
        c = crossings(ref["t"], ref["vals"][3 + j], vr_mean / 2)
        c = c[c > tr[-10]]
        delay[nd] = float(np.median([((x - tr[np.searchsorted(tr, x) - 1]) / T) % 1.0 for x in c]))
    return out, T, delay, noise_floor


# --- .noise at bias points -------------------------------------------------------------------

def noise_deck(header, netlist, includes, body, held, outs, points, tag, point_outs=None):
    """One deck: for each bias point (dict node -> V), alter the holding sources and run a
    .noise of the short-circuit current of each node in outs (output v(o_node) = 1 ohm x the
    current of its holding source), or of the nodes point_outs[k] names for point k.
    Prints `NZ tag k node density...` lines (A/rtHz)."""
    lines = [f"* noise bench: short-circuit noise currents ({tag})",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    lines += [f".include {p}" for p in includes]
    lines += body
    for nd in held:
        lines.append(f"Vh_{nd} {nd} 0 dc {points[0][nd]:.6f}")
    for nd in outs:
        lines.append(f"Hs_{nd} o_{nd} 0 Vh_{nd} 1")
    lines += [".control", "set num_threads=1"]
    plot = 0
    for k, pt in enumerate(points):
        for nd in held:
            lines.append(f"alter @vh_{nd}[dc] = {pt[nd]:.6f}")
        for nd in (outs if point_outs is None else point_outs[k]):
            lines.append(f"noise v(o_{nd}) vsrc dec 1 {F_FLICK:g} {F_WHITE:g}")
            plot += 2
            lines += [f"setplot noise{plot - 1}", "let a = onoise_spectrum",
                      f"echo NZ {tag} {k} {nd} $&a"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_job(job):
    header, netlist, includes, body, held, outs, points, tag, wd = job[:9]
    point_outs = job[9] if len(job) > 9 else None
    out = run_text(noise_deck(header, netlist, includes, body, held, outs, points, tag,
                              point_outs), wd, f"noise_{tag}")
    res = {}
    for ln in out.splitlines():
        if ln.startswith("NZ "):
            v = ln.split()
            dens = [float(x) for x in v[4:]]
            res[(int(v[2]), v[3])] = (dens[0] ** 2, dens[-1] ** 2)   # A^2/Hz at F_FLICK, F_WHITE
    want = len(points) * len(outs) if point_outs is None else sum(len(o) for o in point_outs)
    if len(res) != want:
        raise SimError(f"noise {tag}: {len(res)} of {want} densities")
    return res


def ring_noise_jobs(header, netlist, probe, wd, band, vdd, pts, chunks):
    body = ["Vdd vdd 0 {vdd}", "Vsrc vsrc 0 dc 0 ac 1  ; the .noise input (unused)",
            osc.logic_drive("run", [(0, 1), (1, 1)]),
            "XR vr " + " ".join(osc.ring_pins(band)) + " ck vdd 0 " + " ".join(NODES) + " ring_nz",
            osc.ck_load("held")]   # bias points are DC: the dividers cannot run there
    held = NODES + ["vr"]
    jobs = []
    for c in range(chunks):
        sub = pts[c::chunks]
        jobs.append((header, netlist, [probe], body, held, NODES, sub, f"ring{c}", wd))
    return jobs


# --- DCR noise ---------------------------------------------------------------------------------

def dcr_noise(header, netlist, wd, pt, p_word):
    """.noise of v(VR): the DCR at the lock code with the PROP legs on (BBUP high, word p_word),
    the ring replaced by its measured small-signal load (noiseless G and I sources)."""
    g = pt["g_ring_ms"] * 1e-3
    i0 = pt["i_ring_ma"] * 1e-3 - g * pt["vr"]
    dp = osc.dcr_pins(F=int(pt["code"]), dith=0, P=p_word, bbup=1)
    text = "\n".join([
        "* noise bench: VR noise of the DCR at the lock code",
        f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 dc {vdd} ac 1", "Ven en 0 {vdd}",
        "XD " + " ".join(dp) + " vr vdd 0 dcr",
        f"Gring vr 0 vr 0 {g:.6g}  ; the ring's dI/dVR, noiseless",
        f"Iring vr 0 dc {i0:.6g}    ; with this, the ring's mean current at the lock point",
        ".control", "set num_threads=1", "op", "print v(vr)",
        "noise v(vr) vdd dec 10 1k 10g", "setplot noise1", "let a = onoise_spectrum",
        "let f = frequency", "echo NZF $&f", "echo NZV $&a", ".endc", ".end"]) + "\n"
    out = run_text(text, wd, "dcr_noise")
    f = v = None
    vr = None
    for ln in out.splitlines():
        if ln.startswith("NZF"):
            f = np.array([float(x) for x in ln.split()[1:]])
        elif ln.startswith("NZV"):
            v = np.array([float(x) for x in ln.split()[1:]])
        m = re.match(r"\s*v\(vr\)\s*=\s*(\S+)", ln)
        if m:
            vr = float(m.group(1))
    if f is None or v is None or len(f) != len(v):
        raise SimError("dcr noise: no spectrum")
    return f, v ** 2, vr


# --- detector chain: refbuf -> PFD -> arbiter ------------------------------------------------

CHAIN_KICK = [("rb_xs", "refbuf"), ("ref", "refbuf"), ("pf_au", "pfd"), ("pf_bu", "pfd"),
              ("pf_bu1", "pfd"), ("up", "pfd"), ("ar_n1", "arbiter"), ("ar_na", "arbiter")]
CHAIN_EDGES = 16
CHAIN_PER_NS = 4.0
DQ_CHAIN_FC = 0.05        # the chain's nodes hold 2 to 10 fF: 5 to 25 mV a kick (linear)
CHAIN_LEAD_NS = 0.25      # kicks start this long before a node first moves (it is sensitive
                          # as soon as the device that holds it lets go)
CHAIN_EDGE_NS = 2.0       # the reference pin's slowest edge (architecture, refbuf row)
CHAIN_TMAX_PS = 3.0       # kicks 12 ps wide against 30 to 100 ps transitions


def chain_parts(netlist, wd):
    rb, rbp, rbi = probe_cell(netlist, "refbuf")
    pf, pfp, pfi = probe_cell(netlist, "pfd")
    ar, arp, ari = probe_cell(netlist, "arbiter")
    path = os.path.join(wd, "chain_probe.spice")
    with open(path, "w") as f:
        f.write(rb + pf + ar)
    inst = ["Xrb in ref vdd 0 " + " ".join("rb_" + n for n in rbi) + " refbuf_nz",
            "Xpf ref fb rstb up dn vdd 0 " + " ".join("pf_" + n for n in pfi) + " pfd_nz",
            "Xar up dn bbup bbdn vdd 0 " + " ".join("ar_" + n for n in ari) + " arbiter_nz"]
    nodes = (["in", "ref", "fb", "up", "dn", "bbup", "bbdn"] + ["rb_" + n for n in rbi]
             + ["pf_" + n for n in pfi] + ["ar_" + n for n in ari])
    return path, inst, nodes


def chain_job(job):
    """One chain transient: IN edges every CHAIN_PER_NS, FB ~300 ps after REF (the arbiter says
    UP: its UP side's delay is timed); the kick (node, offsets) on each edge, or none."""
    header, netlist, wd, probe, inst, nodes, node, offs, q_fc, name, save = job
    per, er = CHAIN_PER_NS, CHAIN_EDGE_NS
    w = 4 * CHAIN_TMAX_PS * 1e-3
    t_in = [2.0 + k * per for k in range(CHAIN_EDGES)]
    lines = [f"* noise bench: refbuf -> PFD -> arbiter, kicks on {node}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             f".include {probe}", "Vdd vdd 0 {vdd}", "Vrstb rstb 0 {vdd}",
             f"Vin ins 0 pulse(0 {{vdd}} 2n {er}n 0.2n {per - er - 1.2}n {per}n)",
             f"Rin ins in {det.REF_IN_SOURCE}",
             # FB: ~300 ps after REF's 50 % (refbuf delay ~0.25 to 0.35 ns after IN's 50 %), from
             # the divider's output stage
             f"Vfb fbs 0 pulse(0 {{vdd}} {2.0 + er / 2 + 0.3 + 0.3 - 0.05}n 100p 100p {per / 2 - 0.1}n {per}n)",
             "Rfb fbs fb 500",
             f"Cref ref 0 {det.REF_PIN_LOAD}  ; the logic's REF clock pin and its route"]
    lines += inst
    lines += ["Cu up 0 2f", "Cd dn 0 2f"]
    if node is not None:
        pts = ["0 0"]
        for k, o in enumerate(offs):
            tk = t_in[k] + o
            ip = 2 * q_fc * 1e-15 / (w * 1e-9)
            pts += [f"{tk:.6f}n 0", f"{tk + w / 2:.6f}n {ip:.6g}", f"{tk + w:.6f}n 0"]
        lines.append(f"Ik {'0' } {node} pwl({' '.join(pts)})")
    vec = ["v(ar_n1)"] + ([f"v({n})" for n in nodes] if save else [])
    lines += [f".tran {CHAIN_TMAX_PS}p {2.0 + CHAIN_EDGES * per}n 0 {CHAIN_TMAX_PS}p", ".control",
              "set num_threads=1", "option method=trap", "run",
              "wrdata data.dat " + " ".join(vec), ".endc", ".end"]
    t, vals = run_deck("\n".join(lines) + "\n", wd, name, len(vec))
    return dict(t=t, vals=vals, t_in=t_in)


# --- the record ----------------------------------------------------------------------------------

def measure(header, netlist, workdir, corner, jobs=2):
    t0 = time.time()
    wd = os.path.abspath(workdir)
    os.makedirs(wd, exist_ok=True)
    if osc.CK_CELLS_FF is None:
        osc.ck_cells(header, netlist, wd, corner)
    vdd = VDD.get(corner, 1.8)
    temp_k = corners.CORNERS.get(corner, {"temp": 27})["temp"] + 273.15
    probe_txt, _, _ = probe_cell(netlist, "ring", NODES)
    probe = os.path.join(wd, "ring_probe.spice")
    with open(probe, "w") as f:
        f.write(probe_txt)
    rec = dict(corner=corner)
    with ProcessPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        pt = find_800(pool, header, netlist, probe, wd)
        rec.update({k: v for k, v in pt.items() if k != "pts"})
        t1 = time.time()
        ref, kick = pool.map(isf_job, [
            (header, netlist, probe, wd, pt["band"], pt["code"], pt["f_mhz"], 0.0, "isf_ref"),
            (header, netlist, probe, wd, pt["band"], pt["code"], pt["f_mhz"], DQ_FC, "isf_kick")])
        rec["isf_wall_s"] = round(time.time() - t1, 1)
        isf, T, delay, floor = ring_isf(ref, kick)
        # the ring's .noise at each kick's bias point, every stage node; the DCR's in parallel
        pts = [k["bias"] for k in isf]
        nj = ring_noise_jobs(header, netlist, probe, wd, pt["band"], vdd, pts, 2)
        fut_n = [pool.submit(noise_job, j) for j in nj]
        # detector chain: reference run (all nodes saved) first
        cprobe, cinst, cnodes = chain_parts(netlist, wd)
        cref = pool.submit(chain_job, (header, netlist, wd, cprobe, cinst, cnodes, None,
                                       None, 0.0, "chain_nokick", True)).result()
        dens = {}
        for c, f in enumerate(fut_n):
            for (k, nd), v in f.result().items():
                dens[(c + len(fut_n) * k, nd)] = v       # chunk c holds points c, c + 2, ...
        # DCR at the lock code; the PROP word of the settled gain g_min (P = 2 g alpha U 16)
        fd, sv, vr_op = dcr_noise(header, netlist, wd, pt, p_word=2)
        # chain: kick windows per node from the reference run
        t = cref["t"]
        n1 = crossings(t, cref["vals"][0], vdd / 2, rising=False)
        t_in = np.array(cref["t_in"]) * 1e-9
        n1e = np.array([n1[(n1 > a)][0] for a in t_in])        # n1 falls once an edge
        cjobs = []
        offs_of = {}
        for node, cell in CHAIN_KICK:
            v = cref["vals"][1 + cnodes.index(node)]
            # from 2 % of the swing moved (before this edge's n1 fall), to that fall
            e0 = 0
            a, b = t_in[e0], n1e[e0]
            sel = (t >= a) & (t <= b)
            vv = v[sel]
            v0 = vv[0]
            moved = np.nonzero(np.abs(vv - v0) > 0.02 * vdd)[0]
            ts = t[sel][moved[0]] if len(moved) else a
            start = max(a, ts - CHAIN_LEAD_NS * 1e-9)
            offs = np.linspace(start - a, b - a, CHAIN_EDGES, endpoint=False) * 1e9
            offs_of[node] = offs
            cjobs.append((header, netlist, wd, cprobe, cinst, cnodes, node, list(offs), DQ_CHAIN_FC,
                          f"chain_{node}", False))
        ck = dict(zip([n for n, _ in CHAIN_KICK], pool.map(chain_job, cjobs)))
        # bias points of every kick, then .noise of the kicked nodes
        cpts, ckeys = [], []
        for node, _ in CHAIN_KICK:
            for k, o in enumerate(offs_of[node]):
                tk = (cref["t_in"][k] + o) * 1e-9
                cpts.append({n: float(np.interp(tk, t, cref["vals"][1 + j]))
                             for j, n in enumerate(cnodes)})
                ckeys.append((node, k))
        body = ["Vdd vdd 0 {vdd}", "Vsrc vsrc 0 dc 0 ac 1", "Vrstb rstb 0 {vdd}"] + cinst
        kicked = [n for n, _ in CHAIN_KICK]
        half = len(cpts) // 2
        # each bias point needs only its own kicked node's density
        pouts = [[key[0]] for key in ckeys]
        cn = list(pool.map(noise_job, [
            (header, netlist, [cprobe], body, cnodes, kicked, cpts[:half], "chain0", wd,
             pouts[:half]),
            (header, netlist, [cprobe], body, cnodes, kicked, cpts[half:], "chain1", wd,
             pouts[half:])]))
    cdens = {}
    for part, off in ((cn[0], 0), (cn[1], half)):
        for (k, nd), v in part.items():
            cdens[(k + off, nd)] = v
    raw = dict(rec=rec, pt=pt, isf=isf, T=T, delay=delay, floor=floor, dens=dens, fd=fd, sv=sv,
               vr_op=vr_op, n1e=n1e, t_in=t_in, offs_of=offs_of, ckeys=ckeys, cdens=cdens,
               ck={k: dict(t=v["t"], n1=v["vals"][0]) for k, v in ck.items()}, vdd=vdd,
               temp_k=temp_k, t0=t0)
    return analyse(raw)


def analyse(raw):
    """The figures from the simulations' results (measure() calls it)."""
    rec, pt, isf, T, delay, floor = (raw[k] for k in ("rec", "pt", "isf", "T", "delay", "floor"))
    dens, fd, sv, vr_op, n1e, t_in = (raw[k] for k in ("dens", "fd", "sv", "vr_op", "n1e", "t_in"))
    offs_of, ckeys, cdens, ck, vdd = (raw[k] for k in ("offs_of", "ckeys", "cdens", "ck", "vdd"))
    temp_k, t0 = raw["temp_k"], raw["t0"]

    # --- ring: white period jitter and flicker FM -------------------------------------------
    ph = {"p0": [], "n0": []}
    for k, r in enumerate(isf):
        ph[r["node"]].append((r["phase"], r["h"]))
    for nd in ph:
        ph[nd].sort()
    rec["isf_kicks"] = len(isf)
    rec["isf_floor_fs"] = round(floor * 1e15, 3)
    rec["isf_settle_fs_max"] = round(max(r["settle_s"] for r in isf) * 1e15, 3)
    rec["isf_shift_ps_max"] = round(max(abs(r["shift_s"]) for r in isf) * 1e12, 4)
    rec["T_ps"] = round(T * 1e12, 3)

    def h_of(node, phase):
        base = "p0" if node.startswith("p") else "n0"
        # node k's waveform is base's, delayed by (delay[node] - delay[base]) of a cycle
        sh = (delay[node] - delay[base]) if node[1] != "0" else 0.0
        if node[0] != base[0]:
            sh = delay[node] - delay["n0"]
        x = np.array([p for p, _ in ph[base]])
        y = np.array([h for _, h in ph[base]])
        return float(np.interp((phase - sh) % 1.0, x, y, period=1.0))

    var_w = 0.0         # s^2 a period
    fl_c = 0.0          # S_x = fl_c / f^3
    per_node = {}
    for nd in NODES:
        rows = sorted((r["phase"], k) for k, r in enumerate(isf))
        phs = np.array([p for p, _ in rows])
        hh = np.array([h_of(nd, p) for p in phs])
        sw = np.array([dens[(k, nd)][1] for _, k in rows])
        kf = np.array([dens[(k, nd)][0] * F_FLICK for _, k in rows])   # K: S = K / f
        # periodic trapezoid over one cycle (phase 0..1 -> time 0..T)
        x = np.r_[phs, phs[0] + 1.0] * T
        v = np.r_[hh ** 2 * sw / 2, hh[0] ** 2 * sw[0] / 2]
        var_n = float(np.trapezoid(v, x))
        a = np.r_[hh * np.sqrt(kf), hh[0] * np.sqrt(kf[0])]
        heff = float(np.trapezoid(a, x)) / T            # s/C x A/rtHz x rtHz
        # dx/dt = i_slow * heff (per unit sqrt(K)); S_x = heff^2 / (2 pi f)^2 / f
        fl_n = heff ** 2 / (4 * math.pi ** 2)
        var_w += var_n
        fl_c += fl_n
        per_node[nd] = dict(var_s2=var_n, fl=fl_n, h_rms=float(np.sqrt(np.mean(hh ** 2))),
                            sw_mean=float(np.mean(sw)))
    f0 = 1 / T
    rec["ring_jit_ps"] = math.sqrt(var_w) * 1e12
    rec["ring_fl_c"] = fl_c
    # L(f) of white: f0^3 sj^2 / f^2; of flicker: S_phi = (2 pi f0)^2 S_x -> L = S_phi / 2
    rec["ring_l1m_dbc"] = 10 * math.log10(f0 ** 3 * var_w / 1e12 +
                                          (2 * math.pi * f0) ** 2 * fl_c / 1e18 / 2)
    rec["ring_fc_khz"] = ((2 * math.pi * f0) ** 2 * fl_c / 2 / (f0 ** 3 * var_w)) / 1e3
    rec["ring_h_rms_ps_fc"] = {nd: round(v["h_rms"] * 1e-3, 5) for nd, v in per_node.items()}
    rec["ring_stage_delay"] = {k: round(v, 4) for k, v in delay.items()}
    rec["ring_sw_a2hz"] = {nd: v["sw_mean"] for nd, v in per_node.items()}
    # symmetry check: n0's h against p0's shifted by n0's measured delay
    rec["isf_h_pk_ps_fc"] = round(max(abs(h) for _, h in ph["p0"] + ph["n0"]) * 1e-3, 5)

    # --- DCR and PROP legs: VR noise through kvr ---------------------------------------------
    kvr = pt["kvr_mhz_v"] * 1e6            # Hz/V
    sv_w = float(np.interp(math.log10(1e7), np.log10(fd), sv))     # white region (below the
    # decap's pole the density is flat; 10 MHz is inside the band that matters)
    sv_f = float(sv[0] * fd[0])                                    # 1/f part at 1 kHz x f
    # frequency noise S_f = kvr^2 S_v; white FM: L = S_f / (2 f^2) = f0^3 sj^2 / f^2
    var_dcr = kvr ** 2 * max(sv_w - sv_f / 1e7, 0.0) / (2 * f0 ** 3)
    fl_dcr = kvr ** 2 * max(sv_f - 0.0, 0.0) / (4 * math.pi ** 2 * f0 ** 2)   # S_x = this / f^3
    rec["dcr_vr_op"] = vr_op
    rec["dcr_sv_white_nv"] = math.sqrt(sv_w) * 1e9
    rec["dcr_sv_1k_nv"] = math.sqrt(sv[0]) * 1e9
    rec["dcr_pole_mhz"] = float(fd[np.argmax(sv < sv_w / 2)] / 1e6) if np.any(sv < sv_w / 2) else -1.0
    rec["dcr_jit_ps"] = math.sqrt(var_dcr) * 1e12
    rec["dcr_fl_c"] = fl_dcr
    rec["spectrum_dcr"] = dict(f=[float(x) for x in fd], sv=[float(x) for x in sv])

    # --- the model's sequences ---------------------------------------------------------------
    jit = math.sqrt(var_w + var_dcr)
    fl_tot = fl_c + fl_dcr
    rec["jit_ps"] = jit * 1e12
    rec["rw_fs"] = rw_match(fl_tot, f0) * 1e15

    # --- detector chain ----------------------------------------------------------------------
    tr_ref = n1e
    contrib = {}
    for node, cell in CHAIN_KICK:
        r = ck[node]
        nk = crossings(r["t"], r["n1"], vdd / 2, rising=False)
        nke = np.array([nk[(nk > a)][0] for a in t_in])
        hk = (nke - tr_ref) / (DQ_CHAIN_FC * 1e-15)
        offs = offs_of[node] * 1e-9
        base = [i for i, key in enumerate(ckeys) if key[0] == node]
        sw = np.array([cdens[(i, node)][1] for i in base])
        kf = np.array([cdens[(i, node)][0] * F_FLICK for i in base])
        var = float(np.trapezoid(hk ** 2 * sw / 2, offs))
        a = float(np.trapezoid(hk * np.sqrt(kf), offs))      # x = i_slow(1/f) * a
        # flicker of the edge time, 10 kHz to 25 MHz: S_x = a^2 / f -> a^2 ln(F_HI / F_LO)
        fl = a ** 2 * math.log(F_HI / F_LO)
        contrib[node] = (cell, var, fl)
        rec[f"det_h_pk_ps_fc_{node}"] = round(float(np.max(np.abs(hk))) * 1e-3, 5)
    for cell in ("refbuf", "pfd", "arbiter"):
        v = sum(c[1] + c[2] for c in contrib.values() if c[0] == cell)
        rec[{"refbuf": "refbuf_ps", "pfd": "pfd_ps", "arbiter": "arb_ps"}[cell]] = math.sqrt(v) * 1e12
    rec["det_ps"] = math.sqrt(2) * math.sqrt(rec["pfd_ps"] ** 2 + rec["arb_ps"] ** 2)
    rec["temp_k"] = temp_k
    rec["noise_wall_s"] = round(time.time() - t0, 1)
    return rec


def rw_match(fl_c, f0, bw_hz=BW_MATCH_MHZ * 1e6):
    """Random-walk period step (s rms a period) whose phase noise, high-passed by a second-order
    loop at bw_hz, integrates over F_LO..F_HI to the same jitter as the flicker FM S_x = c/f^3.
    Random walk of the period: S_x = f0^3 sw^2 / ((2 pi f)^4) x ... (see docs/noise.md)."""
    if fl_c <= 0:
        return 0.0
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 3000)
    hp = f ** 4 / (f ** 4 + bw_hz ** 4)
    fl = float(np.trapezoid(fl_c / f ** 3 * hp, f))
    # period random walk w_k = w_{k-1} + N(0, s): the time error is a double sum,
    # S_x(f) = s^2 f0^3 / (2 pi f)^4 (one-sided, f << f0)
    unit = float(np.trapezoid(f0 ** 3 / (2 * math.pi * f) ** 4 * hp, f))
    return math.sqrt(fl / unit)


FIGURES = ["band", "code", "f_mhz", "kvr_mhz_v", "g_ring_ms", "kf_pct", "isf_kicks",
           "isf_floor_fs", "isf_settle_fs_max", "isf_shift_ps_max", "isf_h_pk_ps_fc",
           "ring_jit_ps", "ring_l1m_dbc", "ring_fc_khz", "dcr_sv_white_nv", "dcr_sv_1k_nv",
           "dcr_jit_ps", "jit_ps", "rw_fs", "refbuf_ps", "pfd_ps", "arb_ps", "det_ps", "noise_wall_s"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="ss", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    wd = os.path.abspath(a.workdir or os.path.join(ROOT, "build", "noise", a.corner))
    os.makedirs(wd, exist_ok=True)
    h = corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    n = corners.write_netlist(["ring", "dcr", "refbuf", "pfd", "arbiter", "divider", "prescaler"],
                              os.path.join(wd, "netlist.spice"), root=ROOT)
    rec = measure(h, n, wd, a.corner, jobs=a.jobs)
    for k in FIGURES:
        print(f"{k} = {rec[k]:.6g}" if isinstance(rec[k], float) else f"{k} = {rec[k]}")
    out = a.out or os.path.join(wd, "noise.json")
    with open(out, "w") as f:
        json.dump(rec, f, indent=1)
    print(f"record: {out}")


if __name__ == "__main__":
    main()
