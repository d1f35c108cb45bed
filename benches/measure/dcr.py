"""DCR proportional path, measured as the loop uses it: BBUP alternating each REF half period.

measure(header, netlist, workdir, corner, jobs=2) runs plain ngspice decks that .include the
corner header and the leaf-cell netlist (cells dcr and ring) and returns:

  dcr_dyn_ratio_min  worst over k of prop_ratio (architecture, DCR row: the right sign and
                     >= 0.8 at every PROP weight and corner; design review F1)
  prop_ratio         k = 0..9, PROP word 2^k alone, VR held by a source at its locked level:
                     (charge into VR over the BBUP-high half - over the BBUP-low half) /
                     (static step x 10 ns), static step = I(VR) at BBUP = 1 - at BBUP = 0 (.dc).
                     Halves start at BBUP's 50 % crossing; the last of four periods is taken
                     (prop_settle_max: its change from the period before, as a share of the step)
  prop_static_ua     k = 0..9, the static step (uA); prop_unit_ratio: each over 2^(k-4) x the
                     k = 4 step (the binary weights as built)
  prop_all_ratio     the same ratio with every PROP leg on (word 1023)
  bbup_cin_ff_w0, bbup_cin_ff_wmax  charge BBUP's source gives on a rising edge, / VDD, at PROP
                     word 0 and 1023 (the load the detector's BBUP buffer drives)
  vr_bbup_tau_ns     VR free, loaded by the ring at the band whose mid code runs nearest 800 MHz
                     (u = 128): 63 % time of VR's response to BBUP's edge at k = 9, from BBUP's
                     50 % crossing, the slower of rise and fall. VR is taken as the difference
                     to a run with PROP word 0 (same BBUP), averaged over one ring period
  prop_free_ratio    k = 0..9, VR free: (integral of dVR over the high half - over the low
                     half) / (dVR plateau step x 10 ns); the share of the step the ring sees
                     once VR's lag is in (the phase it gains goes as the integral of VR)
  prop_step_pct      k = 0..9, that integral over 10 ns, as a frequency step in % of f, with
                     the ring's gain dlnf/dVR measured at k = 9 (the plateaux of the high and low
                     halves); the dynamic proportional step the ring sees per weight
  k_vr_pct_per_mv, vr_lock_v, f_lock_mhz, band_lock  the operating point (VR with BBUP low)
  dcr_wall_s         the bench's wall time

Every deck is its own run (a failed measure cannot keep an old value); a failed simulation or a
missing crossing raises SimError. Transient with trap, KLU; ring decks take 1/50 of the period.

CLI: python3 benches/measure/dcr.py --corner tt [--jobs 2] [--out build/dcr/tt.json]
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
import corners  # noqa: E402
import osc  # noqa: E402  (same folder: the ring's point runner and deck helpers)

T_HALF = 10.0        # ns, one REF half period: the locked limit cycle's BBUP toggle (brief, F1)
N_PER = 3            # BBUP periods of the held deck; the last is measured
T_EDGE = 0.05        # ns, BBUP edges (the arbiter's buffered output)
U_LOCK = 128         # fine code of the operating point
K_TAU = 9            # the weight whose response gives VR's time constant (largest signal)
VDD = osc.VDD
SimError = osc.SimError


def bbup_pwl(t0, n_per, vdd):
    """BBUP low until t0, then high/low halves of T_HALF for n_per periods, ending low."""
    pts = [(0.0, 0.0), (t0, 0.0)]
    t = t0
    for _ in range(n_per):
        pts += [(t + T_EDGE, vdd), (t + T_HALF, vdd), (t + T_HALF + T_EDGE, 0.0),
                (t + 2 * T_HALF, 0.0)]
        t += 2 * T_HALF
    return "pwl(" + " ".join(f"{a:.4f}n {b:.4g}" for a, b in pts) + ")", t0 + T_EDGE / 2


def integ(t, v, t0, t1):
    return osc.mean_between(t, v, t0, t1) * (t1 - t0)


def pins_with_bbup(P, F=U_LOCK):
    dp = osc.dcr_pins(F=F, dith=0, P=P, bbup=0)
    dp[-1] = "bbup"
    return dp


# --- DCR-only decks: (a) VR held, and VR free on the ring's measured load -------------------

def dcr_deck_job(job):
    """One deck of independent DCR instances sharing VDD and BBUP. Each instance (P, held) has its
    PROP word P and either a source holding its VR at vr (held) or, on a free VR, the ring's
    measured load I = i0 + g (VR - v0). Returns the .dc currents (BBUP 0 and VDD) of the held
    instances, and the transient of every held VR's current, every free VR, and BBUP's current
    into each held instance of word 0 or 1023."""
    header, netlist, workdir, corner, inst, vr, load, n_per, name = job
    vdd = VDD[corner]
    t0 = 5.0137                                 # off the step grid: an edge on a multiple of the
                                                # largest step once stalled ngspice ("timestep too small")
    pwl, t_first = bbup_pwl(t0, n_per, vdd)
    tstop = t0 + 2 * T_HALF * n_per + 0.5
    lines = [f"* dcr deck {name}: words and VR held (1) or free (0): {inst}",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}", "Vdd vdd 0 {vdd}",
             f"Vbb bbup 0 dc 0 {pwl}"]
    held, free, cin = [], [], []
    for i, (P, is_held) in enumerate(inst):
        node = f"vr{i}"
        pins = pins_with_bbup(P)[1:]
        if is_held and P in (0, 1023):              # BBUP's current into these two alone
            lines.append(f"Vbi{i} bbup bb{i} 0")
            pins[-1] = f"bb{i}"
            cin.append(f"i(Vbi{i})")
        lines.append(f"XD{i} vdd " + " ".join(pins) + f" {node} vdd 0 dcr")
        if is_held:
            lines.append(f"Vvr{i} {node} 0 {vr:.5f}")
            held.append(f"i(Vvr{i})")
        else:
            i0, g, v0 = load
            lines += [f"Gl{i} {node} 0 {node} 0 {g:.6g}", f"Il{i} {node} 0 dc {i0 - g * v0:.6g}"]
            free.append(f"v({node})")
    outs = cin + held + free
    dcf = os.path.join(os.path.abspath(workdir), name + "_dc.dat")
    lines += [".control", "set num_threads=1", "option klu"]
    if held:
        lines += [f"dc Vbb 0 {vdd} {vdd}", f"wrdata {dcf} " + " ".join(held)]
    lines += ["option method=trap", f"tran 5p {tstop}n 0 50p",
              "wrdata out.dat i(Vbb) " + " ".join(outs), ".endc", ".end"]
    t, vals = osc.run_deck("\n".join(lines) + "\n", workdir, name)
    dc = []
    if held:
        with open(dcf) as f:
            rows = [[float(x) for x in l.split()] for l in f if l.split()]
        if len(rows) != 2:
            raise SimError(f"{name}: .dc gave {len(rows)} points, not 2")
        dc = [(rows[0][2 * k + 1], rows[1][2 * k + 1]) for k in range(len(held))]
    nc, nh = len(cin), len(held)
    return dict(t=list(t), cin=[list(v) for v in vals[1:1 + nc]],
                held=[list(v) for v in vals[1 + nc:1 + nc + nh]],
                free=[list(v) for v in vals[1 + nc + nh:]], dc=dc,
                words_held=[P for P, h in inst if h], words_free=[P for P, h in inst if not h],
                t0=t0, t_first=t_first, n_per=n_per)


def held_analysis(d, vdd):
    """Per word: static step (.dc), charge per half (last period), its change from the period
    before, and BBUP's input charge on the first rising edge (a gate load: no static current)."""
    t, t0, tf = d["t"], d["t0"], d["t_first"]
    cin = [integ(t, c, (t0 - 0.2) * 1e-9, (t0 + 2.0) * 1e-9) / vdd * 1e15 for c in d["cin"]]
    out = {}
    for k, P in enumerate(d["words_held"]):
        i_lo, i_hi = d["dc"][k]
        step = i_hi - i_lo
        iv = d["held"][k]
        # the current before the first edge is taken off first (the halves' totals are ~1e3 x
        # their difference)
        i0 = osc.mean_between(t, iv, (t0 - 2.0) * 1e-9, (t0 - 0.1) * 1e-9)
        iv = [x - i0 for x in iv]
        qs = []
        for p in range(d["n_per"]):
            a = tf + 2 * T_HALF * p
            qs.append(integ(t, iv, a * 1e-9, (a + T_HALF) * 1e-9)
                      - integ(t, iv, (a + T_HALF) * 1e-9, (a + 2 * T_HALF) * 1e-9))
        ref = step * T_HALF * 1e-9
        out[P] = dict(step_ua=step * 1e6, dq_fc=qs[-1] * 1e15,
                      ratio=qs[-1] / ref if ref else 0.0,
                      settle=abs(qs[-1] - qs[-2]) / abs(ref) if ref else 0.0)
    return out, cin


def load_analysis(d):
    """VR free on the measured load: per word, the plateau step, the integral of VR over the last
    high half minus the last low half, and the 63 % times."""
    t, tf = d["t"], d["t_first"] * 1e-9
    th = T_HALF * 1e-9
    a = tf + 2 * th * (d["n_per"] - 1)
    out = {}
    for k, P in enumerate(d["words_free"]):
        v = d["free"][k]
        lo = osc.mean_between(t, v, a - 1.5e-9, a - 0.5e-9)
        hi = osc.mean_between(t, v, a + th - 1.5e-9, a + th - 0.5e-9)
        lo2 = osc.mean_between(t, v, a + 2 * th - 1.5e-9, a + 2 * th - 0.5e-9)
        step = hi - 0.5 * (lo + lo2)
        ih = integ(t, v, a, a + th)
        il = integ(t, v, a + th, a + 2 * th)
        out[P] = dict(dv_mv=step * 1e3, dint_mvns=(ih - il) * 1e12,
                      ratio=(ih - il) / (step * th) if step else 0.0,
                      tau_rise_ns=t63(t, v, a, lo, hi), tau_fall_ns=t63(t, v, a + th, hi, lo2))
    return out


def t63(t, v, edge, v0, v1):
    tgt = v0 + (1 - 1 / 2.718281828) * (v1 - v0)
    for i in range(1, len(t)):
        if t[i - 1] >= edge and (v[i - 1] - tgt) * (v[i] - tgt) <= 0 and v[i] != v[i - 1]:
            x = t[i - 1] + (tgt - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            return (x - edge) * 1e9
    raise SimError("no 63 % crossing of VR's step")


# --- (b) VR free, loaded by the ring ----------------------------------------------------------

def ring_job(job):
    """Ring + DCR at (band, U_LOCK), PROP word P, BBUP toggling for two periods: t, VR, the ring's
    current (a 0 V source between the DCR's VR and the ring's) and the ring's edges."""
    header, netlist, workdir, corner, band, P, f_mhz, name = job
    vdd = VDD[corner]
    t0 = 12.0137                                # RUN at 0.1 ns; VR settles (~6 tau) before; off the step grid
    pwl, t_first = bbup_pwl(t0, 2, vdd)
    tstop = t0 + 2 * T_HALF * 2 + 0.5
    tmax = 1e3 / f_mhz / 50
    lines = [
        f"* dcr free-VR point: band {band}, u {U_LOCK}, PROP word {P}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vrun run 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        f"Vbb bbup 0 {pwl}",
        "XD " + " ".join(pins_with_bbup(P)) + " vr vdd 0 dcr",
        "Vm vr vrr 0",
        "XR vrr " + " ".join(osc.ring_pins(band)) + " ck vdd 0 ring",
        f"Cext ck 0 {osc.C_EXT_FF}f  ; CLK_OUT pin, divider and prescaler inputs",
        f".tran {tmax:.4g}n {tstop:.4g}n",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "option klu",
        "run",
        "wrdata out.dat v(vr) i(Vm) v(xr.p3,xr.n3)",
        ".endc",
        ".end",
    ]
    t, (vr, im, vd) = osc.run_deck("\n".join(lines) + "\n", workdir, name)
    return dict(P=P, t=list(t), vr=list(vr), im=list(im), edges=osc.rising(t, vd, 0.0),
                t_first=t_first)


def resample(t, v, dt, t0, t1):
    out, k = [], 1
    n = int(round((t1 - t0) / dt))
    for i in range(n + 1):
        x = t0 + i * dt
        while k < len(t) - 1 and t[k] < x:
            k += 1
        a, b = t[k - 1], t[k]
        out.append(v[k - 1] + (v[k] - v[k - 1]) * (x - a) / (b - a) if b > a else v[k])
    return out


def boxcar(v, n):
    """Moving average over n samples (one ring period), centred."""
    s = [0.0]
    for x in v:
        s.append(s[-1] + x)
    h = n // 2
    out = []
    for i in range(len(v)):
        a, b = max(0, i - h), min(len(v), i - h + n)
        out.append((s[b] - s[a]) / (b - a))
    return out


def ring_analysis(base, r, f_mhz):
    """The ring run at the largest weight against the word-0 run: dVR averaged over one ring
    period; plateaux, 63 % times and the integral over the last period's halves; the ring's gain
    dlnf/dVR and its load (mean current against mean VR on the two plateaux)."""
    dt = 5e-12
    tf = r["t_first"] * 1e-9
    th = T_HALF * 1e-9
    t0, t1 = tf - 4e-9, tf + 4 * th
    nbox = max(1, int(round(1e-6 / f_mhz / dt)))
    vb = boxcar(resample(base["t"], base["vr"], dt, t0, t1), nbox)
    vk = boxcar(resample(r["t"], r["vr"], dt, t0, t1), nbox)
    ik = boxcar(resample(r["t"], r["im"], dt, t0, t1), nbox)
    grid = [t0 + i * dt for i in range(len(vb))]
    d = [x - y for x, y in zip(vk, vb)]
    a = tf + 2 * th                                     # last period: rise at a
    m = lambda w, x0, x1: osc.mean_between(grid, w, x0, x1)
    lo, hi, lo2 = (m(d, a - 2.5e-9, a - 0.5e-9), m(d, a + th - 2.5e-9, a + th - 0.5e-9),
                   m(d, a + 2 * th - 2.5e-9, a + 2 * th - 0.5e-9))
    step = hi - 0.5 * (lo + lo2)
    ih, il = integ(grid, d, a, a + th), integ(grid, d, a + th, a + 2 * th)

    def fwin(x0, x1):
        e = [x for x in r["edges"] if x0 <= x <= x1]
        if len(e) < 3:
            raise SimError(f"ring run, word {r['P']}: {len(e)} ring edges in a plateau")
        return (len(e) - 1) / (e[-1] - e[0])
    f_hi, f_lo = fwin(a + th - 5e-9, a + th), fwin(a + 2 * th - 5e-9, a + 2 * th)
    v_lo, v_hi = m(vk, a + 2 * th - 3e-9, a + 2 * th - 0.5e-9), m(vk, a + th - 3e-9, a + th - 0.5e-9)
    i_lo, i_hi = m(ik, a + 2 * th - 3e-9, a + 2 * th - 0.5e-9), m(ik, a + th - 3e-9, a + th - 0.5e-9)
    return dict(dv_mv=step * 1e3, dint_mvns=(ih - il) * 1e12,
                ratio=(ih - il) / (step * th) if step else 0.0,
                tau_rise_ns=t63(grid, d, a, lo, hi), tau_fall_ns=t63(grid, d, a + th, hi, lo2),
                k_vr=(f_hi / f_lo - 1) / (v_hi - v_lo), g_ring=(i_hi - i_lo) / (v_hi - v_lo),
                i_ring=i_lo, v_ring=v_lo)


def measure(header, netlist, workdir, corner, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    vdd = VDD[corner]
    words = [1 << k for k in range(10)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # the operating point: the band whose mid code runs nearest 800 MHz (period linear in b)
        ends = list(pool.map(osc.point, [(header, netlist, workdir, corner, 0, U_LOCK, 600.0),
                                         (header, netlist, workdir, corner, 15, U_LOCK, 1800.0)]))
        T0, T15 = 1 / ends[0]["f_mhz"], 1 / ends[1]["f_mhz"]
        band = min(range(16), key=lambda b: abs(1 / (T0 + (T15 - T0) * b / 15) - 800.0))
        f_guess = 1 / (T0 + (T15 - T0) * band / 15)
        base, big = pool.map(ring_job, [(header, netlist, workdir, corner, band, P, f_guess,
                                         f"ring_p{P}") for P in (0, 1 << K_TAU)])
        # VR and f with BBUP low, before the first BBUP edge: the locked level
        tf = base["t_first"] * 1e-9
        vr_lock = osc.mean_between(base["t"], base["vr"], tf - 3e-9, tf)
        e = [x for x in base["edges"] if tf - 5e-9 <= x <= tf]
        f_lock = 1e-6 * (len(e) - 1) / (e[-1] - e[0])
        ra = ring_analysis(base, big, f_lock)
        # one small deck per word (a deck of many instances steps for the worst of them):
        # VR held, and VR free on the ring's measured load
        load = (ra["i_ring"], ra["g_ring"], ra["v_ring"])
        decks = list(pool.map(dcr_deck_job, [(header, netlist, workdir, corner, [(P, 1), (P, 0)],
                                              vr_lock, load, N_PER, f"dcr_p{P}") for P in words]
                              + [(header, netlist, workdir, corner, [(0, 1), (1023, 1)], vr_lock,
                                  None, N_PER, "dcr_cin")]))
    held, fa, cins = {}, {}, []
    for d in decks:
        h, c = held_analysis(d, vdd)
        held.update(h)
        cins += c
        if d["words_free"]:
            fa.update(load_analysis(d))
    cin0, cinmax = cins
    k_vr = ra["k_vr"]
    unit = held[16]["step_ua"]
    rec = dict(
        corner=corner,
        dcr_dyn_ratio_min=round(min(held[P]["ratio"] for P in words), 4),
        prop_ratio=[round(held[P]["ratio"], 4) for P in words],
        prop_static_ua=[round(held[P]["step_ua"], 4) for P in words],
        prop_unit_ratio=[round(held[P]["step_ua"] / (unit * P / 16), 4) for P in words],
        prop_dq_fc=[round(held[P]["dq_fc"], 3) for P in words],
        prop_settle_max=round(max(held[P]["settle"] for P in words), 5),
        prop_all_ratio=round(held[1023]["ratio"], 4),
        bbup_cin_ff_w0=round(cin0, 2), bbup_cin_ff_wmax=round(cinmax, 2),
        vr_bbup_tau_ns=round(max(ra["tau_rise_ns"], ra["tau_fall_ns"]), 3),
        vr_bbup_tau_rise_ns=round(ra["tau_rise_ns"], 3),
        vr_bbup_tau_fall_ns=round(ra["tau_fall_ns"], 3),
        vr_bbup_tau_load_ns=round(max(fa[1 << K_TAU]["tau_rise_ns"], fa[1 << K_TAU]["tau_fall_ns"]), 3),
        ring_free_ratio_k9=round(ra["ratio"], 4),
        ring_dv_mv_k9=round(ra["dv_mv"], 4),
        prop_free_ratio=[round(fa[P]["ratio"], 4) for P in words],
        prop_free_dv_mv=[round(fa[P]["dv_mv"], 5) for P in words],
        prop_step_pct=[round(k_vr * fa[P]["dint_mvns"] * 1e-3 / T_HALF * 100, 6) for P in words],
        k_vr_pct_per_mv=round(k_vr * 0.1, 5),
        ring_load_ua=round(ra["i_ring"] * 1e6, 2), ring_load_ms=round(ra["g_ring"] * 1e3, 4),
        vr_lock_v=round(vr_lock, 4), f_lock_mhz=round(f_lock, 2), band_lock=band, u_lock=U_LOCK,
        t_half_ns=T_HALF,
        dcr_wall_s=round(time.time() - t0, 1))
    return rec


FIGURES = ["dcr_dyn_ratio_min", "prop_all_ratio", "prop_settle_max", "bbup_cin_ff_w0",
           "bbup_cin_ff_wmax", "vr_bbup_tau_ns", "vr_bbup_tau_rise_ns", "vr_bbup_tau_fall_ns",
           "vr_bbup_tau_load_ns", "ring_free_ratio_k9", "ring_dv_mv_k9", "k_vr_pct_per_mv",
           "ring_load_ua", "ring_load_ms", "vr_lock_v", "f_lock_mhz", "band_lock"]
LISTS = ["prop_ratio", "prop_static_ua", "prop_unit_ratio", "prop_dq_fc", "prop_free_ratio",
         "prop_free_dv_mv", "prop_step_pct"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    wd = os.path.abspath(a.workdir or os.path.join(ROOT, "build", "dcr", a.corner))
    os.makedirs(wd, exist_ok=True)
    h = corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    n = corners.write_netlist(["ring", "dcr"], os.path.join(wd, "netlist.spice"), root=ROOT)
    rec = measure(h, n, wd, a.corner, jobs=a.jobs)
    for k in FIGURES:
        print(f"{k} = {rec[k]}")
    print("k      : " + " ".join(f"{k:9d}" for k in range(10)))
    for k in LISTS:
        print(f"{k}: " + " ".join(f"{x:9.4g}" for x in rec[k]))
    print(f"dcr_wall_s = {rec['dcr_wall_s']}")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(rec, f, indent=1)


if __name__ == "__main__":
    main()
