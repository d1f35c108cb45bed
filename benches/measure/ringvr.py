"""The ring on a VR source, fitted for the settling run's behavioural oscillator.

measure(header, netlist, workdir, corner, jobs=2) runs the ring cell in transistors (CK loaded as
osc.py loads it) on an ideal VR source stepped through VR_GRID (fractions of VDD, a plateau each),
one deck for every band state, and returns the record:

  states       per state: band b (BAND_T ones), v (vernier sub-units off, 0 or 16), vr, f_mhz,
               i_ma (the ring's mean current from VR) at each plateau, the cubic fits of the period
               (ns) and of the current (mA) in x = VR / VDD - 0.9, and the worst fit residuals (%).
               Bands 0 to 14 with v = 0 and v = 16; v = 16 of band 14 is band 15, the top.
  c_vr_pf      the capacitance on VR that the behavioural ring carries beside its current, fitted
               so that the transistor DCR with the behavioural ring gives osc.tau_job's VR time
               constant (band 15, F 128 -> 144): two decks at 0 and C_PROBE_PF, then the line
               between them
  vr_tau_ns    osc.tau_job's figure on transistors, and vr_tau_fit_ns the behavioural deck's at c_vr_pf
  div_tpd_ns   CK rise to FCLK rise and div_edge_ps the FCLK 20-80 % edge, N = 16 at 0.8 GHz
               (div.py's deck and checks)
  check        DCR in transistors with the behavioural ring against osc.point (DCR and transistor
               ring, its step 1/100 of the period, as the ring decks here) at CHECK_CODES about
               the band nearest 800 MHz: f of each and the difference in % of f

ring_model(rec, vdd) gives the behavioural ring's netlist lines for a deck (settling.sp's wrapper
and the check here): the ring's phase as a node, its frequency and VR current as B sources of V(VR)
and the band and vernier pins (the period interpolated linearly in the vernier, as the
capacitance switched off is), stopped while RUN or DCR_EN is low.

CLI: python3 benches/measure/ringvr.py --corner tt --out build/settle/ringvr_tt.json
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import corners  # noqa: E402
import osc  # noqa: E402
import div  # noqa: E402

VR_GRID = [0.80, 0.83, 0.86, 0.89, 0.92, 0.95, 0.98, 1.0]   # VR / VDD; the loop's VR spans 0.84 to 0.96
PLATEAU_SETTLE_NS = 2.0
N_CYC = 8
C_PROBE_PF = (0.3, 2.0)
# (band offset, DCR code u, vernier) about the band whose fit is nearest 800 MHz at VR = 0.9 VDD;
# u above 255 is the PROP legs with BBUP high (osc.code_of_u)
CHECK_CODES = [(-1, 200, 0), (0, 64, 0), (0, 128, 8), (-1, 320, 0)]
PHASE_SCALE = 1e-3     # V(ph) a ring cycle
REUSE = False          # design time: read the ring decks' data already in the folder
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def f_floor_mhz(band, vdd):
    """A frequency below the ring's at the grid's lowest VR: sets the time step and, with
    vr_rise, the plateau lengths."""
    return 0.8 * vdd / 1.8 / (1 / 220.0 + (1 / 900.0 - 1 / 220.0) * band / 15)


def vr_rise(r):
    """A lower bound on f(VR) / f(0.8 VDD) over the grid (1.5 to 1.58 at VR = VDD at every
    corner), so the plateaus above the lowest are cut to the cycles they need."""
    return 1 + 2.5 * (r - VR_GRID[0])


def plateaus(band, v, vdd):
    """Start and end (ns) of each VR plateau."""
    f_lo = f_floor_mhz(band + v / 16, vdd)
    t, out = 0.1, []
    for r in VR_GRID:
        plat = PLATEAU_SETTLE_NS + (N_CYC + 2) * 1e3 / (f_lo * vr_rise(r))
        out.append((t, t + plat))
        t += plat
    return out


def ring_deck(header, netlist, band, v, vdd):
    # the step: 1/50 of the period at five times the floor, so every plateau gets 80 points or
    # more a cycle (at three times, ff's top plateaus got 46 and ran 0.1 % slow)
    f_hi = 5 * f_floor_mhz(band + v / 16, vdd)
    spans = plateaus(band, v, vdd)
    t_run = spans[0][0]
    pts = []
    for (a, b), r in zip(spans, VR_GRID):
        pts += [f"{a:.4f}n {r * vdd:.5f}", f"{b - 0.3:.4f}n {r * vdd:.5f}"]
    tstop = spans[-1][1]
    lines = [f"* ring on a VR source: band {band}, vernier {v}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             "Vdd vdd 0 {vdd}", f"Vvr vr 0 pwl(0 {VR_GRID[0] * vdd:.5f} {' '.join(pts)})",
             osc.run_rise(t_run),
             "XR vr " + " ".join(osc.ring_pins(band, v=v)) + " ck vdd 0 ring",
             osc.ck_load("measured"),
             f".tran {1e3 / f_hi / 50:.4g}n {tstop:.4g}n",
             ".control", "set num_threads=1", "option method=trap", "option klu", "run",
             "wrdata out.dat v(xr.p3,xr.n3) i(Vvr)", ".endc", ".end"]
    return "\n".join(lines) + "\n", spans


def ring_job(job):
    header, netlist, workdir, corner, band, v, c_cells = job
    osc.CK_CELLS_FF = c_cells
    vdd = osc.VDD[corner]
    text, spans = ring_deck(header, netlist, band, v, vdd)
    name = f"ringvr_b{band:02d}_v{v:02d}"
    if REUSE and os.path.exists(os.path.join(workdir, name + ".dat")):
        cols = np.loadtxt(os.path.join(workdir, name + ".dat")).T
        t, vd, ivr = cols[0], cols[1], cols[3]
    else:
        t, (vd, ivr) = osc.run_deck(text, workdir, name)
    t, vd, ivr = np.array(t), np.array(vd), np.array(ivr)
    tc = np.array(osc.rising(t, vd, 0.0))
    rows = []
    for (start, end), r in zip(spans, VR_GRID):
        a = (start + PLATEAU_SETTLE_NS) * 1e-9
        b = (end - 0.3) * 1e-9
        c = tc[(tc > a) & (tc < b)]
        if len(c) < N_CYC // 2:
            raise osc.SimError(f"band {band} v {v} VR {r * vdd:.3f}: {len(c)} cycles")
        per = (c[-1] - c[0]) / (len(c) - 1)
        i_ma = -osc.mean_between(t, ivr, c[0], c[-1]) * 1e3
        rows.append((r * vdd, 1e-6 / per, i_ma))
    return dict(band=band, v=v, vr=[round(x[0], 5) for x in rows],
                f_mhz=[round(x[1], 4) for x in rows], i_ma=[round(x[2], 5) for x in rows])


def fit_state(s, vdd):
    """Cubics in x = VR / VDD - 0.9 of f (GHz) and of the current (mA). A cubic in the period
    left a systematic 0.09 % where one in f leaves under 0.005 %."""
    x = np.array(s["vr"]) / vdd - 0.9
    f = np.array(s["f_mhz"]) * 1e-3
    cf = np.polyfit(x, f, 3)
    ci = np.polyfit(x, s["i_ma"], 3)
    s["f_poly"] = [float(c) for c in cf]
    s["i_poly"] = [float(c) for c in ci]
    s["f_res_pct"] = round(float(np.max(np.abs(np.polyval(cf, x) / f - 1))) * 100, 4)
    s["i_res_pct"] = round(float(np.max(np.abs(np.polyval(ci, x) / s["i_ma"] - 1))) * 100, 3)
    return s


def poly(c, x="x"):
    out = f"{c[0]:.8g}"
    for k in c[1:]:
        out = f"({out})*{x}+({k:.8g})"
    return out


def ring_model(rec, vdd, pins=None, c_vr_pf=None):
    """The behavioural ring: lines for a deck whose nodes are VR, RUN, DCR_EN, BAND_T13..0 and
    BAND_V15..0 (pins renames them). Node fr is f in GHz, node cyc the phase in cycles (ph the
    same at PHASE_SCALE V a cycle, from 0)."""
    p = dict(VR="VR", RUN="RUN", DCR_EN="DCR_EN")
    p.update(pins or {})
    band = {(s["band"], s["v"]): s for s in rec["states"]}
    bt = [p.get(f"BAND_T{k}", f"BAND_T{k}") for k in range(14)]
    bv = [p.get(f"BAND_V{j}", f"BAND_V{j}") for j in range(16)]
    c_vr = rec["c_vr_pf"] if c_vr_pf is None else c_vr_pf

    def period(b):
        on, off = poly(band[(b, 0)]["f_poly"], "v(rx)"), poly(band[(b, 16)]["f_poly"], "v(rx)")
        return f"1/({on})+(1/({off})-1/({on}))*v(vn)"

    def current(b):
        on, off = poly(band[(b, 0)]["i_poly"], "v(rx)"), poly(band[(b, 16)]["i_poly"], "v(rx)")
        return f"{on}+({off}-({on}))*v(vn)"

    lo, hi = VR_GRID[0] * vdd, VR_GRID[-1] * vdd
    lines = ["* behavioural ring fitted to the transistor ring on a VR source (benches/measure/ringvr.py)",
             f"Bx rx 0 V = min(max(v({p['VR']}), {lo:.4f}), {hi:.4f})/{vdd} - 0.9",
             f"Ben ren 0 V = min(max(v({p['RUN']})/{vdd}, 0), 1)*min(max(v({p['DCR_EN']})/{vdd}, 0), 1)",
             "Bvn vn 0 V = (" + "+".join(f"v({n})" for n in bv) + f")/{vdd}/16"]
    lines += [f"Bbt{k} bt{k} 0 V = min(max(v({bt[k]})/{vdd}, 0), 1)" for k in range(14)]
    # the period and the current of each band with the vernier's share, then the thermometer sum
    lines += [f"Btb{b} tb{b} 0 V = {period(b)}" for b in range(15)]
    lines += [f"Bib{b} ib{b} 0 V = {current(b)}" for b in range(15)]
    lines += ["Btp rtp 0 V = v(tb0)+" + "+".join(f"v(bt{k})*(v(tb{k + 1})-v(tb{k}))" for k in range(14)),
              "Bip rip 0 V = v(ib0)+" + "+".join(f"v(bt{k})*(v(ib{k + 1})-v(ib{k}))" for k in range(14)),
              "Bfr fr 0 V = v(ren)/v(rtp)",
              # the phase from 0.75 cycle, so CK = sin(2 pi phase) first rises at cycle 1. The
              # source is off at the operating point, which would otherwise charge the resistor
              # that gives ph its DC path.
              "Vgate rgate 0 pwl(0 0 1p 1)",
              f"Bph 0 ph I = {PHASE_SCALE * 1e-9 * 1e9:g}*v(fr)*v(rgate)",
              "Cph ph 0 1n",
              "Rph ph 0 1e13",
              f"Bcyc cyc 0 V = v(ph)/{PHASE_SCALE:g} + 0.75",
              f"Bvr {p['VR']} 0 I = v(ren)*v(rip)*1e-3",
              f"Cvr {p['VR']} 0 {c_vr:.5g}p"]
    return "\n".join(lines) + "\n"


def behavioural_deck(rec, header, netlist, band, v, code, vdd, tstop_ns, fine_step=None, c_vr_pf=None):
    """The transistor DCR on the behavioural ring, codes held (or one fine step). The stop time is
    off the step grid: a stop on it ended in 'timestep too small'."""
    dp = osc.dcr_pins(**code)
    srcs = []
    if fine_step is not None:
        ts, f2 = fine_step
        dp2 = osc.dcr_pins(**dict(code, F=f2))
        for k, (a, b) in enumerate(zip(dp, dp2)):
            if k and a != b:
                va = "{vdd}" if a == "vdd" else "0"
                vb = "{vdd}" if b == "vdd" else "0"
                srcs.append(f"Vfs{k} fs{k} 0 pwl(0 {va} {ts}n {va} {ts + 0.05}n {vb})")
                dp[k] = f"fs{k}"
    rp = osc.ring_pins(band, v=v)[1:]
    pins = {f"BAND_T{13 - k}": n for k, n in enumerate(rp[:14])}
    pins.update({f"BAND_V{15 - j}": n for j, n in enumerate(rp[14:])})
    pins.update(VR="vr", RUN="vdd", DCR_EN="vdd")
    lines = [f"* transistor DCR on the behavioural ring: band {band}, vernier {v}, code {code}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"] + srcs + [
             "XD " + " ".join(dp) + " vr vdd 0 dcr",
             ring_model(rec, vdd, pins, c_vr_pf),
             f".tran 20p {tstop_ns + 0.0013:g}n",
             ".control", "set num_threads=1", "option method=trap", "option klu", "run",
             "wrdata out.dat v(ph) v(vr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tau_behavioural(job):
    rec, header, netlist, workdir, corner, c_pf = job
    vdd = osc.VDD[corner]
    t_step = 10.0
    text = behavioural_deck(rec, header, netlist, 15, 0, osc.code_of_u(128), vdd, t_step + 14,
                            fine_step=(t_step, 144), c_vr_pf=c_pf)
    t, (ph, vr) = osc.run_deck(text, workdir, f"tau_beh_{c_pf:g}")
    t, vr = np.array(t), np.array(vr)
    v0 = np.interp(t_step * 1e-9, t, vr)
    v1 = float(np.mean(vr[t > (t_step + 10) * 1e-9]))
    target = v0 + (1 - np.exp(-1)) * (v1 - v0)
    after = (t > t_step * 1e-9) & ((vr - target) * np.sign(v1 - v0) >= 0)
    k = int(np.argmax(after))
    x = t[k - 1] + (target - vr[k - 1]) * (t[k] - t[k - 1]) / (vr[k] - vr[k - 1])
    return (x - t_step * 1e-9) * 1e9


def f_behavioural(job):
    rec, header, netlist, workdir, corner, band, u, v = job
    vdd = osc.VDD[corner]
    text = behavioural_deck(rec, header, netlist, band, v, osc.code_of_u(u), vdd, 30)
    t, (ph, vr) = osc.run_deck(text, workdir, f"chk_beh_b{band}_u{u}_v{v}")
    t, ph = np.array(t), np.array(ph)
    a, b = 15e-9, 30e-9
    pa, pb = np.interp(a, t, ph), np.interp(b, t, ph)
    return (pb - pa) / PHASE_SCALE / (b - a) * 1e-6


def f_transistor(job):
    header, netlist, workdir, corner, band, u, v, c_cells, f_guess = job
    osc.CK_CELLS_FF = c_cells
    return osc.point((header, netlist, workdir, corner, band, u, f_guess, 8.0, 2 * f_guess, v))["f_mhz"]


def divider_figures(header, netlist, workdir, corner):
    vdd = osc.VDD[corner]
    text, _ = div.deck_text(os.path.abspath(header), os.path.abspath(netlist), 0.8, [16], vdd)
    d = div.run_deck(workdir, "div_tpd", text, div.WANT)
    ek, segs = div.segments(d, vdd, [16])
    fails, fig = div.check_fclk(d, vdd, ek, segs[0])
    if fails:
        raise osc.SimError("divider at 0.8 GHz, N = 16: " + "; ".join(fails[:3]))
    return fig["tcq"] * 1e9, fig["edge"] * 1e12


def measure(header, netlist, workdir, corner, jobs=2, log=print):
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    vdd = osc.VDD[corner]
    c_cells = osc.CK_CELLS_FF or osc.ck_cells(header, netlist, workdir, corner)
    states = [(b, 0) for b in range(15)] + [(b, 16) for b in range(15)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        tau_t = pool.submit(osc.tau_job, (header, netlist, workdir, corner, 1800.0))
        rows = list(pool.map(ring_job, [(header, netlist, workdir, corner, b, v, c_cells)
                                        for b, v in states]))
        tau_t = tau_t.result()["vr_tau_ns"]
    rec = dict(corner=corner, vdd=vdd, vr_grid=VR_GRID, ck_cells_ff=round(c_cells, 3),
               states=[fit_state(s, vdd) for s in rows])
    log(f"ring on VR: {len(rows)} states in {time.time() - t0:.0f} s; worst fit residual "
        f"{max(s['f_res_pct'] for s in rec['states'])} % (f), "
        f"{max(s['i_res_pct'] for s in rec['states'])} % (current)", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        t_a, t_b = pool.map(tau_behavioural, [(rec, header, netlist, workdir, corner, c)
                                              for c in C_PROBE_PF])
    c_a, c_b = C_PROBE_PF
    c_vr = max(0.0, c_a + (c_b - c_a) * (tau_t - t_a) / (t_b - t_a))
    rec.update(vr_tau_ns=round(tau_t, 4), vr_tau_probe_ns=[round(t_a, 4), round(t_b, 4)],
               c_vr_pf=round(c_vr, 4))
    rec["vr_tau_fit_ns"] = round(tau_behavioural((rec, header, netlist, workdir, corner, c_vr)), 4)
    rec["div_tpd_ns"], rec["div_edge_ps"] = divider_figures(header, netlist, workdir, corner)
    on = [s for s in rec["states"] if s["v"] == 0]
    b800 = min(on, key=lambda s: abs(s["f_poly"][-1] - 0.8))["band"]
    codes = [(min(14, max(0, b800 + db)), u, v) for db, u, v in CHECK_CODES]
    chk = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        fb = list(pool.map(f_behavioural, [(rec, header, netlist, workdir, corner, b, u, v)
                                           for b, u, v in codes]))
        ft = list(pool.map(f_transistor, [(header, netlist, workdir, corner, b, u, v, c_cells, f)
                                          for (b, u, v), f in zip(codes, fb)]))
    for (b, u, v), x, y in zip(codes, fb, ft):
        chk.append(dict(band=b, u=u, v=v, f_fit_mhz=round(x, 3), f_mhz=round(y, 3),
                        diff_pct=round((x / y - 1) * 100, 4)))
    rec["check"] = chk
    rec["check_max_pct"] = max(abs(c["diff_pct"]) for c in chk)
    rec["wall_s"] = round(time.time() - t0, 1)
    return rec


def spiceinit(workdir):
    """ngspice starts as under signoff (its .spiceinit for this kit) in a run by hand."""
    if not os.environ.get("SIGNOFF_DIR"):
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("\n".join(SPICEINIT) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = workdir


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--reuse", action="store_true", help="read the ring decks' data already in --workdir")
    a = ap.parse_args()
    global REUSE
    REUSE = a.reuse
    wd = os.path.abspath(a.workdir or os.path.join(ROOT, "build", "ringvr", a.corner))
    os.makedirs(wd, exist_ok=True)
    spiceinit(wd)
    h = os.environ.get("SIGNOFF_HEADER") or corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    n = os.environ.get("SIGNOFF_NETLIST") or corners.write_netlist(
        ["ring", "dcr", "divider", "prescaler"], os.path.join(wd, "netlist.spice"), root=ROOT)
    rec = measure(h, n, wd, a.corner, jobs=a.jobs)
    for k in ("c_vr_pf", "vr_tau_ns", "vr_tau_fit_ns", "div_tpd_ns", "div_edge_ps", "check_max_pct", "wall_s"):
        print(f"{k} = {rec[k]}")
    for c in rec["check"]:
        print(f"check band {c['band']} u {c['u']} v {c['v']}: fit {c['f_fit_mhz']} MHz, "
              f"transistors {c['f_mhz']} MHz, {c['diff_pct']:+.4f} %")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(rec, f, indent=1)


if __name__ == "__main__":
    main()
