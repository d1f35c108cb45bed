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
  wall_s             the bench's wall time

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
N_PER = 4            # BBUP periods; the last is measured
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


# --- (a) VR held ------------------------------------------------------------------------------

def held_job(job):
    """PROP word P alone, VR held at vr: static step (.dc on BBUP) and the charge per half."""
    header, netlist, workdir, corner, P, vr, name = job
    vdd = VDD[corner]
    t0 = 5.0137                                # off the step grid: an edge on a multiple of the
                                                # largest step once stalled ngspice ("timestep too small")
    pwl, t_first = bbup_pwl(t0, N_PER, vdd)
    tstop = t0 + 2 * T_HALF * N_PER + 0.5
    lines = [
        f"* dcr held-VR point: PROP word {P}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}",
        f"Vvr vr 0 {vr:.5f}",
        f"Vbb bbup 0 dc 0 {pwl}",
        "XD vdd " + " ".join(pins_with_bbup(P)[1:]) + " vr vdd 0 dcr",
        ".control",
        "set num_threads=1",
        "option klu",
        f"dc Vbb 0 {vdd} {vdd}",
        f"wrdata {name}_dc.dat i(Vvr)",
        "option method=trap",
        f"tran 5p {tstop}n 0 20p",
        "wrdata out.dat i(Vvr) i(Vbb)",
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    text = text.replace(f"wrdata {name}_dc.dat", f"wrdata {os.path.join(os.path.abspath(workdir), name + '_dc.dat')}")
    t, (ivr, ibb) = osc.run_deck(text, workdir, name)
    with open(os.path.join(workdir, name + "_dc.dat")) as f:
        rows = [[float(x) for x in l.split()] for l in f if l.split()]
    if len(rows) != 2:
        raise SimError(f"{name}: .dc gave {len(rows)} points, not 2")
    i_lo, i_hi = rows[0][1], rows[1][1]
    step = i_hi - i_lo
    # charge per half, each period; the last is the figure. The current before the first edge
    # is taken off first (the two halves' totals are ~1e3 x their difference)
    i0 = osc.mean_between(t, ivr, (t0 - 2.0) * 1e-9, (t0 - 0.1) * 1e-9)
    ivr = [x - i0 for x in ivr]
    qs = []
    for p in range(N_PER):
        a = t_first + 2 * T_HALF * p
        qh = integ(t, ivr, a * 1e-9, (a + T_HALF) * 1e-9)
        ql = integ(t, ivr, (a + T_HALF) * 1e-9, (a + 2 * T_HALF) * 1e-9)
        qs.append(qh - ql)
    # BBUP's input charge on the first rising edge (a gate load: no static current)
    qin = -integ(t, ibb, (t0 - 0.2) * 1e-9, (t0 + 2.0) * 1e-9)
    ref = step * T_HALF * 1e-9
    return dict(P=P, step_ua=step * 1e6, i_lo_ua=i_lo * 1e6, dq_fc=qs[-1] * 1e15,
                ratio=qs[-1] / ref if ref else 0.0,
                settle=abs(qs[-1] - qs[-2]) / abs(ref) if ref else 0.0,
                cin_ff=qin / vdd * 1e15)


# --- (b) VR free, loaded by the ring ----------------------------------------------------------

def free_job(job):
    """Ring + DCR at (band, U_LOCK), PROP word P, BBUP toggling: t and VR, and the ring's edges."""
    header, netlist, workdir, corner, band, P, f_mhz, name = job
    vdd = VDD[corner]
    t0 = 12.0137                                # RUN at 0.1 ns; VR settles (~5 tau) before; off the step grid
    pwl, t_first = bbup_pwl(t0, 3, vdd)
    tstop = t0 + 2 * T_HALF * 3 + 0.5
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
        "XR vr " + " ".join(osc.ring_pins(band)) + " ck vdd 0 ring",
        f"Cext ck 0 {osc.C_EXT_FF}f  ; divider and prescaler inputs",
        f".tran {tmax:.4g}n {tstop:.4g}n",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "option klu",
        "run",
        "wrdata out.dat v(vr) v(xr.p3,xr.n3)",
        ".endc",
        ".end",
    ]
    t, (vr, vd) = osc.run_deck("\n".join(lines) + "\n", workdir, name)
    return dict(P=P, t=list(t), vr=list(vr), edges=osc.rising(t, vd, 0.0), t_first=t_first)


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


def free_analysis(base, runs, f_mhz):
    """dVR(t) of each weight against the word-0 run, averaged over one ring period."""
    dt = 5e-12
    tf = base["t_first"] * 1e-9
    t0, t1 = tf - 4e-9, tf + 6 * T_HALF * 1e-9
    nbox = max(1, int(round(1e-6 / f_mhz / dt)))
    vb = boxcar(resample(base["t"], base["vr"], dt, t0, t1), nbox)
    grid = [t0 + i * dt for i in range(len(vb))]
    out = {}
    for r in runs:
        vk = boxcar(resample(r["t"], r["vr"], dt, t0, t1), nbox)
        d = [a - b for a, b in zip(vk, vb)]
        a = tf + 4 * T_HALF * 1e-9                          # last period: rise at a
        th = T_HALF * 1e-9
        ih = integ(grid, d, a, a + th)
        il = integ(grid, d, a + th, a + 2 * th)
        hi = osc.mean_between(grid, d, a + th - 2.5e-9, a + th - 0.5e-9)
        lo = osc.mean_between(grid, d, a - 2.5e-9, a - 0.5e-9)
        lo2 = osc.mean_between(grid, d, a + 2 * th - 2.5e-9, a + 2 * th - 0.5e-9)
        step = hi - 0.5 * (lo + lo2)
        rec = dict(P=r["P"], dv_mv=step * 1e3, dint_mvns=(ih - il) * 1e12,
                   ratio=(ih - il) / (step * th) if step else 0.0)

        def t63(edge, v0, v1):
            tgt = v0 + (1 - 1 / 2.718281828) * (v1 - v0)
            for i in range(1, len(grid)):
                if grid[i - 1] >= edge and (d[i - 1] - tgt) * (d[i] - tgt) <= 0 and d[i] != d[i - 1]:
                    x = grid[i - 1] + (tgt - d[i - 1]) * dt / (d[i] - d[i - 1])
                    return (x - edge) * 1e9
            raise SimError(f"free VR, word {r['P']}: no 63 % crossing")
        rec["tau_rise_ns"] = t63(a, lo, hi)
        rec["tau_fall_ns"] = t63(a + th, hi, lo2)
        # the ring's frequency on the plateaux of the last high and low halves
        def fwin(x0, x1):
            e = [x for x in r["edges"] if x0 <= x <= x1]
            if len(e) < 3:
                raise SimError(f"free VR, word {r['P']}: {len(e)} ring edges in a plateau")
            return (len(e) - 1) / (e[-1] - e[0])
        rec["f_hi"] = fwin(a + th - 5e-9, a + th)
        rec["f_lo"] = fwin(a + 2 * th - 5e-9, a + 2 * th)
        out[r["P"]] = rec
    return out


def measure(header, netlist, workdir, corner, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # the operating point: the band whose mid code runs nearest 800 MHz (period linear in b)
        ends = list(pool.map(osc.point, [(header, netlist, workdir, corner, 0, U_LOCK, 600.0),
                                         (header, netlist, workdir, corner, 15, U_LOCK, 1800.0)]))
        T0, T15 = 1 / ends[0]["f_mhz"], 1 / ends[1]["f_mhz"]
        band = min(range(16), key=lambda b: abs(1 / (T0 + (T15 - T0) * b / 15) - 800.0))
        f_guess = 1 / (T0 + (T15 - T0) * band / 15)
        base = free_job((header, netlist, workdir, corner, band, 0, f_guess, "free_p0"))
        # VR with BBUP low, over the 3 ns before the first BBUP edge: the locked level
        tf = base["t_first"] * 1e-9
        vr_lock = osc.mean_between(base["t"], base["vr"], tf - 3e-9, tf)
        e = [x for x in base["edges"] if tf - 5e-9 <= x <= tf]
        f_lock = 1e-6 * (len(e) - 1) / (e[-1] - e[0])
        words = [1 << k for k in range(10)]
        held = [pool.submit(held_job, (header, netlist, workdir, corner, P, vr_lock, f"held_p{P}"))
                for P in words + [0, 1023]]
        free = list(pool.map(free_job, [(header, netlist, workdir, corner, band, P, f_lock,
                                         f"free_p{P}") for P in words]))
        held = {r["P"]: r for r in (h.result() for h in held)}
    fa = free_analysis(base, free, f_lock)
    r9 = fa[1 << K_TAU]
    k_vr = (r9["f_hi"] / r9["f_lo"] - 1) / (r9["dv_mv"] * 1e-3)      # dlnf/dVR, 1/V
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
        bbup_cin_ff_w0=round(held[0]["cin_ff"], 2),
        bbup_cin_ff_wmax=round(held[1023]["cin_ff"], 2),
        vr_bbup_tau_ns=round(max(r9["tau_rise_ns"], r9["tau_fall_ns"]), 3),
        vr_bbup_tau_rise_ns=round(r9["tau_rise_ns"], 3),
        vr_bbup_tau_fall_ns=round(r9["tau_fall_ns"], 3),
        prop_free_ratio=[round(fa[P]["ratio"], 4) for P in words],
        prop_free_dv_mv=[round(fa[P]["dv_mv"], 5) for P in words],
        prop_step_pct=[round(k_vr * fa[P]["dint_mvns"] * 1e-3 / T_HALF * 100, 6) for P in words],
        k_vr_pct_per_mv=round(k_vr * 0.1, 5),
        vr_lock_v=round(vr_lock, 4), f_lock_mhz=round(f_lock, 2), band_lock=band, u_lock=U_LOCK,
        t_half_ns=T_HALF,
        wall_s=round(time.time() - t0, 1))
    return rec


FIGURES = ["dcr_dyn_ratio_min", "prop_all_ratio", "prop_settle_max", "bbup_cin_ff_w0",
           "bbup_cin_ff_wmax", "vr_bbup_tau_ns", "vr_bbup_tau_rise_ns", "vr_bbup_tau_fall_ns",
           "k_vr_pct_per_mv", "vr_lock_v", "f_lock_mhz", "band_lock"]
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
    print(f"wall_s = {rec['wall_s']}")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(rec, f, indent=1)


if __name__ == "__main__":
    main()
