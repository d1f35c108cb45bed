#!/usr/bin/env python3
"""The loop's response to a reference phase step, model against the settling run.

Each state's record is its phase error (FCLK rise minus the nearest REF rise, ps) at every REF
cycle, from `pe_first` cycles before the step's first late REF rise (cycle 0) to the end. Its
times are taken as follows:

1. The baseline is the mean phase error over the cycles before the step.
2. The remaining error r[k] = (baseline - pe[k]) / step_ps is 1 just after a step of step_ps
   (REF late, so the phase error falls by the step) and 0 once the loop has taken it up.
3. The limit cycle is averaged out by a centred moving average of r over one limit-cycle period
   of L REF cycles (for an even L the usual 2 x L average: L + 1 points, the end points at half
   weight), which removes every component of period L and of its divisors.
4. Between REF cycles the averaged r is interpolated linearly in time (cycle k at k x tref).
   t50 is its first fall through 0.5 after its peak. t10 is the last time its magnitude crosses
   0.1: from then to the end of the record it stays within 10 % of the step, which must hold for
   at least SETTLED_CYCLES cycles before the record ends.

The model's and the settling run's times are each averaged over the states (one limit-cycle
period), and step_mismatch_pct is the larger of |model - settling| / settling over the two means.

    python3 benches/step_response.py RUN_DIR --osc osc_loop.json --dcr dcr_loop.json
"""
import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTLED_CYCLES = 32


class ResponseError(ValueError):
    pass


def _number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ResponseError(f"{what}: {x!r} is not a finite number")
    return float(x)


def moving_average(x, period):
    """Centred moving average over one period; len(x) - 2 h values, h = period // 2, the first
    belonging to x[h]."""
    if period < 1:
        raise ResponseError(f"limit-cycle period {period} is not a positive count")
    h = period // 2
    if period % 2:
        w = [1.0 / period] * period
    else:
        w = [0.5 / period] + [1.0 / period] * (period - 1) + [0.5 / period]
    if len(x) < len(w):
        raise ResponseError(f"{len(x)} cycles are fewer than one limit-cycle period ({period})")
    return [sum(wi * x[i + j] for j, wi in enumerate(w)) for i in range(len(x) - len(w) + 1)]


def step_times(pe_ps, pe_first, step_ps, period, tref_ns=20.0):
    """(t50, t10) in ns from the step's first late REF rise, for one state's record."""
    step_ps = _number(step_ps, "step_ps")
    if step_ps <= 0:
        raise ResponseError(f"step_ps {step_ps} is not positive")
    if not isinstance(pe_first, int) or isinstance(pe_first, bool) or pe_first >= 0:
        raise ResponseError(f"pe_first {pe_first!r} must be a negative whole number of cycles")
    if not isinstance(pe_ps, (list, tuple)):
        raise ResponseError("pe_ps is not a list")
    pe = [_number(v, f"pe_ps[{i}]") for i, v in enumerate(pe_ps)]
    n_pre = -pe_first
    if len(pe) <= n_pre + period + SETTLED_CYCLES:
        raise ResponseError(f"{len(pe)} cycles from {pe_first}: too short a record")
    base = sum(pe[:n_pre]) / n_pre
    r = [(base - v) / step_ps for v in pe]
    ra = moving_average(r, period)
    k0 = period // 2 + pe_first          # cycle of ra[0]

    def t_at(i):
        return (k0 + i) * tref_ns

    peak = max(range(len(ra)), key=lambda i: ra[i])
    if ra[peak] < 0.5:
        raise ResponseError(f"the averaged response peaks at {ra[peak]:.3f} of the step: no step seen")
    t50 = None
    for i in range(peak, len(ra) - 1):
        if ra[i] > 0.5 >= ra[i + 1]:
            t50 = t_at(i) + tref_ns * (ra[i] - 0.5) / (ra[i] - ra[i + 1])
            break
    if t50 is None:
        raise ResponseError("the averaged response never falls to 50 % of the step")
    out = [i for i in range(len(ra)) if abs(ra[i]) > 0.1]
    if not out:
        raise ResponseError("the averaged response never leaves the 10 % band")
    last = out[-1]
    if last >= len(ra) - SETTLED_CYCLES:
        raise ResponseError(f"not settled within 10 % for {SETTLED_CYCLES} cycles before the record ends")
    a, b = ra[last], ra[last + 1]
    edge = 0.1 if a > 0 else -0.1
    t10 = t_at(last) + tref_ns * (a - edge) / (a - b)
    return t50, t10


def side_times(states, step_ps, period, tref_ns=20.0):
    """{state: (t50, t10)} and the means over the states, from {state: (pe_ps, pe_first)}."""
    if not states:
        raise ResponseError("no states")
    per = {}
    for k, (pe, first) in sorted(states.items()):
        try:
            per[k] = step_times(pe, first, step_ps, period, tref_ns)
        except ResponseError as e:
            raise ResponseError(f"state {k}: {e}")
    n = len(per)
    return per, (sum(v[0] for v in per.values()) / n, sum(v[1] for v in per.values()) / n)


def mismatch_pct(model, settling):
    """The worse of the two relative differences of the mean times (t50, t10), model against
    the settling run, in %."""
    for t in tuple(model) + tuple(settling):
        _number(t, "time")
    if min(settling) <= 0:
        raise ResponseError(f"settling run times {settling} must be positive")
    return max(100.0 * abs(m - s) / s for m, s in zip(model, settling))


def limit_cycle_period(doc):
    """The period the states span: the step file's sign_period where it has one up to 8, else
    the number of states, the REF cycles of one period (8 for a longer one)."""
    p = doc.get("sign_period")
    if isinstance(p, int) and 1 <= p <= 8:
        return p
    return min(8, len(doc["steps"]))


def compare(doc, model_states, period=None):
    """Per state the settling run's and the model's times and the figure, from the step file
    and the model's records ({state: {"pe_ps", "pe_first"}})."""
    try:
        step_ps = doc["step_ps"]
        tref = float(doc.get("tref_ns", 20.0))
        settling = {int(s["state"]): (s["pe_ps"], s["pe_first"]) for s in doc["steps"]}
    except (KeyError, TypeError, ValueError) as e:
        raise ResponseError(f"step file not understood: {e}")
    period = period or limit_cycle_period(doc)
    model = {}
    for k, r in model_states.items():
        try:
            model[int(k)] = (r["pe_ps"], r["pe_first"])
        except (KeyError, TypeError, ValueError) as e:
            raise ResponseError(f"model record of state {k} not understood: {e}")
    if set(model) != set(settling):
        raise ResponseError(f"states differ: settling run {sorted(settling)}, model {sorted(model)}")
    s_per, s_mean = side_times(settling, step_ps, period, tref)
    m_per, m_mean = side_times(model, step_ps, period, tref)
    return dict(period=period,
                states={k: dict(settling_t50_ns=s_per[k][0], settling_t10_ns=s_per[k][1],
                                model_t50_ns=m_per[k][0], model_t10_ns=m_per[k][1]) for k in s_per},
                settling_t50_ns=s_mean[0], settling_t10_ns=s_mean[1],
                model_t50_ns=m_mean[0], model_t10_ns=m_mean[1],
                step_mismatch_pct=mismatch_pct(m_mean, s_mean))


def model_agreement(run_dir, osc, dcr, out_dir=None, jobs=2):
    """The driver: from the settling run's folder (steps.json, settling_state.vcd) and the
    corner's oscillator table and DCR record, the model from every step's snapshot, and the
    comparison. The model's records go to out_dir (run_dir/step_model by default)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import step as model_step  # noqa: E402
    steps = os.path.join(run_dir, "steps.json")
    vcd = os.path.join(run_dir, "settling_state.vcd")
    out_dir = out_dir or os.path.join(run_dir, "step_model")
    try:
        doc = model_step.load_steps(steps)
        model = model_step.run_steps(steps, vcd, osc, dcr, out_dir, jobs=jobs,
                                     extra_cycles=1000)
    except model_step.StepError as e:
        raise ResponseError(str(e))
    res = compare(doc, model)
    res["model_records"] = model
    with open(os.path.join(out_dir, "step_response.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def plot(doc, res, path, labels=("settling run", "model")):
    """Each state's phase error after the step, both sides, and the averaged remaining error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tref = float(doc.get("tref_ns", 20.0))
    period = res["period"]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for s in doc["steps"]:
        m = res["model_records"][int(s["state"])]
        for pe, first, style, lab in ((s["pe_ps"], s["pe_first"], "-", labels[0]),
                                      (m["pe_ps"], m["pe_first"], "--", labels[1])):
            t = [(first + k) * tref * 1e-3 for k in range(len(pe))]
            ax1.plot(t, pe, style, lw=0.6, color="C0" if style == "-" else "C3",
                     label=lab if s is doc["steps"][0] else None)
            base = sum(pe[:-first]) / -first
            ra = moving_average([(base - v) / float(doc["step_ps"]) for v in pe], period)
            ax2.plot([t[k + period // 2] for k in range(len(ra))], ra, style, lw=0.6,
                     color="C0" if style == "-" else "C3", label=lab if s is doc["steps"][0] else None)
    for key, style in (("settling", "-"), ("model", "--")):
        for t in (res[f"{key}_t50_ns"], res[f"{key}_t10_ns"]):
            ax2.axvline(t * 1e-3, ls=style, lw=0.8, color="k")
    ax2.axhspan(-0.1, 0.1, color="0.9")
    ax2.axhline(0.5, lw=0.5, color="0.5")
    ax1.set(xlabel="time from the step (us)", ylabel="phase error (ps)", xlim=(-0.4, 3.0))
    ax2.set(xlabel="time from the step (us)", ylabel=f"remaining error, averaged over {period} cycles",
            xlim=(-0.4, 3.0), ylim=(-0.3, 1.1))
    ax1.legend(fontsize=7)
    ax2.set_title(f"mean t50, t10 (lines); step_mismatch_pct {res['step_mismatch_pct']:.1f}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run_dir", help="the settling run's folder (steps.json, settling_state.vcd)")
    ap.add_argument("--osc", required=True, help="the corner's oscillator table (osc_loop.json)")
    ap.add_argument("--dcr", required=True, help="the corner's DCR record (dcr_loop.json)")
    ap.add_argument("--dir", help="the model's run folder")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--png", help="plot both sides' responses here")
    ap.add_argument("--labels", default="settling run,model", help="the two sides' names in the plot")
    a = ap.parse_args()
    try:
        res = model_agreement(a.run_dir, a.osc, a.dcr, a.dir, a.jobs)
    except ResponseError as e:
        sys.exit(f"step_response: {e}")
    print("state settling_t50_ns model_t50_ns settling_t10_ns model_t10_ns")
    for k, s in sorted(res["states"].items()):
        print(f"{k} {s['settling_t50_ns']:.1f} {s['model_t50_ns']:.1f} {s['settling_t10_ns']:.1f} "
              f"{s['model_t10_ns']:.1f}")
    for key in ("settling_t50_ns", "model_t50_ns", "settling_t10_ns", "model_t10_ns", "step_mismatch_pct"):
        print(f"{key} = {res[key]:.4g}")
    if a.png:
        with open(os.path.join(a.run_dir, "steps.json")) as f:
            plot(json.load(f), res, a.png, tuple(a.labels.split(",")))


if __name__ == "__main__":
    main()
