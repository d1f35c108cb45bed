"""Oscillator measurement: ring + DCR in transistors at one corner.

measure(header, netlist, workdir, corner, jobs=2) runs plain ngspice decks that
.include the corner header and the leaf-cell netlist (cells ring and dcr) and
returns the record of docs/design.md:

  bands          per band b: u (DCR codes swept), f_mhz, vr (mean VR, V), p_mw; band b < 15 is
                 b of the 14 BAND_T units off with the vernier's 16 sub-units on (BAND_V low,
                 where the search leaves it); band 15 is every unit and sub-unit off
  f_low_mhz      band 0, u = 0
  f_high_mhz     band 15, F = 255, PROP off
  vernier        at u = 128 of bands 8 and 13: f with 4, 8, 12, 16 (band 8) and 8, 16 (band 13)
                 sub-units off, beside the next band with all on
  vernier_ratio  the vernier's full period change over the band unit's, (T(b, 0) - T(b, 16 off)) /
                 (T(b, 0) - T(b + 1, 0)), mean of bands 8 and 13 (the model's vernier gain; from
                 band 14 the walk ends on band 15 itself, a ratio of 1 by construction)
  vernier_swap_pct  largest |T(b, 16 off) - T(b + 1, all on)| in % of the band step: the swap of
                 the vernier for a band unit leaves this, because a unit's transmission gate and
                 plate metal are not sixteen sub-units' (cells/ring.spice)
  vernier_inl_pct   largest deviation of T(b, v) from a line in v, in % of the band step
  band_overlap_pct  least over adjacent pairs of
                 (f(b, 255) - f(b+1, 0)) / (f(b+1, 128) - f(b, 128)) * 100
  span_pct_min   (f(b, 255) - f(b, 0)) / f(b, 128) * 100, worst band
  lsb_pct_max    largest step per code as % of f: 32-code steps over the sweep,
                 a three-point slope at u = 0, and 8-code steps at u = 0, 128 and
                 247 of bands 0, 8 and 15 (single codes are below the accuracy
                 of 50 points a cycle)
  lsb_pct_op     the same over u = 32..224 (the codes a lock uses)
  vr_tau_ns      VR time constant for a fine step of 16 codes (band 15, F 128 -> 144)
  start_ok       1 if the ring starts on RUN from the DC point with DCR_EN low and
                 from every node at 0 V, and stays still while RUN is low
  vr_min_ratio   VR / VDD at u = 0 (the lowest code), worst band
  p_mw_800       VDD power of ring + buffer + DCR at the point nearest 800 MHz
                 with 64 <= u <= 192

CK carries the CLK_OUT pin's 100 fF and the divider's and prescaler's load,
measured on the cells themselves at the corner and carried as one capacitance
(ck_cells, DIVIDERS); one point of the sweep runs with the held cells as a check
(ck_check_pct). RUN comes from a logic inverter.
Every point is its own deck (a failed measure cannot keep an old value); a
point without enough cycles is rerun longer, then raises, as does a failed
simulation. Frequency: rising zero crossings of the ring's differential
output p3 - n3 (slow edges, interpolated to ~1e-5), averaged over 10 cycles
after 5.5 tau of VR settling; the CK period over the same window is checked
against it (ck_err_max). Transient with trap, maximum step 1/50 of the
expected period, KLU.

CLI: python3 benches/measure/osc.py --corner tt [--jobs 2] [--out build/osc/tt.json]
     python3 benches/measure/osc.py --corner tt --point 8 128 --f-guess 800 [--dividers running]
         [--drawn build/extracted/ring.spice]
     python3 benches/measure/osc.py --corner tt --wire-factor
     python3 benches/measure/osc.py --corner ss --drawn build/extracted/ring.spice
     python3 benches/measure/osc.py --plot build/osc/tt.json docs/img/tuning_tt.png
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
import corners  # noqa: E402

U_SWEEP = [0, 32, 64, 96, 128, 160, 192, 224, 255, 320, 384]
LSB_CODES = [8, 136, 247]   # with 0, 128, 255 of the sweep: 8-code steps at the ends and mid-code
NB = 16                # bands of a record: 0..14 with the vernier's sub-units on, 15 with them off
VERNIER = [(8, (4, 8, 12, 16)), (13, (8, 16))]   # (band, vernier settings) at u = 128
C_CLK_OUT_FF = 100     # the CLK_OUT pin's load, outside the ring cell
C_EXT_FF = 125         # CK's load lumped, for decks without the cells: CLK_OUT and div.py's ck_cin_ff
# CK drives the divider and prescaler. Running cells moved f by under 3 ppm against held ones at
# tt and ss, and held cells by 0.02 % against 25 fF over the tt sweep, but doubled its time, so
# each ring deck carries the held cells' measured capacitance (ck_cells) and one point runs with
# the cells themselves; a difference over CK_CHECK_PCT raises (docs/div.md)
DIVIDERS = "measured"
CK_CELLS_FF = None
CK_CHECK_PCT = 0.05
SYNC_AFTER_RUN_NS = 5.0  # running dividers: SYNC rises this long after RUN, CK running
CK_CELLS = ["dcr", "divider", "prescaler"]   # the ring decks' cells beside the ring
SETTLE_NS = 10.0       # VR settling before the window; measure() sets it to 5.5 tau (6 to 10 ns)
N_CYC = 10             # cycles averaged
VDD = {k: v["vdd"] for k, v in corners.CORNERS.items()}


# f(u) / f(128), a rough shape of the fine curve: only sets step and stop time
U_SHAPE = {0: 0.85, 32: 0.90, 64: 0.945, 96: 0.975, 128: 1.0, 160: 1.02, 192: 1.035, 224: 1.05,
           255: 1.06, 320: 1.08, 384: 1.10}


def u_shape(u):
    ks = sorted(U_SHAPE)
    for a, b in zip(ks[:-1], ks[1:]):
        if a <= u <= b:
            return U_SHAPE[a] + (U_SHAPE[b] - U_SHAPE[a]) * (u - a) / (b - a)
    return 1.0


class SimError(RuntimeError):
    pass


def code_of_u(u):
    """DCR pin levels for a code u = F + DITH + BBUP * P / 16 (0 to 383): above 255 the PROP legs
    carry the rest, as they do at W + P/32 with BBUP high, the top of the loop's reach."""
    if u <= 255:
        return dict(F=int(u), dith=0, P=0, bbup=0)
    if abs(u - 320) < 0.2:
        return dict(F=255, dith=1, P=1023, bbup=1)
    return dict(F=255, dith=0, P=min(4095, int(round((u - 255) * 16))), bbup=1)


def dcr_pins(F, dith, P, bbup, en="en"):
    t = F // 16
    b = F % 16
    pins = [en]
    pins += ["vdd" if t > i else "0" for i in range(14, -1, -1)]
    pins += ["vdd" if (b >> i) & 1 else "0" for i in range(3, -1, -1)]
    pins += ["vdd" if dith else "0"]
    pins += ["vdd" if (P >> k) & 1 else "0" for k in range(11, -1, -1)]
    pins += ["vdd" if bbup else "0"]
    return pins


def band_v(band, v=0):
    """Band 15 is the 14 BAND_T units and the vernier's 16 sub-units off: the ring's top."""
    return (14, 16) if band == 15 else (band, v)


def ring_pins(band, run="run", v=0):
    """RUN, BAND_T13..0 (b ones, 0..14) and BAND_V15..0 (vernier v: v sub-units off, 0..16)."""
    return ([run] + ["vdd" if band > i else "0" for i in range(13, -1, -1)]
            + ["vdd" if v > j else "0" for j in range(15, -1, -1)])


def logic_drive(node, steps):
    """node driven as the logic drives it, by a sky130_fd_sc_hd__inv_1 whose input is the
    inverse of steps [(t_ns, 0 or 1), ...]."""
    pts = " ".join(f"{t:.6g}n {'0' if lv else '{vdd}'}" for t, lv in steps)
    return "\n".join([
        f"V{node}_in {node}_in 0 pwl({pts})",
        f"X{node}_n {node} {node}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        f"X{node}_p {node} {node}_in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"])


def run_rise(t_ns, edge_ns=0.05):
    return logic_drive("run", [(0, 0), (t_ns, 0), (t_ns + edge_ns, 1)])


def ck_load(mode=None, t_sync_ns=None):
    """CK's load outside the ring cell: CLK_OUT's 100 fF and the divider (N = 16) and prescaler
    cells, held or running from t_sync_ns on."""
    mode = mode or DIVIDERS
    if mode == "lumped":
        return f"Cext ck 0 {C_EXT_FF}f  ; CLK_OUT and both cells' inputs, lumped"
    if mode == "measured":
        if CK_CELLS_FF is None:
            raise SimError("CK's load of the divider and prescaler is not measured (ck_cells)")
        return (f"Cclk ck 0 {C_CLK_OUT_FF}f  ; the CLK_OUT pin\n"
                f"Ccells ck 0 {CK_CELLS_FF:.3f}f  ; the held divider and prescaler, measured")
    # the cells on a supply of their own, so that p_mw stays the ring's, the buffer's and the DCR's
    lines = [f"Cclk ck 0 {C_CLK_OUT_FF}f  ; the CLK_OUT pin", "Vdv dv_vdd 0 {vdd}"]
    if mode == "held":
        return "\n".join(lines + ["Xdiv ck dv_vdd 0 0 0 0 0 dv_fclk dv_vdd 0 divider",
                                  "Xpsc ck 0 dv_psc dv_vdd 0 prescaler"])
    if mode != "running" or t_sync_ns is None:
        raise SimError(f"dividers {mode!r}: held, lumped, or running with a SYNC time")
    return "\n".join(lines + [logic_drive("dv_sync", [(0, 0), (t_sync_ns, 0), (t_sync_ns + 0.05, 1)]),
                              "Xdiv ck dv_vdd 0 0 0 0 dv_sync dv_fclk dv_vdd 0 divider",
                              "Xpsc ck dv_sync dv_psc dv_vdd 0 prescaler",
                              "Cdv_f dv_fclk 0 20f", "Cdv_p dv_psc 0 20f"])


def deck_text(header, netlist, band, code, tstop, tmax, en_src, run_ns, uic=False,
              fine_step=None, save="v(ck) v(vr) i(Vdd) v(xr.p3,xr.n3)", datafile="out.dat", v=0,
              run_edge_ns=0.05, ck_mode=None):
    band, v = band_v(band, v)
    dp = dcr_pins(**code)
    if fine_step is not None:
        # fine_step = (t_step, F_after): thermometer/binary pins driven by PWL
        ts, f2 = fine_step
        c2 = dict(code, F=f2)
        dp2 = dcr_pins(**c2)
        srcs = []
        for k, (a, b) in enumerate(zip(dp, dp2)):
            if k == 0 or a == b:
                continue
            node = f"fs{k}"
            va = "{vdd}" if a == "vdd" else "0"
            vb = "{vdd}" if b == "vdd" else "0"
            srcs.append(f"Vfs{k} {node} 0 pwl(0 {va} {ts}n {va} {ts + 0.05}n {vb})")
            dp[k] = node
        step_src = "\n".join(srcs)
    else:
        step_src = ""
    lines = [
        f"* osc point: band {band}, vernier {v}, code {code}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}",
        en_src,
        run_rise(run_ns, run_edge_ns),
        step_src,
        "XD " + " ".join(dp) + " vr vdd 0 dcr",
        "XR vr " + " ".join(ring_pins(band, v=v)) + " ck vdd 0 ring",
        ck_load(ck_mode, t_sync_ns=run_ns + SYNC_AFTER_RUN_NS),
        f".tran {tmax:.4g}n {tstop:.4g}n{' uic' if uic else ''}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "option klu",
        "run",
        f"wrdata {datafile} {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, workdir, name):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    sp = os.path.join(workdir, name + ".sp")
    dat = os.path.join(workdir, name + ".dat")
    text = text.replace("wrdata out.dat", f"wrdata {dat}")
    with open(sp, "w") as f:
        f.write(text)
    if os.path.exists(dat):
        os.remove(dat)
    r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(dat):
        raise SimError(f"ngspice failed on {sp} (rc {r.returncode})")
    cols = None
    rows = []
    with open(dat) as f:
        for line in f:
            v = line.split()
            if not v:
                continue
            try:
                rows.append([float(x) for x in v])
            except ValueError:
                continue
    if not rows:
        raise SimError(f"no data from {sp}")
    cols = list(zip(*rows))
    # wrdata writes (time, value) pairs per vector
    t = cols[0]
    vals = [cols[2 * k + 1] for k in range(len(cols) // 2)]
    return t, vals


def rising(t, v, vth):
    out = []
    for k in range(1, len(t)):
        if v[k - 1] < vth <= v[k]:
            out.append(t[k - 1] + (vth - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    return out


def mean_between(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids)."""
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        va = v[k - 1] + (v[k] - v[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
        vb = v[k - 1] + (v[k] - v[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
        s += 0.5 * (va + vb) * (b - a)
    return s / (t1 - t0)


def point(job):
    """One tuning point: f_mhz, vr, p_mw. The period is timed on the ring's
    differential output p3 - n3 (slow, well-sampled edges); the CK period over
    the same window must agree (ck_err). Reruns, longer, if the guessed
    frequency was too high to give the cycles needed."""
    header, netlist, workdir, corner, band, u, f_guess_mhz = job[:7]
    settle = job[7] if len(job) > 7 else SETTLE_NS
    f_step_mhz = job[8] if len(job) > 8 and job[8] else f_guess_mhz
    v = job[9] if len(job) > 9 else 0
    ck_mode = job[10] if len(job) > 10 else None
    vdd = VDD[corner]
    code = code_of_u(u)
    t_run = 0.1
    name = f"pt_b{band:02d}_u{u:03d}" + (f"_v{v:02d}" if v else "") + (f"_{ck_mode}" if ck_mode else "")
    for attempt in range(3):
        T = 1e3 / f_guess_mhz                    # ns
        tstop = t_run + settle + (N_CYC + 1.5) * T * 1.08
        tmax = 1e3 / max(f_step_mhz, f_guess_mhz) / 50
        text = deck_text(header, netlist, band, code, tstop, tmax,
                         "Ven en 0 {vdd}", t_run, v=v, ck_mode=ck_mode)
        t, (ck, vr, idd, vd) = run_deck(text, workdir, name)
        tc = [x for x in rising(t, vd, 0.0) if x > (t_run + settle) * 1e-9]
        if len(tc) >= N_CYC + 1:
            break
        if len(tc) < 2:
            raise SimError(f"{name}: the ring does not run ({len(tc)} edges after settling)")
        f_guess_mhz = 1e-6 * (len(tc) - 1) / (tc[-1] - tc[0]) / 1.1
    else:
        raise SimError(f"{name}: {len(tc)} cycles after settling (need {N_CYC + 1})")
    tc = tc[-(N_CYC + 1):]
    per = (tc[-1] - tc[0]) / N_CYC
    half = N_CYC // 2
    drift = ((tc[-1] - tc[half]) - (tc[half] - tc[0])) / (tc[half] - tc[0])
    tk = [x for x in rising(t, ck, vdd / 2) if x > tc[0] - per]
    if len(tk) < N_CYC + 1:
        raise SimError(f"{name}: CK has {len(tk)} edges in the window")
    ck_per = (tk[N_CYC] - tk[0]) / N_CYC
    p_mw = -mean_between(t, idd, tc[0], tc[-1]) * vdd * 1e3
    return dict(band=band, u=u, v=v, f_mhz=1e-6 / per, vr=mean_between(t, vr, tc[0], tc[-1]),
                p_mw=p_mw, drift=drift, ck_err=ck_per / per - 1, tmax_ps=tmax * 1e3)


def ck_cells(header, netlist, workdir, corner):
    """The held divider's and prescaler's load on CK as one capacitance (fF): a CK edge of the
    ring buffer's speed into the cells, the charge of its rise and fall averaged, over VDD. Sets
    CK_CELLS_FF for every ring deck that follows in this process and its workers."""
    global CK_CELLS_FF
    vdd = VDD[corner]
    held = ck_load("held").split("\n")[1:]
    text = "\n".join([
        "* CK's load of the held divider and prescaler",
        f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}", f"Vck ckd 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)",
        "Vm ckd ck 0"] + held + [
        ".control", "set num_threads=1", "option method=trap", "tran 1p 5.2n",
        "wrdata out.dat i(Vm)", ".endc", ".end"]) + "\n"
    t, (im,) = run_deck(text, workdir, "ck_cells")
    q_rise = mean_between(t, im, 0.95e-9, 2.95e-9) * 2e-9
    q_fall = mean_between(t, im, 2.95e-9, 4.95e-9) * 2e-9
    c_ff = abs(q_rise - q_fall) / 2 / vdd * 1e15
    if not 5.0 < c_ff < 200.0 or q_rise * q_fall >= 0:
        raise SimError(f"ck_cells: {c_ff:.3g} fF from charges {q_rise:.3g} and {q_fall:.3g} C")
    CK_CELLS_FF = c_ff
    return c_ff


def tau_job(job):
    """VR response to a 16-code fine step at band 15 (F 128 -> 144)."""
    header, netlist, workdir, corner, f_guess_mhz = job
    vdd = VDD[corner]
    T = 1e3 / f_guess_mhz
    t_run, t_step = 1.0, 1.0 + SETTLE_NS
    tstop = t_step + 14.0
    text = deck_text(header, netlist, 15, code_of_u(128), tstop, T / 50,
                     "Ven en 0 {vdd}", t_run, fine_step=(t_step, 144))
    t, (ck, vr, idd, vd) = run_deck(text, workdir, "tau")
    tc = rising(t, vd, 0.0)
    # VR averaged over each CK cycle removes the ripple at the ring's edges
    pts = [(0.5 * (a + b), mean_between(t, vr, a, b)) for a, b in zip(tc[:-1], tc[1:])]
    before = [v for (x, v) in pts if t_step * 1e-9 - 5e-9 < x < t_step * 1e-9]
    after = [v for (x, v) in pts if x > tstop * 1e-9 - 4e-9]
    if len(before) < 2 or len(after) < 2:
        raise SimError("tau: too few cycles")
    v0, v1 = sum(before) / len(before), sum(after) / len(after)
    target = v0 + (1 - 1 / 2.718281828) * (v1 - v0)
    for (xa, va), (xb, vb) in zip(pts[:-1], pts[1:]):
        if xa > t_step * 1e-9 and (va - target) * (vb - target) <= 0 and vb != va:
            x = xa + (target - va) * (xb - xa) / (vb - va)
            return dict(vr_tau_ns=(x - t_step * 1e-9) * 1e9, vr_step_mv=(v1 - v0) * 1e3)
    raise SimError("tau: VR never crossed 63 % of its step")


def start_job(job):
    """Start from 0 V: DCR_EN rises at 1 ns, RUN at 21 ns; the ring must run."""
    header, netlist, workdir, corner, band, u, uic, f_guess_mhz = job
    vdd = VDD[corner]
    T = 1e3 / f_guess_mhz
    t_en, t_run = 1.0, 21.0
    tstop = t_run + 10.0 + 22 * T
    name = f"start_b{band:02d}_u{u:03d}_{'uic' if uic else 'op'}"
    text = deck_text(header, netlist, band, code_of_u(u), tstop, T / 50,
                     f"Ven en 0 pwl(0 0 {t_en}n 0 {t_en + 0.1}n {{vdd}})",
                     t_run, uic=uic, run_edge_ns=0.1)
    t, (ck, vr, idd, vd) = run_deck(text, workdir, name)
    tc = [x for x in rising(t, ck, vdd / 2) if x > (t_run + 10.0) * 1e-9]
    early = [x for x in rising(t, ck, vdd / 2) if (t_en + 8.0) * 1e-9 < x < t_run * 1e-9]
    f = 1e-6 * (len(tc) - 1) / (tc[-1] - tc[0]) if len(tc) >= 2 else 0.0
    # no CK edge before RUN (clamped), then at least 15 cycles in the last 20 T
    return dict(band=band, u=u, uic=int(uic), ok=int(len(tc) >= 15 and not early),
                cycles=len(tc), f_mhz=f)


def measure(header, netlist, workdir, corner, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    c_cells = ck_cells(header, netlist, workdir, corner)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # pass 1: VR time constant (band 15) and the mid code of bands 15 and 0
        tau = pool.submit(tau_job, (header, netlist, workdir, corner, 1800.0))
        ends = list(pool.map(point, [(header, netlist, workdir, corner, 15, 128, 1800.0),
                                     (header, netlist, workdir, corner, 0, 128, 600.0)]))
        tau = tau.result()
        settle = min(10.0, max(6.0, 5.5 * tau["vr_tau_ns"]))
        T15, T0 = 1 / ends[0]["f_mhz"], 1 / ends[1]["f_mhz"]
        fmid = {b: 1 / (T0 + (T15 - T0) * b / 15) for b in range(NB)}
        # pass 2: the rest of the sweep, each point's step from its expected frequency
        # (bands 0 and 15 at u = 128 again: the trapezoidal rule's frequency error, ~0.1 % at 50
        # points a cycle, depends on the step, so every point takes 1/50 of its own period)
        rest = [(header, netlist, workdir, corner, b, u, fmid[b] * u_shape(u), settle)
                for b in range(NB) for u in U_SWEEP]
        rest += [(header, netlist, workdir, corner, b, u, fmid[b] * u_shape(u), settle)
                 for b in (0, 8, 15) for u in LSB_CODES]
        # the vernier walked across a band unit, and its swap for the unit (F19)
        vjobs = [(header, netlist, workdir, corner, b, 128, fmid[b] * (1 + vv / 16 * (fmid[b + 1] / fmid[b] - 1)),
                  settle, None, vv) for b, vs in VERNIER for vv in vs]
        mid = []
        check = pool.submit(point, (header, netlist, workdir, corner, 8, 128, fmid[8], settle, None, 0, "held"))
        starts = [pool.submit(start_job, (header, netlist, workdir, corner, 0, 0, False, fmid[0])),
                  pool.submit(start_job, (header, netlist, workdir, corner, 15, 255, True,
                                          fmid[15] * 1.1))]
        pts = mid + list(pool.map(point, rest))
        vpts = list(pool.map(point, vjobs))
        fpt = {(r["band"], r["u"]): r["f_mhz"] for r in pts}
        starts = [s.result() for s in starts]
        ck_check_pct = (check.result()["f_mhz"] / fpt[(8, 128)] - 1) * 100
    if abs(ck_check_pct) > CK_CHECK_PCT:
        raise SimError(f"band 8, u 128: {ck_check_pct:+.3f} % with the held cells on CK against their "
                       f"measured {c_cells:.2f} fF (limit {CK_CHECK_PCT} %)")
    for s in starts:
        # started, and running at the frequency of the same point in the sweep
        s["ok"] = int(s["ok"] and abs(s["f_mhz"] / fpt[(s["band"], s["u"])] - 1) < 0.01)
    vdd = VDD[corner]
    bands = []
    for b in range(NB):
        rows = sorted([r for r in pts if r["band"] == b], key=lambda r: r["u"])
        bands.append(dict(band=b, u=[r["u"] for r in rows],
                          f_mhz=[round(r["f_mhz"], 3) for r in rows],
                          vr=[round(r["vr"], 4) for r in rows],
                          p_mw=[round(r["p_mw"], 3) for r in rows]))
    f = lambda b, u: fpt[(b, u)]
    overlap = min((f(b, 255) - f(b + 1, 0)) / (f(b + 1, 128) - f(b, 128)) * 100 for b in range(NB - 1))
    span = min((f(b, 255) - f(b, 0)) / f(b, 128) * 100 for b in range(NB))
    # vernier: the swap's residual (band b with its 16 sub-units off against band b + 1 with
    # them on) and the walk's deviation from a period linear in v, both in % of the band step
    fv = {(r["band"], r["v"]): r["f_mhz"] for r in vpts}
    vern, swap, inl, ratios = [], 0.0, 0.0, []
    for b, vs in VERNIER:
        step = 1 / f(b, 128) - 1 / f(b + 1, 128)
        t16 = 1 / fv[(b, 16)]
        for vv in vs:
            t = 1 / fv[(b, vv)]
            inl = max(inl, abs(t - (1 / f(b, 128) - (1 / f(b, 128) - t16) * vv / 16)) / step * 100)
        swap = max(swap, abs(t16 - 1 / f(b + 1, 128)) / step * 100)
        ratios.append((1 / f(b, 128) - t16) / step)
        vern.append(dict(band=b, u=128, v=[0] + list(vs), f_mhz=[round(f(b, 128), 3)]
                         + [round(fv[(b, vv)], 3) for vv in vs], f_next_mhz=round(f(b + 1, 128), 3),
                         ratio=round(ratios[-1], 5)))
    # LSB: local slope df/du / f from the sweep (three-point slope at u = 0), and
    # one-code steps measured at the ends and mid-code of bands 0, 8 and 15
    lsb_sweep, lsb_op = 0.0, 0.0
    fine = [u for u in U_SWEEP if u <= 255]
    for b in range(NB):
        fu = [f(b, u) for u in fine]
        for k in range(len(fine) - 1):
            s = (fu[k + 1] - fu[k]) / (fine[k + 1] - fine[k]) / fu[k] * 100
            lsb_sweep = max(lsb_sweep, s)
            if 32 <= fine[k] and fine[k + 1] <= 224:
                lsb_op = max(lsb_op, s)
        h = fine[1] - fine[0]
        s0 = (-3 * fu[0] + 4 * fu[1] - fu[2]) / (2 * h)
        lsb_sweep = max(lsb_sweep, s0 / fu[0] * 100)
    steps = {}
    for b in (0, 8, 15):
        for lo, hi in ((0, 8), (128, 136), (247, 255)):
            steps[f"b{b}_u{lo}-{hi}"] = round((f(b, hi) - f(b, lo)) / (hi - lo) / f(b, lo) * 100, 4)
    lsb = max(lsb_sweep, max(steps.values()))
    mono = all(b["f_mhz"][k + 1] > b["f_mhz"][k] for b in bands for k in range(len(b["u"]) - 1))
    # the printed table: the sweep codes only
    table = [[round(f(b, u), 1) for u in U_SWEEP] for b in range(NB)]
    vr_min = min(r["vr"] for r in pts if r["u"] == 0) / vdd
    near = [r for r in pts if 64 <= r["u"] <= 192]
    p800 = min(near, key=lambda r: abs(r["f_mhz"] - 800))
    rec = dict(corner=corner, bands=bands, table=table,
               f_low_mhz=round(f(0, 0), 2), f_high_mhz=round(f(15, 255), 2),
               f_top_prop_mhz=round(f(15, 320), 2),
               vernier=vern, vernier_ratio=round(sum(ratios) / len(ratios), 5),
               vernier_swap_pct=round(swap, 3), vernier_inl_pct=round(inl, 3),
               band_overlap_pct=round(overlap, 2), span_pct_min=round(span, 2),
               lsb_pct_max=round(lsb, 4), lsb_pct_op=round(lsb_op, 4), lsb_steps_pct=steps,
               monotonic=int(mono),
               vr_tau_ns=round(tau["vr_tau_ns"], 3), vr_step_mv=round(tau["vr_step_mv"], 2),
               start_ok=int(all(s["ok"] for s in starts)), starts=starts,
               vr_min_ratio=round(vr_min, 4),
               p_mw_800=round(p800["p_mw"], 3), p_point=dict(band=p800["band"], u=p800["u"],
                                                             f_mhz=round(p800["f_mhz"], 2)),
               settle_ns=round(settle, 2),
               max_drift=round(max(abs(r["drift"]) for r in pts), 6),
               ck_err_max=round(max(abs(r["ck_err"]) for r in pts), 6),
               ck_cells_ff=round(c_cells, 3), ck_check_pct=round(ck_check_pct, 4),
               wall_s=round(time.time() - t0, 1))
    return rec


def wire_factor(header, netlist, workdir, corner, jobs=2):
    """f with the ring's wire-load capacitors over f without them (band 15, u = 128)."""
    bare = os.path.join(workdir, "netlist_bare.spice")
    with open(netlist) as f, open(bare, "w") as g:
        for line in f:
            if line.startswith("CW"):
                line = "* " + line
            g.write(line)
    wd_w, wd_b = os.path.join(workdir, "wire"), os.path.join(workdir, "bare")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        w, b = pool.map(point, [(header, netlist, wd_w, corner, 15, 128, 1800.0),
                                (header, bare, wd_b, corner, 15, 128, 2500.0)])
    return dict(f_wire_mhz=round(w["f_mhz"], 2), f_bare_mhz=round(b["f_mhz"], 2),
                wire_factor=round(w["f_mhz"] / b["f_mhz"], 4))


def drawn_netlist(extracted, path):
    """The extracted ring beside the schematics of the DCR and CK's load, in one netlist."""
    with open(path, "w") as f, open(extracted) as x:
        f.write("* SECAL ring extracted from its layout, and the schematics of the DCR and CK's load\n"
                + x.read() + "\n")
        for c in CK_CELLS:
            with open(os.path.join(ROOT, "cells", c + ".spice")) as g:
                f.write(g.read() + "\n")
    return path


def drawn_factor(header, extracted, workdir, corner, jobs=2):
    """The drawing's speed factor (design review F5): the same DCR and deck as the sweep, on the
    bare schematic ring (cells/ring.spice) and on the ring extracted from layout/ring.py, at the
    top (band 15: every unit and sub-unit off, u = 255) and the bottom (band 0, u = 0). Returns
    both rings' f and the ratios."""
    bare = corners.write_netlist(["ring"] + CK_CELLS, os.path.join(workdir, "netlist_bare.spice"), root=ROOT)
    drawn = drawn_netlist(extracted, os.path.join(workdir, "netlist_drawn.spice"))
    wd_b, wd_d = os.path.join(workdir, "bare"), os.path.join(workdir, "drawn")
    if CK_CELLS_FF is None:
        ck_cells(header, bare, wd_b, corner)
    jobs_ = [(header, bare, wd_b, corner, 15, 255, 2500.0), (header, bare, wd_b, corner, 0, 0, 700.0),
             (header, drawn, wd_d, corner, 15, 255, 1500.0), (header, drawn, wd_d, corner, 0, 0, 450.0)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        bt, bb, dt, db_ = pool.map(point, jobs_)
    return dict(f_top_bare_mhz=round(bt["f_mhz"], 2), f_top_drawn_mhz=round(dt["f_mhz"], 2),
                drawn_factor_top=round(dt["f_mhz"] / bt["f_mhz"], 4),
                f_bottom_bare_mhz=round(bb["f_mhz"], 2), f_bottom_drawn_mhz=round(db_["f_mhz"], 2),
                drawn_factor_bottom=round(db_["f_mhz"] / bb["f_mhz"], 4))


def plot(rec, path):
    """Tuning curves f(u) of every band, one corner (matplotlib, imported here only)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
    for b in rec["bands"]:
        uf = sorted(zip(b["u"], b["f_mhz"]))
        ax.plot([u for u, _ in uf], [f for _, f in uf], "-", lw=1.2,
                color=plt.cm.viridis(b["band"] / 15))
    ax.axvline(255, color="0.6", lw=0.6, ls=":")
    ax.axhspan(500, 800, color="0.92", zorder=0)
    ax.set_xlabel("DCR code u (F 0..255; above 255 the PROP legs)")
    ax.set_ylabel("f (MHz)")
    ax.set_title(f"SECAL ring + DCR, corner {rec['corner']}: bands 0 (bottom) to 15 (top); "
                 f"grey: 500-800 MHz", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


FIGURES = ["f_low_mhz", "f_high_mhz", "f_top_prop_mhz", "band_overlap_pct", "vernier_swap_pct",
           "vernier_inl_pct", "lsb_pct_max",
           "lsb_pct_op",
           "span_pct_min", "monotonic", "vr_tau_ns", "start_ok", "vr_min_ratio", "p_mw_800",
           "max_drift", "ck_err_max", "ck_cells_ff", "ck_check_pct"]


def main():
    global DIVIDERS
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--plot", nargs=2, metavar=("JSON", "PNG"),
                    help="only draw the tuning curves of a record written by --out")
    ap.add_argument("--wire-factor", action="store_true",
                    help="only compare the ring with and without its wire loads (band 15, u 128)")
    ap.add_argument("--drawn", metavar="EXTRACTED_NETLIST",
                    help="only the drawing's speed factor: bare schematic ring against this extracted "
                         "ring (signoff extract), band 15 (the top) at u 255 and band 0 at u 0; "
                         "with --point, that point on this extracted ring")
    ap.add_argument("--dividers", choices=("measured", "held", "running", "lumped"), default=DIVIDERS,
                    help="the divider and prescaler on CK: their held load measured as one "
                         "capacitance, held (SYNC, RSTB low), running (N = 16), or lumped into "
                         "C_EXT_FF with CLK_OUT")
    ap.add_argument("--point", nargs=2, type=int, metavar=("BAND", "U"),
                    help="only one tuning point (its f, VR, power and wall time)")
    ap.add_argument("--f-guess", type=float, default=None, help="with --point: expected f, MHz")
    a = ap.parse_args()
    if a.plot:
        with open(a.plot[0]) as f:
            plot(json.load(f), a.plot[1])
        return
    wd = os.path.abspath(a.workdir or os.path.join(ROOT, "build", "osc", a.corner))
    os.makedirs(wd, exist_ok=True)
    h = corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    n = corners.write_netlist(["ring"] + CK_CELLS, os.path.join(wd, "netlist.spice"), root=ROOT)
    DIVIDERS = a.dividers
    if DIVIDERS == "measured" and (a.point or not a.drawn):
        print(f"ck_cells_ff = {ck_cells(h, n, wd, a.corner):.3f}")
    if a.point:
        band, u = a.point
        t0 = time.time()
        f_guess = a.f_guess or 1000.0
        net, wdp = n, wd
        if a.drawn:
            wdp = os.path.join(wd, "drawn")
            os.makedirs(wdp, exist_ok=True)
            net = drawn_netlist(os.path.abspath(a.drawn), os.path.join(wdp, "netlist_drawn.spice"))
        r = point((h, net, wdp, a.corner, band, u, f_guess, SETTLE_NS))
        print(f"dividers = {DIVIDERS}")
        for k in ("band", "u", "f_mhz", "vr", "p_mw", "ck_err"):
            print(f"{k} = {r[k]:.6g}" if isinstance(r[k], float) else f"{k} = {r[k]}")
        print(f"wall_s = {time.time() - t0:.1f}")
        return
    if a.drawn:
        wdd = os.path.join(wd, "drawn")
        os.makedirs(wdd, exist_ok=True)
        for k, v in drawn_factor(h, os.path.abspath(a.drawn), wdd, a.corner, jobs=a.jobs).items():
            print(f"{k} = {v}")
        return
    if a.wire_factor:
        for k, v in wire_factor(h, n, wd, a.corner, jobs=a.jobs).items():
            print(f"{k} = {v}")
        return
    rec = measure(h, n, wd, a.corner, jobs=a.jobs)
    for k in FIGURES:
        print(f"{k} = {rec[k]}")
    print("u      : " + " ".join(f"{u:7d}" for u in U_SWEEP))
    for b, row in enumerate(rec["table"]):
        print(f"band {b:2d}: " + " ".join(f"{x:7.1f}" for x in row))
    print("per-code step from 8-code steps, % of f: " + ", ".join(f"{k} {v}" for k, v in rec["lsb_steps_pct"].items()))
    print(f"wall_s = {rec['wall_s']}")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(rec, f, indent=1)


if __name__ == "__main__":
    main()
