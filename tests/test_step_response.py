#!/usr/bin/env python3
"""Known answers for the phase-step comparison (benches/step_response.py) and the model's phase
error at each REF cycle (model/step.py).

    python3 -m unittest tests/test_step_response.py
"""
import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import step as model_step  # noqa: E402
import step_response as sr  # noqa: E402

TREF = 20.0
STEP = 200.0


def first_order(tau, cycles=400, pre=16, base=3.0, extra=None):
    """Phase error of a loop taking up a 200 ps REF delay with time constant tau (cycles)."""
    pe = [base] * pre
    for k in range(cycles):
        v = base - STEP * math.exp(-k / tau)
        if extra:
            v += extra(k)
        pe.append(v)
    return pe


def doc_of(taus, extra=None):
    return {"n": 16, "tref_ns": TREF, "step_ps": STEP,
            "steps": [{"state": j, "pe_ps": first_order(t, extra=extra), "pe_first": -16}
                      for j, t in enumerate(taus)]}


class Times(unittest.TestCase):
    def test_first_order(self):
        tau = 40.0
        t50, t10 = sr.step_times(first_order(tau), -16, STEP, 8, TREF)
        self.assertAlmostEqual(t50, tau * math.log(2) * TREF, delta=0.005 * tau * math.log(2) * TREF)
        self.assertAlmostEqual(t10, tau * math.log(10) * TREF, delta=0.005 * tau * math.log(10) * TREF)

    def test_limit_cycle_averaged_out(self):
        # a sawtooth of one period (8 cycles, +-15 ps) and an alternation (+-20 ps) riding on it
        def lc(k):
            return 15.0 * ((k % 8) - 3.5) / 3.5 + 20.0 * (-1) ** k
        tau = 40.0
        t50, t10 = sr.step_times(first_order(tau, extra=lc), -16, STEP, 8, TREF)
        self.assertAlmostEqual(t50, tau * math.log(2) * TREF, delta=0.01 * tau * math.log(2) * TREF)
        self.assertAlmostEqual(t10, tau * math.log(10) * TREF, delta=0.01 * tau * math.log(10) * TREF)

    def test_wrong_sign_fails(self):
        pe = [2 * 3.0 - v for v in first_order(40.0)]      # the phase error rising: a swapped sign
        with self.assertRaises(sr.ResponseError):
            sr.step_times(pe, -16, STEP, 8, TREF)

    def test_not_settled_fails(self):
        with self.assertRaises(sr.ResponseError):
            sr.step_times(first_order(150.0, cycles=300), -16, STEP, 8, TREF)


class Mismatch(unittest.TestCase):
    def test_factor_two(self):
        doc = doc_of([40.0, 42.0, 44.0])
        model = {s["state"]: {"pe_ps": first_order(2 * t), "pe_first": -16}
                 for s, t in zip(doc["steps"], [40.0, 42.0, 44.0])}
        for s in doc["steps"]:
            s["pe_ps"] = first_order([40.0, 42.0, 44.0][s["state"]], cycles=800)
        for m in model.values():
            m["pe_ps"] = m["pe_ps"] + [3.0] * 400
        r = sr.compare(doc, model)
        self.assertAlmostEqual(r["step_mismatch_pct"], 100.0, delta=1.0)

    def test_same_is_zero(self):
        doc = doc_of([30.0, 50.0])
        model = {s["state"]: dict(s) for s in doc["steps"]}
        self.assertEqual(sr.compare(doc, model)["step_mismatch_pct"], 0.0)

    def test_worst_either_order(self):
        self.assertAlmostEqual(sr.mismatch_pct((110.0, 130.0), (100.0, 100.0)), 30.0)
        self.assertAlmostEqual(sr.mismatch_pct((130.0, 110.0), (100.0, 100.0)), 30.0)
        self.assertAlmostEqual(sr.mismatch_pct((100.0, 100.0), (110.0, 130.0)), 100.0 * 30.0 / 130.0)
        self.assertAlmostEqual(sr.mismatch_pct((90.0, 100.0), (100.0, 100.0)), 10.0)


class Garbled(unittest.TestCase):
    def test_missing_and_garbled(self):
        good = doc_of([40.0])
        model = {0: {"pe_ps": first_order(40.0), "pe_first": -16}}
        cases = []
        d = doc_of([40.0]); del d["steps"][0]["pe_ps"]; cases.append((d, model))
        d = doc_of([40.0]); d["steps"][0]["pe_ps"][30] = float("nan"); cases.append((d, model))
        d = doc_of([40.0]); d["steps"][0]["pe_ps"][30] = "12"; cases.append((d, model))
        d = doc_of([40.0]); d["steps"][0]["pe_first"] = 4; cases.append((d, model))
        d = doc_of([40.0]); d["steps"] = []; cases.append((d, {}))
        d = doc_of([40.0]); del d["step_ps"]; cases.append((d, model))
        cases.append((good, {1: model[0]}))
        cases.append((good, {0: {"pe_ps": first_order(40.0)[:40], "pe_first": -16}}))
        cases.append((good, {0: {"pe_first": -16}}))
        for doc, m in cases:
            with self.assertRaises(sr.ResponseError):
                sr.compare(doc, m)

    def test_step_file(self):
        path = os.path.join(ROOT, "build", "tests", "bad_steps.json")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write('{"n": 16, "step_ps": 200, "steps": [{"state": 0}]}')
        with self.assertRaises(model_step.StepError):
            model_step.load_steps(path)
        with open(path, "w") as f:
            f.write('{"n": 16, "step_ps": 200, "steps": [')
        with self.assertRaises(model_step.StepError):
            model_step.load_steps(path)


class PhaseError(unittest.TestCase):
    def test_by_cycle(self):
        ref = [3.4 + 20.0 * k for k in range(100, 110)]
        fb = [r + 1e-3 * (k - 4) * 10.0 for k, r in enumerate(ref)]      # -40 .. +50 ps
        pe = model_step.pe_by_cycle(ref, fb, model_step.ref_phase(ref))
        self.assertEqual(sorted(pe), list(range(100, 110)))
        self.assertAlmostEqual(pe[100], -40.0, places=6)
        self.assertAlmostEqual(pe[109], 50.0, places=6)
        with self.assertRaises(model_step.StepError):
            model_step.pe_sequence(pe, 100, 110)

    def test_detector_state(self):
        # FB 30 ps late on the last pair: BBUP high; the strobe 8 CK periods later samples it
        ref = [20.0 * k for k in range(1, 5)]
        fb = [r + 0.03 for r in ref]
        s = model_step.detector_state(ref, fb, 75.0, 16, 1.25)
        self.assertEqual((s["bbup"], s["sgn"], s["rup"], s["rdn"], s["up"], s["dn"]), (1, 1, 1, 0, 0, 0))
        fb = [r - 0.03 for r in ref]                                     # FB early
        s = model_step.detector_state(ref, fb, 75.0, 16, 1.25)
        self.assertEqual((s["bbup"], s["sgn"], s["rup"], s["rdn"]), (0, 0, 0, 1))
        s = model_step.detector_state(ref, fb, 65.0, 16, 1.25)          # before the strobe
        self.assertEqual((s["up_s"], s["dn_s"], s["bbup"]), (1, 1, 0))


class Placement(unittest.TestCase):
    ref = [20.0 * k for k in range(1, 9)]
    fb = [r + 0.010 for r in ref]

    def entry(self, t_ns, **kw):
        return dict(t_ns=t_ns, ref_ns=self.ref, fb_ns=self.fb, step_cycle=7, **kw)

    def test_fclk_low(self):
        # next FCLK rise 100.010: its CK rise at 99.860, four CK rises after 95 ns, the first at
        # 96.110 (model time 2.110), 12 counted since the last FCLK rise
        args, k0, phase = model_step.placement(self.entry(95.0), 16)
        self.assertAlmostEqual(args["pre_ck_ns"], 2.110, places=6)
        self.assertEqual((args["pre_div_c"], args["pre_div_q"], k0), (12, 0, 5))
        self.assertAlmostEqual(args["ref0_ns"], 6.0, places=6)
        self.assertEqual(args["step_ref"], 2)
        self.assertEqual((args["pre_bbup"], args["pre_sgn"], args["pre_rup"], args["pre_rdn"]), (1, 1, 1, 0))

    def test_fclk_high(self):
        args, k0, phase = model_step.placement(self.entry(85.0), 16)
        self.assertAlmostEqual(args["pre_ck_ns"], 86.110 - 85.0 + 1.0, places=6)
        self.assertEqual((args["pre_div_c"], args["pre_div_q"]), (4, 1))

    def test_ck_given(self):
        ck = [99.8603 - 1.25 * j for j in range(8)]
        args, k0, phase = model_step.placement(self.entry(95.0, ck_ns=ck), 16)
        self.assertAlmostEqual(args["pre_ck_ns"], 2.1103, places=6)
        self.assertEqual(args["pre_div_c"], 12)

    def test_snapshot_after_step_fails(self):
        with self.assertRaises(model_step.StepError):
            model_step.placement(dict(self.entry(95.0), step_cycle=4), 16)
        with self.assertRaises(model_step.StepError):
            model_step.placement(dict(self.entry(95.0), fb_ns=self.fb[:4]), 16)


if __name__ == "__main__":
    unittest.main()
