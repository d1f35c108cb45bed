#!/usr/bin/env python3
"""The model's side of the phase-step comparison: the model started at another run's state.

A step file (`steps.json`) and its snapshots of the loop logic (`settling_state.vcd`) give, for
each step, the logic's registers, the codes, the REF and FCLK rises around the snapshot time and
the REF cycle from which the reference comes `step_ps` late. `run_steps` builds the model in
Icarus with every snapshot as a preset (`+define+SECAL_PRESET`), places the oscillator, the
dividers and the detector so that REF and FCLK continue where that run had them, applies the same
step and returns the phase error at every REF cycle. `make_steps` writes such a file from the model
itself (a cold start to lock, then one step at each limit-cycle state), which is how the preset is
validated (`validate`): restarted from its own snapshots, the model must repeat its own phase
errors.

    python3 model/step.py make --osc osc_loop.json --dcr dcr_loop.json --dir build/step/tt
    python3 model/step.py validate --osc osc_loop.json --dcr dcr_loop.json --dir build/step/tt
    python3 model/step.py run --steps DIR/steps.json --vcd DIR/settling_state.vcd \\
        --osc osc_loop.json --dcr dcr_loop.json --dir build/step/tt/model
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rtl_state  # noqa: E402
import run as model_run  # noqa: E402

TREF_NS = 20.0
T_LEAD_NS = 1.0          # model time of the snapshot (model/step.svh)
TPD_DIV_NS = 0.15        # secal_div
TPD_PSC_NS = 0.12        # secal_psc
RST_NS = 0.30            # secal_det
ARB_NS = 0.10
ROOT_SETTLING = "settling_cosim.u_logic"
ROOT_MODEL = "secal_model.dut"


class StepError(ValueError):
    pass


# --- build and run -----------------------------------------------------------------------------

def build(bdir, name, preset=None, dump=False, rtl_dir=None):
    """Icarus build of the harness in its step mode, with the snapshot dump or a preset file."""
    rtl_dir = rtl_dir or os.path.join(ROOT, "rtl")
    srcs = [os.path.join(HERE, s) for s in model_run.MODEL_SRC]
    rtl = sorted(os.path.join(rtl_dir, f) for f in os.listdir(rtl_dir) if f.endswith(".sv"))
    out = os.path.join(bdir, name + ".vvp")
    cmd = ["iverilog", "-g2012", "-DSECAL_STEP", "-I", HERE, "-I", rtl_dir, "-s", "secal_model",
           "-o", out]
    if preset:
        cmd += [f'-DSECAL_PRESET="{preset}"']
    if dump:
        cmd += ["-s", "step_dump"]
        srcs = srcs + [os.path.join(HERE, "step_dump.sv")]
    r = subprocess.run(cmd + srcs + rtl, capture_output=True, text=True)
    with open(os.path.join(bdir, name + ".build.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise StepError(f"iverilog failed ({name}): {r.stderr[-2000:]}")
    return out


def simulate(bdir, vvp, name, plusargs):
    cmd = ["vvp", "-n", vvp] + [f"+{a}" for a in plusargs]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=bdir)
    with open(os.path.join(bdir, name + ".log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    res = model_run.parse(r.stdout)
    if r.returncode != 0 or "sim_end_us" not in res:
        raise StepError(f"model run {name} failed; see {bdir}/{name}.log")
    if int(res.get("assert_errors", 0)):
        raise StepError(f"model run {name}: {int(res['assert_errors'])} assertions fired; "
                        f"see {bdir}/{name}.log")
    return res


def read_edges(path):
    """The step mode's edge record, in ns: REF rises, FCLK rises with SGN, FCLK falls, PSC rises,
    lock changes and the analog state at each snapshot."""
    e = {"r": [], "f": [], "sgn": [], "x": [], "p": [], "l": [], "a": []}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            t = int(w[1]) * 1e-3
            if w[0] == "f":
                e["f"].append(t)
                e["sgn"].append(int(w[2]) if w[2] in ("0", "1") else -1)
            elif w[0] == "l":
                e["l"].append((t, int(w[2])))
            elif w[0] == "a":
                e["a"].append(dict(t_ns=t, band=int(w[2]), vern=int(w[3]), fine=int(w[4]),
                                   prop=int(w[5]), dith=int(w[6]), f_mhz=float(w[7]),
                                   u_lag=float(w[8]), p_lag=float(w[9]), bbup=int(w[10]),
                                   det_rng=int(w[11]), ck_edge_ns=float(w[12]), ck=int(w[13])))
            elif w[0] in e:
                e[w[0]].append(t)
    return e


# --- phase error at every REF cycle ------------------------------------------------------------

def ref_phase(ref_ns, tref=TREF_NS):
    """The REF grid's phase: REF rise k lies at phase + k tref, the run's first rise (k = 0)
    within its first reference period."""
    if not ref_ns:
        raise StepError("no REF rise given")
    return min(ref_ns) % tref


def ref_index(t, phase, tref=TREF_NS):
    return int(math.floor((t - phase) / tref + 0.5))


def pe_by_cycle(ref_ns, fb_ns, phase, tref=TREF_NS):
    """{REF cycle: FCLK rise minus the nearest REF rise (ps)} over the REF rises given."""
    ref = sorted(ref_ns)
    out = {}
    j = 0
    for tf in sorted(fb_ns):
        while j + 1 < len(ref) and abs(ref[j + 1] - tf) <= abs(ref[j] - tf):
            j += 1
        if not ref or abs(ref[j] - tf) > tref / 2:
            continue
        k = ref_index(ref[j], phase, tref)
        pe = (tf - ref[j]) * 1e3
        if k not in out or abs(pe) < abs(out[k]):
            out[k] = pe
    return out


def pe_sequence(pe, first, last):
    """The phase errors of cycles first..last (inclusive); a missing cycle is an error."""
    miss = [k for k in range(first, last + 1) if k not in pe]
    if miss:
        raise StepError(f"no FCLK rise near REF cycles {miss[:5]} (of {first}..{last})")
    return [round(pe[k], 3) for k in range(first, last + 1)]


# --- placement of a preset start ---------------------------------------------------------------

def detector_state(ref_ns, fb_ns, t_ns, n, t_ck, bbup_now=None, offset_ps=0.0):
    """The detector model's state at t_ns, replayed from the REF and FCLK rises before it (the
    arbiter's decision for each pair, the PFD, the edge detectors and the retimer's strobe on
    each FCLK fall, floor(N/2) CK periods after the rise). An exact tie takes bbup_now, the
    other run's BBUP at t_ns, where given."""
    ev = [(t, "r") for t in ref_ns if t < t_ns] + [(t, "f") for t in fb_ns if t < t_ns]
    ev += [(t + (n // 2) * t_ck, "x") for t in fb_ns if t + (n // 2) * t_ck < t_ns]
    s = dict(up=0, dn=0, t_up=0.0, t_dn=0.0, up_s=0, dn_s=0, bbup=int(bbup_now or 0), sgn=0, rup=0,
             rdn=0)
    timed = []                    # (time, kind): the PFD's reset and the arbiter's decision

    def fire(t_until):
        while timed and timed[0][0] <= t_until:
            t, kind = timed.pop(0)
            if kind == "rst":
                s["up"] = s["dn"] = 0
            else:
                if s["up"] and s["dn"]:
                    dt = (s["t_dn"] - s["t_up"]) * 1e3 - offset_ps
                    if abs(dt) < 1e-6 and bbup_now is not None:
                        s["bbup"] = int(bbup_now)
                    else:
                        s["bbup"] = int(dt > 0)
                else:
                    s["bbup"] = s["up"]

    for t, kind in sorted(ev):
        fire(t)
        before = s["up"] | s["dn"]
        if kind == "r" and not s["up"]:
            s.update(up=1, t_up=t, up_s=1)
        elif kind == "f" and not s["dn"]:
            s.update(dn=1, t_dn=t, dn_s=1)
        elif kind == "x":
            s.update(rup=s["up_s"] & s["bbup"], rdn=s["dn_s"] & (1 - s["bbup"]), sgn=s["bbup"],
                     up_s=0, dn_s=0)
        if not before and (s["up"] | s["dn"]):
            timed.append((t + ARB_NS, "arb"))
        if kind in "rf" and s["up"] and s["dn"]:
            timed.append((t + RST_NS, "rst"))
        timed.sort()
    fire(t_ns)
    return s


def placement(entry, n, tref=TREF_NS, exact=False):
    """Plusargs that start the model at a step entry's snapshot: the REF grid and the step,
    the next CK rise and the divider's count from the FCLK rises, the prescaler's count, the
    detector's state. Model time T_LEAD_NS is the entry's t_ns. exact takes the model's own
    state where a step file made by make_steps carries it (model_state), for its validation."""
    t_ns = float(entry["t_ns"])
    ref = sorted(float(x) for x in entry["ref_ns"])
    fb = sorted(float(x) for x in entry["fb_ns"])
    phase = ref_phase(ref, tref)

    def model(t):
        return t - t_ns + T_LEAD_NS

    ref_before = [r for r in ref if r < t_ns]
    fb_before = [t for t in fb if t < t_ns]
    fb_after = [t for t in fb if t > t_ns]
    if not ref_before or not fb_before or not fb_after:
        raise StepError(f"step at t_ns {t_ns}: REF and FCLK rises before and after it are needed")
    k_prev = ref_index(ref_before[-1], phase, tref)
    # the grid from the last REF rise before the snapshot: those after it may already be late
    ref0 = model(ref_before[-1]) + tref
    step_ref = int(entry["step_cycle"]) - (k_prev + 1)
    if step_ref < 0:
        raise StepError(f"step at t_ns {t_ns}: the snapshot comes after the step's first late REF rise")

    fb_prev, fb_next = fb_before[-1], fb_after[0]
    t_ck = (fb_next - fb_prev) / n
    if not 0.5 / 1.3 < t_ck < 3.5:
        raise StepError(f"step at t_ns {t_ns}: FCLK rises {fb_prev} and {fb_next} give a CK period "
                        f"of {t_ck:.4f} ns at N = {n}")
    args = {"ref0_ns": ref0, "step_ref": step_ref}
    t_prod = fb_next - TPD_DIV_NS        # the CK rise that makes the next FCLK rise
    ck_after = sorted(float(x) for x in entry.get("ck_ns", []) if float(x) > t_ns)
    if t_prod > t_ns:
        m = min(n, int(math.floor((t_prod - t_ns) / t_ck)) + 1)
        t1 = t_prod - (m - 1) * t_ck
        if ck_after:
            # the other run's CK rises, where it gives them: the next one, and the count from it
            t1 = ck_after[0]
            m = min(n, max(1, int(round((t_prod - t1) / t_ck)) + 1))
        c = n - m
        args.update(pre_ck_ns=model(t1), pre_div_c=c, pre_div_q=int(c < n // 2))
    else:
        args.update(pre_ck_ns=model(t_prod + t_ck), pre_div_c=0, pre_div_q=0,
                     pre_fclk_ns=model(fb_next))
    ms = entry.get("model_state") if exact else None
    if ms:
        # the model's own snapshot: its next CK edge exactly (a rise, or the fall before one),
        # VR's lag and the detector's random stream where they were
        t1 = float(ms["ck_edge_ns"])
        if ms["ck"]:
            t1 += 500.0 / float(entry["f_mhz"])
        args.update(pre_ck_ns=model(t1), pre_uf=float(ms["u_lag"]), pre_pf=float(ms["p_lag"]),
                    pre_rng=int(ms["det_rng"]))
    if entry.get("psc_ns"):
        p_after = [t for t in entry["psc_ns"] if t > t_ns]
        if p_after:
            t_p = p_after[0] - TPD_PSC_NS
            m = max(1, int(math.floor((t_p - t_ns) / t_ck)) + 1)
            args["pre_psc_c"] = (3 - (m - 1)) % 8
    det = detector_state(ref, fb, t_ns, n, t_ck, entry.get("bbup"))
    args.update(pre_up=det["up"], pre_dn=det["dn"], pre_t_up=model(det["t_up"]),
                pre_t_dn=model(det["t_dn"]), pre_up_s=det["up_s"], pre_dn_s=det["dn_s"],
                pre_bbup=det["bbup"], pre_sgn=det["sgn"], pre_rup=det["rup"], pre_rdn=det["rdn"])
    return args, k_prev + 1, phase


# --- preset runs ---------------------------------------------------------------------------------

def preset_file(path, snaps, indexes, root):
    """One case item a step: the registers of its snapshot, as assignments under dut."""
    enums = rtl_state.enum_registers(os.path.join(ROOT, "rtl"))
    lines = ["case (k)"]
    for k, idx in enumerate(indexes):
        if not 0 <= idx < len(snaps):
            raise StepError(f"snapshot {idx} is not in the state file ({len(snaps)} snapshots)")
        body = rtl_state.preset_lines(snaps[idx][1], root, "dut", enums)
        lines += [f"  {k}: begin"] + ["    " + s for s in body] + ["  end"]
    lines += ["  default: begin", '    $display("step: FATAL no preset %0d", k);', "    $fatal(1);",
              "  end", "endcase"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def load_steps(path):
    try:
        with open(path) as f:
            d = json.load(f)
    except (OSError, ValueError) as e:
        raise StepError(f"{path}: {e}")
    for key in ("n", "step_ps", "steps"):
        if key not in d:
            raise StepError(f"{path}: no '{key}'")
    if not d["steps"]:
        raise StepError(f"{path}: no steps")
    for s in d["steps"]:
        for key in ("state", "snapshot", "t_ns", "step_cycle", "ref_ns", "fb_ns", "pe_ps", "pe_first"):
            if key not in s:
                raise StepError(f"{path}: a step has no '{key}'")
    return d


def write_table(bdir, osc, dcr):
    with open(osc) as f:
        rec = json.load(f)
    with open(dcr) as f:
        d = json.load(f)
    path = os.path.join(bdir, "osc_table.txt")
    model_run.write_table(rec, path, d)
    return path


def run_steps(steps_path, vcd_path, osc, dcr, bdir, jobs=2, root=None, extra_cycles=None, exact=False):
    """The model from every step's snapshot, each with its step: {state: result}, with the phase
    error at every REF cycle from pe_first before the step to as far as the other run's record
    goes and at least extra_cycles past the step."""
    bdir = os.path.abspath(bdir)
    os.makedirs(bdir, exist_ok=True)
    d = load_steps(steps_path)
    root = root or d.get("root", ROOT_SETTLING)
    n = int(d["n"])
    tref = float(d.get("tref_ns", TREF_NS))
    try:
        snaps = rtl_state.snapshots(vcd_path)
    except (OSError, rtl_state.VcdError) as e:
        raise StepError(str(e))
    # a dump opened without $dumpoff in its first time step writes an initial section at time 0,
    # which is not a snapshot
    if snaps and snaps[0][0] == 0:
        snaps = snaps[1:]
    table = write_table(bdir, osc, dcr)
    preset = os.path.join(bdir, "preset.svh")
    preset_file(preset, snaps, [int(s["snapshot"]) for s in d["steps"]], root)
    vvp = build(bdir, "step_preset", preset=preset)

    def one(k, s):
        args, k0, phase = placement(s, n, tref, exact)
        first = int(s["step_cycle"]) + int(s["pe_first"])
        last = first + len(s["pe_ps"]) - 1
        if extra_cycles is not None:
            last = max(last, int(s["step_cycle"]) + extra_cycles)
        stop = args["ref0_ns"] + (last + 2 - k0) * tref
        name = f"step_s{s['state']}"
        edges = os.path.join(bdir, name + ".edges")
        plus = [f"osc_table={table}", "scenario=step", f"N={n}", f"pre_state={k}",
                f"step_ps={float(d['step_ps'])}", f"stop_ns={stop:.3f}", f"edge_file={edges}",
                "seed=1", "det_offset_ps=0", "det_meta_ps=0"]
        plus += [f"{a}={v:.6f}" if isinstance(v, float) else f"{a}={v}" for a, v in args.items()]
        res = simulate(bdir, vvp, name, plus)
        e = read_edges(edges)
        # model rise i is the other run's REF cycle k0 + i
        ref_other = [t - T_LEAD_NS + float(s["t_ns"]) for t in e["r"]]
        fb_other = [t - T_LEAD_NS + float(s["t_ns"]) for t in e["f"]]
        pe = pe_by_cycle(ref_other, fb_other, phase, tref)
        after = [k for k in pe if k >= k0]
        if not after:
            raise StepError(f"state {s['state']}: no phase error recorded after the preset")
        lo = max(first, min(after))
        # the cycles before the snapshot are the other run's own: the model continues it from there
        seq = [float(v) for v in s["pe_ps"][:lo - first]] + pe_sequence(pe, lo, last)
        return dict(state=int(s["state"]), step_cycle=int(s["step_cycle"]), pe_first=int(s["pe_first"]),
                    pe_ps=seq, model_first=lo - int(s["step_cycle"]), lock_end=int(res.get("lock_end", 0)),
                    gain_end=int(res.get("gain_end", 0)))

    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
        futs = [ex.submit(one, k, s) for k, s in enumerate(d["steps"])]
        out = [f.result() for f in futs]
    return {r["state"]: r for r in out}


# --- the model's own step file -----------------------------------------------------------------

def sign_period(signs, longest):
    """Smallest P with signs[i] == signs[i + P] over the whole sequence, or None."""
    for p in range(1, longest + 1):
        if all(signs[i] == signs[i + p] for i in range(len(signs) - p)):
            return p
    return None


def lock_time(e, window_ps=100.0):
    """The last lock rise from which lock stayed up and every FCLK rise was within the window
    of its REF rise, to the end of the record (ns), or None."""
    if not e["l"] or e["l"][-1][1] != 1:
        return None
    t_rise = e["l"][-1][0]
    phase = ref_phase(e["r"])
    pe = pe_by_cycle(e["r"], [t for t in e["f"] if t >= t_rise], phase)
    bad = [k for k, v in pe.items() if abs(v) > window_ps]
    return max(t_rise, (max(bad) + 1) * TREF_NS + phase) if bad else t_rise


def make_steps(osc, dcr, out, n=16, step_ps=200.0, hold_us=5.0, settle_cycles=1500, corner="",
               pe_first=-16, jobs=2):
    """A step file and its state file from the model: cold start, lock held hold_us, then the
    locked sign pattern's period P over 512 cycles; one state for each REF cycle of it (eight
    spread over it when P > 8). Each step's snapshot is taken 20 REF cycles before its step."""
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    bdir = os.path.join(out, "make")
    os.makedirs(bdir, exist_ok=True)
    table = write_table(bdir, osc, dcr)
    vvp = build(bdir, "step_snap", dump=True)
    common = [f"osc_table={table}", "scenario=snap", f"N={n}", "seed=1", "det_offset_ps=0",
              "det_meta_ps=0"]

    # where it locks, and the sign pattern after
    plan_stop = 60000.0
    edges = os.path.join(bdir, "plan.edges")
    simulate(bdir, vvp, "plan", common + [f"stop_ns={plan_stop}", f"edge_file={edges}"])
    e = read_edges(edges)
    t_lock = lock_time(e)
    if t_lock is None or t_lock > plan_stop - 1e3 * hold_us - 512 * TREF_NS - 2e3:
        raise StepError(f"the model did not lock and hold in {plan_stop / 1e3} us at N = {n}")
    phase = ref_phase(e["r"])
    k_base = ref_index(t_lock + 1e3 * hold_us, phase) + 1
    win = [(t, s) for t, s in zip(e["f"], e["sgn"]) if t > phase + k_base * TREF_NS - 1.0][:512]
    signs = [s for t, s in win]
    period = sign_period(signs, 256)
    span = period if period is not None else 256
    cycles = list(range(period)) if period is not None and period <= 8 else \
        sorted({int(round(j * span / 8.0)) for j in range(8)})
    step_cycles = [k_base + 40 + c for c in cycles]

    # the snapshots: at lock, and 20 cycles before each step, 15 ns after a REF rise (FCLK low,
    # after the retimer's strobe)
    def at(k):
        return phase + k * TREF_NS + 15.0
    k_lock = ref_index(t_lock, phase) + 1
    snap_t = [at(k_lock)] + [at(c - 20) for c in step_cycles]
    with open(os.path.join(bdir, "snaps.txt"), "w") as f:
        f.write("\n".join(f"{t:.3f}" for t in snap_t) + "\n")
    vcd = os.path.join(out, "settling_state.vcd")
    edges = os.path.join(bdir, "snap.edges")
    simulate(bdir, vvp, "snap", common + [f"stop_ns={snap_t[-1] + 100.0}", f"edge_file={edges}",
                                         f"snap_file={os.path.join(bdir, 'snaps.txt')}",
                                         f"snap_vcd={vcd}"])
    es = read_edges(edges)
    if len(es["a"]) != len(snap_t):
        raise StepError(f"{len(es['a'])} of {len(snap_t)} snapshots taken")

    def around(ts, t):
        before = [x for x in ts if x < t][-4:]
        after = [x for x in ts if x > t][:4]
        return before + after

    def record(a, k):
        return dict(snapshot=k, t_ns=a["t_ns"], band=a["band"], vern=a["vern"], fine=a["fine"],
                    prop=a["prop"], dith=a["dith"], f_mhz=a["f_mhz"], vr=None,
                    bbup=a["bbup"], model_state=dict(u_lag=a["u_lag"], p_lag=a["p_lag"],
                                                     ck_edge_ns=a["ck_edge_ns"], ck=a["ck"],
                                                     det_rng=a["det_rng"]),
                    ref_ns=around(es["r"], a["t_ns"]), fb_ns=around(es["f"], a["t_ns"]),
                    psc_ns=around(es["p"], a["t_ns"]))

    def step_run(j, c):
        name = f"make_s{j}"
        path = os.path.join(bdir, name + ".edges")
        stop = phase + (c + settle_cycles + 1) * TREF_NS
        # model REF rise i is the file's cycle i + 1 (the first at 20 ns, phase 0)
        simulate(bdir, vvp, name, common + [f"stop_ns={stop}", f"edge_file={path}",
                                           f"step_ps={step_ps}", f"step_ref={c - ref_index(20.0, phase)}"])
        ej = read_edges(path)
        pe = pe_by_cycle(ej["r"], ej["f"], phase)
        return pe_sequence(pe, c + pe_first, c + settle_cycles - 1)

    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
        pes = list(ex.map(lambda jc: step_run(*jc), enumerate(step_cycles)))
    steps = []
    for j, c in enumerate(step_cycles):
        s = record(es["a"][j + 1], j + 1)
        s.update(state=j, step_cycle=c, pe_first=pe_first, pe_ps=pes[j])
        steps.append(s)
    lock = record(es["a"][0], 0)
    doc = {"corner": corner, "n": n, "tref_ns": TREF_NS, "step_ps": step_ps, "root": ROOT_MODEL,
           "source": "model", "sign_period": period, "lock": lock, "steps": steps}
    path = os.path.join(out, "steps.json")
    with open(path, "w") as f:
        json.dump(doc, f, indent=1)
    return path


def validate(osc, dcr, out, corner="", jobs=2):
    """The preset against the run it was taken from: a model-made step file, restarted from its
    own snapshots with the step file's fields alone and with the model's own state, and once from
    the lock snapshot with no step over 1000 cycles. Returns the per-cycle differences (ps)."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import step_response  # noqa: E402
    out = os.path.abspath(out)
    steps = make_steps(osc, dcr, out, corner=corner, jobs=jobs)
    vcd = os.path.join(out, "settling_state.vcd")
    with open(steps) as f:
        doc = json.load(f)
    report = {}

    def diffs(ref, got):
        m = min(len(ref), len(got))
        d = [abs(a - b) for a, b in zip(ref[:m], got[:m])]
        same = next((i for i, x in enumerate(d) if x > 0.5), m)
        return dict(cycles=m, equal_cycles=same, max_ps=max(d))

    for exact in (False, True):
        res = run_steps(steps, vcd, osc, dcr, os.path.join(out, "exact" if exact else "fields"), jobs,
                        exact=exact)
        cmp = step_response.compare(doc, res)
        per = {}
        for s in doc["steps"]:
            r = res[int(s["state"])]
            pre = -int(s["pe_first"])
            per[int(s["state"])] = dict(diffs(s["pe_ps"], r["pe_ps"]),
                                        pre_step_max_ps=max(abs(a - b) for a, b in
                                                            zip(s["pe_ps"][:pre], r["pe_ps"][:pre])))
        report["exact" if exact else "fields"] = dict(
            states=per, step_mismatch_pct=cmp["step_mismatch_pct"],
            t50_pct=100.0 * abs(cmp["model_t50_ns"] / cmp["settling_t50_ns"] - 1.0),
            t10_pct=100.0 * abs(cmp["model_t10_ns"] / cmp["settling_t10_ns"] - 1.0))

    # no step: from the lock snapshot, the plan run's phase errors over the next 1000 cycles
    e = read_edges(os.path.join(out, "make", "plan.edges"))
    phase = ref_phase(e["r"])
    pe = pe_by_cycle(e["r"], e["f"], phase)
    lock = dict(doc["lock"])
    k0 = ref_index(lock["t_ns"], phase) + 1
    lock.update(state=0, step_cycle=k0 + 1000, pe_first=-1000, pe_ps=pe_sequence(pe, k0, k0 + 999))
    nostep = dict(doc, steps=[lock], step_ps=0.0)
    path = os.path.join(out, "nostep.json")
    with open(path, "w") as f:
        json.dump(nostep, f, indent=1)
    for exact in (False, True):
        res = run_steps(path, vcd, osc, dcr, os.path.join(out, "nostep_exact" if exact else "nostep"),
                        jobs, exact=exact)
        report["nostep_exact" if exact else "nostep"] = diffs(lock["pe_ps"], res[0]["pe_ps"])
    with open(os.path.join(out, "validation.json"), "w") as f:
        json.dump(report, f, indent=1)
    return report


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("make", "run", "validate"))
    ap.add_argument("--osc", required=True, help="the corner's oscillator table (bench loop's osc_loop.json)")
    ap.add_argument("--dcr", required=True, help="the corner's DCR record (bench loop's dcr_loop.json)")
    ap.add_argument("--dir", required=True, help="run folder")
    ap.add_argument("--steps", help="run: the step file")
    ap.add_argument("--vcd", help="run: the state file")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corner", default="")
    ap.add_argument("--exact", action="store_true",
                    help="run: also the model's own state that a model-made step file carries")
    a = ap.parse_args()
    try:
        if a.what == "validate":
            rep = validate(a.osc, a.dcr, a.dir, corner=a.corner, jobs=a.jobs)
            for mode in ("nostep", "nostep_exact"):
                r = rep[mode]
                print(f"{mode}: {r['equal_cycles']} of {r['cycles']} cycles equal, largest difference "
                      f"{r['max_ps']:.0f} ps")
            for mode in ("fields", "exact"):
                r = rep[mode]
                for k, v in sorted(r["states"].items()):
                    print(f"{mode} state {k}: before the step within {v['pre_step_max_ps']:.0f} ps, "
                          f"{v['equal_cycles']} of {v['cycles']} cycles equal, largest difference "
                          f"{v['max_ps']:.0f} ps")
                print(f"{mode}: t50 {r['t50_pct']:.2f} %, t10 {r['t10_pct']:.2f} % apart")
        elif a.what == "make":
            print(make_steps(a.osc, a.dcr, a.dir, corner=a.corner, jobs=a.jobs))
        else:
            res = run_steps(a.steps, a.vcd, a.osc, a.dcr, a.dir, a.jobs, exact=a.exact)
            with open(os.path.join(a.dir, "model_steps.json"), "w") as f:
                json.dump(res, f, indent=1)
            for k, r in sorted(res.items()):
                print(f"state {k}: {len(r['pe_ps'])} cycles from {r['pe_first']}, lock {r['lock_end']}")
    except StepError as e:
        sys.exit(f"step: {e}")


if __name__ == "__main__":
    main()
