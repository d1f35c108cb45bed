"""DCR proportional bank, measured as the loop drives it.

Every DCR instance has its own arbiter (cells/arbiter.spice), whose UP and DN come from sources with
80 ps edges through 1 kohm, and whose BBUP also drives the retimer's two BBUP gates, as in bbpd.
Each decision gives the winner a 100 ps lead, so BBUP alternates: every 10 ns for two periods (a
toggle every half REF period), then every 20 ns for one (every REF period). A word's charge is the
integral over BBUP's high half minus its low half, both taken between BBUP's own 50 % crossings and
from the current before the first edge; its static step is the settled current at the end of the
20 ns high half. P is the integer of PROP[11:0]; leg k is worth 2^(k-4) nominal units, the unit
being leg 4's own static step.

measure(header, netlist, workdir, corner, jobs=2) returns, with VR held at its locked level unless
noted:

  dcr_dyn_ratio_min      worst, over the words measured and both toggle rates, of a word's charge
                         over its static step x the high half (the architecture's DCR row: >= 0.8)
  dcr_dyn_ratio_bound    a floor for all 4095 words: the worst single-leg ratio times the worst
                         additivity factor measured (see below)
  prop_carry_dq_min_fc   smallest q(2^k) - q(2^k - 1) over k = 1..11 at both rates (must be > 0);
                         both words of a carry share a deck and its time steps
  prop_ratio             leg k alone, 10 ns halves: its charge over 2^(k-4) nominal units x the half,
                         the leg's weight as the loop drives it; prop_ratio_20 with 20 ns halves
  prop_free_ratio        VR free on the ring's measured load: the integral of VR's rise over the
                         high half minus the low half, over the leg's own VR plateau step x the half
                         (the share of its step that the ring sees once VR's lag is in), times the
                         leg's static step over 2^(k-4) nominal units (VR held); prop_free_ratio_20
                         with 20 ns halves. The plateau keeps VR's own compression of a large step
                         (0.72 of 128 units at leg 11, tt) out of the weight: the oscillator table
                         holds it
  prop_own_ratio         leg k's charge over its own static step x the half, 10 ns
  prop_static_ua, prop_unit_ratio   static steps, and each over 2^(k-4) x the unit's
  prop_dq_fc, prop_free_dv_mv       leg k's charge (10 ns) and its VR plateau step with VR free
  prop_step_pct          leg k's free-VR integral over a 10 ns half as a frequency step in % of f,
                         through the ring's gain dlnf/dVR measured with leg 9
  prop_carry_dq_fc, prop_carry_dq_fc_20   q(2^k) - q(2^k - 1), k = 1..11
  prop_sum_dev_pct       of the words with several legs (3, 7, ..., 2047, 4095), the largest departure
                         of a word's charge from the sum of its legs' charges measured alone, in %;
                         prop_sum_dev_pct_list each word's (prop_sum_dev_words), 10 ns
  vr_bbup_tau_ns         the ring at the band whose mid code runs nearest 800 MHz (u = 128), VR
                         free: 63 % time of VR's response to leg 9 (32 units) from BBUP's 50 %
                         crossing, the slower edge, against a run with word 0 (VR averaged over one
                         ring period). That run's ring load (mean current against mean VR on the two
                         plateaux) loads the free instances
  bbup_cin_ff_w1, bbup_cin_ff_wmax  charge into the DCR's BBUP pin over BBUP's first rise, / VDD
  k_vr_pct_per_mv, vr_lock_v, f_lock_mhz, band_lock   the operating point (VR with BBUP low)
  dcr_wall_s             the bench's wall time

The model builds a word's weight as the sum of 2^(k-4) x prop_free_ratio[k] over its set bits. The
legs share the header and nothing else, so a word's charge falls short of that sum as the word's
current drops vh through the header: -0.1 % or less up to word 255, -1.1 to -1.4 % at 2047 and
-2.2 to -2.7 % at 4095 (VR held, tt, ss, ff and the crossings; prop_sum_dev_pct_list). Every other
word is a sum of legs that are each measured, short by less than 4095's amount; dcr_dyn_ratio_bound
takes the worst of both and is the floor for the words not simulated.

Every deck is its own run; a failed simulation, a BBUP that does not alternate as scheduled or a
missing crossing raises SimError. Transient with trap and KLU, 0.2 ns largest step (ratios within
5e-4 of a 0.05 ns run, carries within 0.01 fC); 12 DCR decks and 4 ring decks, about 5 minutes a
corner with 2 jobs on a machine at load 10.

CLI: python3 benches/measure/dcr.py --corner tt [--jobs 2] [--out build/dcr/tt.json]
     python3 benches/measure/dcr.py --self-test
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

NLEG = 12
HALVES = ((10.0, 2), (20.0, 1))  # (half period in ns, periods); the last period of each is measured
T0 = 3.0137          # ns, first decision, off the step grid
LEAD = 0.1           # ns, the winner's lead
PULSE = 0.6          # ns, first rise to both falling (the PFD's reset)
EDGE = 0.08          # ns
R_SRC = 1000         # ohm
MAXSTEP = 0.2        # ns
U_LOCK = 128
K_TAU = 9
VDD = osc.VDD
SimError = osc.SimError


def schedule(t0, halves=HALVES):
    """Decisions (ns, UP wins): alternating, and closed by one more UP win so that the last low half
    ends on an edge."""
    ev, t = [], t0
    for half, n in halves:
        for _ in range(n):
            ev += [(t, True), (t + half, False)]
            t += 2 * half
    return ev + [(t, True)]


def pulse_pwl(ev, up, vdd):
    """UP or DN. DN is high until 0.3 ns, so the operating point holds the arbiter's latch at BBUP
    low; each decision then raises the winner LEAD before the loser."""
    v0 = 0.0 if up else vdd
    pts = [(0.0, v0), (0.3, v0), (0.3 + EDGE, 0.0)]
    for t, up_wins in ev:
        r = t if up_wins == up else t + LEAD
        pts += [(r, 0.0), (r + EDGE, vdd), (t + PULSE, vdd), (t + PULSE + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{a:.4f}n {b:.4g}" for a, b in pts) + ")"


def detector_lines(i):
    return [f"Rup{i} upsrc up{i} {R_SRC}", f"Rdn{i} dnsrc dn{i} {R_SRC}",
            f"Xa{i} up{i} dn{i} bbup{i} bbdn{i} vdd 0 arbiter",
            f"Xr{i} up{i} dn{i} bbup{i} bbdn{i} 0 rup{i} rdn{i} sgn{i} vdd 0 retimer"]


def dcr_pins(P, F=U_LOCK):
    """DCR_EN, FINE, DITH and PROP pins; BBUP and the rest are added by the deck."""
    return osc.dcr_pins(F=F, dith=0, P=P, bbup=0, en="vdd")[:-1]


def integ(t, v, a, b):
    return osc.mean_between(t, v, a, b) * (b - a)


def halves_of(t, bb, vth, name, t0=T0, halves=HALVES):
    """BBUP's halves [(rise, fall, next rise)] in seconds, one a scheduled period; raises unless
    BBUP alternates exactly as scheduled."""
    up, dn = [], []
    for k in range(1, len(t)):
        a, b = bb[k - 1], bb[k]
        if t[k] > (t0 - 0.5) * 1e-9 and (a - vth) * (b - vth) < 0:
            x = t[k - 1] + (vth - a) * (t[k] - t[k - 1]) / (b - a)
            (up if b > a else dn).append(x)
    n = sum(p for _, p in halves)
    if len(up) != n + 1 or len(dn) != n:
        raise SimError(f"{name}: BBUP rose {len(up)} and fell {len(dn)} times, not {n + 1} and {n}")
    per = [(up[k], dn[k], up[k + 1]) for k in range(n)]
    if not all(r < f < r2 for r, f, r2 in per):
        raise SimError(f"{name}: BBUP's edges out of order")
    return per


def period_charges(t, x, x0, per, halves=HALVES):
    """Per toggle rate: the high-half minus low-half integral of x - x0 over its last period (dq),
    the same over the period before (dq_prev, when there is one), the high half's length, and the
    plateau of x - x0 over the last 4 ns of the high half."""
    xs = [v - x0 for v in x]
    out, k = {}, 0
    for half, n in halves:
        dqs = [integ(t, xs, r, f) - integ(t, xs, f, r2) for r, f, r2 in per[k:k + n]]
        r, f, _ = per[k + n - 1]
        out[half] = dict(dq=dqs[-1], dq_prev=dqs[-2] if n > 1 else None, len=f - r,
                         plateau=osc.mean_between(t, xs, f - 4e-9, f - 0.3e-9))
        k += n
    return out


# --- DCR decks: each instance with its own arbiter and retimer, VR held or free --------------

def dcr_deck_job(job):
    """Instances (P, held): VR held at vr, or free on the ring's load I = i0 + g (VR - v0). cin: the
    instances whose BBUP pin current is read."""
    header, netlist, workdir, corner, inst, vr, load, cin, name = job
    vdd = VDD[corner]
    ev = schedule(T0)
    lines = [f"* dcr deck {name}: (word, VR held) {inst}", f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}", f"Vdd vdd 0 {vdd}",
             f"Vup upsrc 0 {pulse_pwl(ev, True, vdd)}", f"Vdn dnsrc 0 {pulse_pwl(ev, False, vdd)}"]
    outs = []
    for i, (P, held) in enumerate(inst):
        lines += detector_lines(i)
        pin = f"bbup{i}"
        if i in cin:
            lines.append(f"Vbi{i} bbup{i} bbin{i} 0")
            pin = f"bbin{i}"
        lines.append(f"Xd{i} " + " ".join(dcr_pins(P)) + f" {pin} vr{i} vdd 0 dcr")
        if held:
            lines.append(f"Vvr{i} vr{i} 0 {vr:.5f}")
            outs += [f"i(Vvr{i})", f"v(bbup{i})"]
        else:
            i0, g, v0 = load
            lines += [f"Gl{i} vr{i} 0 vr{i} 0 {g:.6g}", f"Il{i} vr{i} 0 dc {i0 - g * v0:.6g}"]
            outs += [f"v(vr{i})", f"v(bbup{i})"]
    outs += [f"i(Vbi{i})" for i in cin]
    lines += [".control", "set num_threads=1", "option klu", "option method=trap",
              f"tran 5p {ev[-1][0] + 0.5:.4f}n 0 {MAXSTEP}n", "wrdata out.dat " + " ".join(outs),
              ".endc", ".end"]
    t, vals = osc.run_deck("\n".join(lines) + "\n", workdir, name)
    res = []
    for i, (P, held) in enumerate(inst):
        x, bb = vals[2 * i], vals[2 * i + 1]
        per = halves_of(t, bb, vdd / 2, f"{name}, instance {i}")
        x0 = osc.mean_between(t, x, (T0 - 2.0) * 1e-9, (T0 - 0.2) * 1e-9)
        r = dict(P=P, held=held, q=period_charges(t, x, x0, per))
        if i in cin:
            ib = vals[2 * len(inst) + cin.index(i)]
            r["cin_ff"] = integ(t, ib, per[0][0] - 1e-9, per[0][0] + 1e-9) / vdd * 1e15
        res.append(r)
    return res


# --- the ring's view: ring + DCR, VR free -----------------------------------------------------

def ring_job(job):
    """Ring + DCR at (band, U_LOCK), word P, BBUP from the arbiter every 10 ns for two periods:
    t, VR, the ring's current (a 0 V source between the DCR's VR and the ring's), the ring's edges
    and BBUP's halves."""
    header, netlist, workdir, corner, band, P, f_mhz, name = job
    vdd = VDD[corner]
    t0 = 12.0137                                # RUN at 0.1 ns; VR settles (~6 tau) before
    halves = ((10.0, 2),)
    ev = schedule(t0, halves)
    step = 1e3 / f_mhz / 50
    lines = [f"* dcr free-VR point: band {band}, u {U_LOCK}, PROP word {P}",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
             f"Vdd vdd 0 {vdd}", osc.run_rise(0.1),
             f"Vup upsrc 0 {pulse_pwl(ev, True, vdd)}", f"Vdn dnsrc 0 {pulse_pwl(ev, False, vdd)}"]
    lines += detector_lines(0)
    lines += ["XD " + " ".join(dcr_pins(P)) + " bbup0 vr vdd 0 dcr", "Vm vr vrr 0",
              "XR vrr " + " ".join(osc.ring_pins(band)) + " ck vdd 0 ring",
              osc.ck_load(),
              ".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran {step:.4g}n {ev[-1][0] + 0.5:.4f}n 0 {step:.4g}n",
              "wrdata out.dat v(vr) i(Vm) v(xr.p3,xr.n3) v(bbup0)", ".endc", ".end"]
    t, (vr, im, vd, bb) = osc.run_deck("\n".join(lines) + "\n", workdir, name)
    per = halves_of(t, bb, vdd / 2, name, t0, halves)
    return dict(P=P, t=list(t), vr=list(vr), im=list(im), edges=osc.rising(t, vd, 0.0), per=per)


def t63(t, v, edge, v0, v1):
    tgt = v0 + (1 - 1 / 2.718281828) * (v1 - v0)
    for i in range(1, len(t)):
        if t[i - 1] >= edge and (v[i - 1] - tgt) * (v[i] - tgt) <= 0 and v[i] != v[i - 1]:
            x = t[i - 1] + (tgt - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            return (x - edge) * 1e9
    raise SimError("no 63 % crossing of VR's step")


def resample(t, v, dt, t0, t1):
    out, k = [], 1
    for i in range(int(round((t1 - t0) / dt)) + 1):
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
    """The run at leg K_TAU against the word-0 run: dVR averaged over one ring period; plateaux,
    63 % times and the integral over the last period's halves; the ring's gain dlnf/dVR and its
    load (mean current against mean VR on the two plateaux)."""
    dt = 5e-12
    (r1, _, _), (a, fa, a2) = r["per"][0], r["per"][-1]
    t0, t1 = r1 - 4e-9, a2
    nbox = max(1, int(round(1e-6 / f_mhz / dt)))
    vb = boxcar(resample(base["t"], base["vr"], dt, t0, t1), nbox)
    vk = boxcar(resample(r["t"], r["vr"], dt, t0, t1), nbox)
    ik = boxcar(resample(r["t"], r["im"], dt, t0, t1), nbox)
    grid = [t0 + i * dt for i in range(len(vb))]
    d = [x - y for x, y in zip(vk, vb)]

    def m(w, x0, x1):
        return osc.mean_between(grid, w, x0, x1)
    lo, hi, lo2 = (m(d, x - 2.5e-9, x - 0.5e-9) for x in (a, fa, a2))
    step = hi - 0.5 * (lo + lo2)
    ih, il = integ(grid, d, a, fa), integ(grid, d, fa, a2)

    def fwin(x0, x1):
        e = [x for x in r["edges"] if x0 <= x <= x1]
        if len(e) < 3:
            raise SimError(f"ring run, word {r['P']}: {len(e)} ring edges in a plateau")
        return (len(e) - 1) / (e[-1] - e[0])
    f_hi, f_lo = fwin(fa - 5e-9, fa), fwin(a2 - 5e-9, a2)
    v_lo, v_hi = m(vk, a2 - 3e-9, a2 - 0.5e-9), m(vk, fa - 3e-9, fa - 0.5e-9)
    i_lo, i_hi = m(ik, a2 - 3e-9, a2 - 0.5e-9), m(ik, fa - 3e-9, fa - 0.5e-9)
    return dict(dv_mv=step * 1e3, ratio=(ih - il) / (step * (fa - a)) if step else 0.0,
                tau_rise_ns=t63(grid, d, a, lo, hi), tau_fall_ns=t63(grid, d, fa, hi, lo2),
                k_vr=(f_hi / f_lo - 1) / (v_hi - v_lo), g_ring=(i_hi - i_lo) / (v_hi - v_lo),
                i_ring=i_lo, v_ring=v_lo)


# --- the record ---------------------------------------------------------------------------------

def bits(P):
    return [k for k in range(NLEG) if (P >> k) & 1]


def summarize(held, free):
    """held: {word: period_charges of its held instance}, free: {word: those of its free instance},
    with every single leg, both words of every carry and 4095 in held, every single leg in free."""
    rates = [h for h, _ in HALVES]
    legs = [1 << k for k in range(NLEG)]
    nom = [2.0 ** (k - 4) for k in range(NLEG)]
    unit = held[16][20.0]["plateau"]

    def static(P):
        return held[P][20.0]["plateau"]

    def own(P, h):
        return held[P][h]["dq"] / (abs(static(P)) * held[P][h]["len"])

    def legsum(P, h):
        return sum(held[1 << k][h]["dq"] for k in bits(P))

    rec = {}
    for h, tag in zip(rates, ("", "_20")):
        rec["prop_ratio" + tag] = [held[P][h]["dq"] / (n * unit * held[P][h]["len"])
                                   for P, n in zip(legs, nom)]
        rec["prop_free_ratio" + tag] = [free[P][h]["dq"] / (free[P][20.0]["plateau"] * free[P][h]["len"])
                                        * static(P) / (n * unit) for P, n in zip(legs, nom)]
        rec["prop_carry_dq_fc" + tag] = [(held[1 << k][h]["dq"] - held[(1 << k) - 1][h]["dq"]) * 1e15
                                         for k in range(1, NLEG)]
    rec["prop_own_ratio"] = [own(P, 10.0) for P in legs]
    rec["prop_static_ua"] = [static(P) * 1e6 for P in legs]
    rec["prop_unit_ratio"] = [static(P) / (n * unit) for P, n in zip(legs, nom)]
    rec["prop_dq_fc"] = [held[P][10.0]["dq"] * 1e15 for P in legs]
    rec["prop_free_dv_mv"] = [free[P][20.0]["plateau"] * 1e3 for P in legs]
    rec["dcr_dyn_ratio_min"] = min(own(P, h) for P in held for h in rates)
    rec["dcr_dyn_ratio_min_10"] = min(own(P, 10.0) for P in held)
    rec["dcr_dyn_ratio_min_20"] = min(own(P, 20.0) for P in held)
    rec["prop_carry_dq_min_fc"] = min(rec["prop_carry_dq_fc"] + rec["prop_carry_dq_fc_20"])

    # additivity: a word against the sum of its legs measured alone
    multi = sorted(P for P in held if len(bits(P)) > 1)
    devs = [held[P][h]["dq"] / legsum(P, h) - 1 for P in multi for h in rates]
    factors = [(held[P][h]["dq"] / legsum(P, h)) / (static(P) / sum(static(1 << k) for k in bits(P)))
               for P in multi for h in rates]
    rec["prop_sum_dev_pct"] = 100 * max(devs, key=abs)
    rec["prop_sum_dev_words"] = multi
    rec["prop_sum_dev_pct_list"] = [100 * (held[P][10.0]["dq"] / legsum(P, 10.0) - 1) for P in multi]
    worst_leg = min(own(P, h) for P in legs for h in rates)
    rec["dcr_dyn_ratio_bound"] = worst_leg * min([1.0] + factors) if worst_leg > 0 else worst_leg
    rec["prop_settle_max"] = max(abs(held[P][10.0]["dq"] - held[P][10.0]["dq_prev"])
                                 / abs(static(P) * held[P][10.0]["len"]) for P in held)
    return rec


def decks_for(corner):
    """(instances, cin, name): both words of every carry and the upper word free in one deck, word
    4095 with word 1 free in the last."""
    out = []
    for k in range(1, NLEG):
        out.append(([((1 << k) - 1, True), (1 << k, True), (1 << k, False)], [0] if k == 1 else [],
                    f"dcr_c{k}"))
    out.append(([((1 << NLEG) - 1, True), (1, False)], [0], "dcr_full"))
    return out


def measure(header, netlist, workdir, corner, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    t_start = time.time()
    if osc.CK_CELLS_FF is None:
        osc.ck_cells(header, netlist, workdir, corner)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # the operating point: the band whose mid code runs nearest 800 MHz (period linear in b)
        ends = list(pool.map(osc.point, [(header, netlist, workdir, corner, 0, U_LOCK, 600.0),
                                         (header, netlist, workdir, corner, 15, U_LOCK, 1800.0)]))
        T0b, T15 = 1 / ends[0]["f_mhz"], 1 / ends[1]["f_mhz"]
        band = min(range(16), key=lambda b: abs(1 / (T0b + (T15 - T0b) * b / 15) - 800.0))
        f_guess = 1 / (T0b + (T15 - T0b) * band / 15)
        base, big = pool.map(ring_job, [(header, netlist, workdir, corner, band, P, f_guess,
                                         f"ring_p{P}") for P in (0, 1 << K_TAU)])
        r1 = base["per"][0][0]
        vr_lock = osc.mean_between(base["t"], base["vr"], r1 - 3e-9, r1)
        e = [x for x in base["edges"] if r1 - 5e-9 <= x <= r1]
        if len(e) < 3:
            raise SimError(f"ring run, word 0: {len(e)} ring edges before BBUP's first rise")
        f_lock = 1e-6 * (len(e) - 1) / (e[-1] - e[0])
        ra = ring_analysis(base, big, f_lock)
        load = (ra["i_ring"], ra["g_ring"], ra["v_ring"])
        jobs_ = [(header, netlist, workdir, corner, inst, vr_lock, load, cin, name)
                 for inst, cin, name in decks_for(corner)]
        results = [r for d in pool.map(dcr_deck_job, jobs_) for r in d]
    held = {r["P"]: r["q"] for r in results if r["held"]}
    free = {r["P"]: r["q"] for r in results if not r["held"]}
    cin = {r["P"]: r["cin_ff"] for r in results if "cin_ff" in r}
    rec = dict(corner=corner)
    rec.update(summarize(held, free))
    rec = {k: round(v, 5) if isinstance(v, float) else [round(x, 5) for x in v] if isinstance(v, list)
           else v for k, v in rec.items()}
    rec["prop_sum_dev_words"] = [int(x) for x in rec["prop_sum_dev_words"]]
    rec["prop_step_pct"] = [round(ra["k_vr"] * free[P][10.0]["dq"] / free[P][10.0]["len"] * 100, 6)
                            for P in (1 << k for k in range(NLEG))]
    rec.update(
        bbup_cin_ff_w1=round(cin[1], 2), bbup_cin_ff_wmax=round(cin[(1 << NLEG) - 1], 2),
        vr_bbup_tau_ns=round(max(ra["tau_rise_ns"], ra["tau_fall_ns"]), 3),
        vr_bbup_tau_rise_ns=round(ra["tau_rise_ns"], 3), vr_bbup_tau_fall_ns=round(ra["tau_fall_ns"], 3),
        ring_free_ratio_k9=round(ra["ratio"], 4), ring_dv_mv_k9=round(ra["dv_mv"], 4),
        k_vr_pct_per_mv=round(ra["k_vr"] * 0.1, 5),
        ring_load_ua=round(ra["i_ring"] * 1e6, 2), ring_load_ms=round(ra["g_ring"] * 1e3, 4),
        vr_lock_v=round(vr_lock, 4), f_lock_mhz=round(f_lock, 2), band_lock=band, u_lock=U_LOCK,
        dcr_wall_s=round(time.time() - t_start, 1))
    return rec


FIGURES = ["dcr_dyn_ratio_min", "dcr_dyn_ratio_min_10", "dcr_dyn_ratio_min_20", "dcr_dyn_ratio_bound",
           "prop_carry_dq_min_fc", "prop_sum_dev_pct", "prop_settle_max", "bbup_cin_ff_w1",
           "bbup_cin_ff_wmax", "vr_bbup_tau_ns", "vr_bbup_tau_rise_ns", "vr_bbup_tau_fall_ns",
           "ring_free_ratio_k9", "ring_dv_mv_k9", "k_vr_pct_per_mv", "ring_load_ua", "ring_load_ms",
           "vr_lock_v", "f_lock_mhz", "band_lock"]
LISTS = ["prop_ratio", "prop_ratio_20", "prop_free_ratio", "prop_free_ratio_20", "prop_own_ratio",
         "prop_static_ua", "prop_unit_ratio", "prop_dq_fc", "prop_free_dv_mv", "prop_step_pct"]
CARRIES = ["prop_carry_dq_fc", "prop_carry_dq_fc_20"]


# --- self-test: known answers, both orders, garbled input ----------------------------------------

def self_test():
    vdd, d, step, i0 = 1.8, 0.5e-9, 2e-6, 1e-3
    ev = schedule(T0)
    t = [i * 5e-12 for i in range(int((ev[-1][0] + 0.5) * 200))]
    state = lambda x: sum(1 if up else -1 for s, up in ev if s * 1e-9 <= x) > 0  # noqa: E731
    bb = [vdd if state(x) else 0.0 for x in t]
    x = [i0 + (step if state(s - d) else 0.0) for s in t]
    per = halves_of(t, bb, vdd / 2, "test")
    q = period_charges(t, x, i0, per)
    for h in (10.0, 20.0):
        want = step * (h - 2 * d * 1e9) * 1e-9      # a leg late by d on both edges
        assert abs(q[h]["dq"] / want - 1) < 2e-3, (h, q[h]["dq"], want)
        assert abs(q[h]["plateau"] / step - 1) < 1e-6
    # a word that loses one edge, and one that never toggles, must raise
    for bad in (bb[:len(bb) * 3 // 4] + [0.0] * (len(bb) - len(bb) * 3 // 4), [0.0] * len(bb)):
        try:
            halves_of(t, bad, vdd / 2, "test")
        except SimError:
            continue
        raise AssertionError("a garbled BBUP was accepted")
    # synthetic words: the worst ratio and the least carry whatever the order of the words
    def fake(P, ratio, static):
        return {h: dict(dq=ratio * static * h * 1e-9, dq_prev=ratio * static * h * 1e-9, len=h * 1e-9,
                        plateau=static) for h in (10.0, 20.0)}
    words = {}
    for k in range(NLEG):
        words[1 << k] = fake(1 << k, 0.9, 2.0 ** (k - 4) * 1e-6)
        if k > 1:
            words[(1 << k) - 1] = fake((1 << k) - 1, 0.9, (2.0 ** (k - 4) - 1 / 16) * 1e-6)
    words[4095] = fake(4095, 0.9, 255.9375e-6)
    words[64] = fake(64, 0.85, 4e-6)             # the worst leg
    words[63] = fake(63, 0.95, 3.9375e-6)        # a carry that loses charge
    for order in (sorted(words), sorted(words, reverse=True)):
        h = {P: words[P] for P in order}
        r = summarize(h, h)
        assert abs(r["dcr_dyn_ratio_min"] - 0.85) < 1e-9, r["dcr_dyn_ratio_min"]
        want = (0.85 * 4 - 0.95 * 3.9375) * 20      # fC, carry 6 at 20 ns halves
        assert abs(r["prop_carry_dq_min_fc"] - want) < 1e-6, r["prop_carry_dq_min_fc"]
        assert r["prop_carry_dq_fc"][5] < 0 and min(r["prop_carry_dq_fc"][:5]) > 0
    # a leg of the wrong polarity: its static step and its charge both negative
    words[32] = fake(32, 0.9, -2e-6)
    r = summarize(words, words)
    assert r["prop_ratio"][5] < 0 and r["dcr_dyn_ratio_min"] < 0 and r["dcr_dyn_ratio_bound"] < 0
    print("dcr.py self-test passed")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    if a.self_test:
        self_test()
        return
    wd = os.path.abspath(a.workdir or os.path.join(ROOT, "build", "dcr", a.corner))
    os.makedirs(wd, exist_ok=True)
    h = corners.write_header(a.corner, os.path.join(wd, "header.spice"))
    n = corners.write_netlist(["ring", "dcr", "arbiter", "retimer", "divider", "prescaler"], os.path.join(wd, "netlist.spice"),
                              root=ROOT)
    rec = measure(h, n, wd, a.corner, jobs=a.jobs)
    for k in FIGURES:
        print(f"{k} = {rec[k]}")
    print("k      : " + " ".join(f"{k:9d}" for k in range(NLEG)))
    for k in LISTS:
        print(f"{k}: " + " ".join(f"{x:9.4g}" for x in rec[k]))
    print("carry k: " + " ".join(f"{k:9d}" for k in range(1, NLEG)))
    for k in CARRIES:
        print(f"{k}: " + " ".join(f"{x:9.4g}" for x in rec[k]))
    print("word   : " + " ".join(f"{P:9d}" for P in rec["prop_sum_dev_words"]))
    print("prop_sum_dev_pct_list: " + " ".join(f"{x:9.4g}" for x in rec["prop_sum_dev_pct_list"]))
    print(f"dcr_wall_s = {rec['dcr_wall_s']}")
    if a.out:
        with open(a.out, "w") as f:
            json.dump(rec, f, indent=1)


if __name__ == "__main__":
    main()
