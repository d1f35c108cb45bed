import copy
import json
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import transistor_run as tr  # noqa: E402

CASE = os.path.join(HERE, "cases", "transistor_run_tt.json")


def edges(n=16, periods=10, tck=1.25, delay=0.4):
    ck = np.arange(n * (periods + 2)) * tck + 0.1
    fb = ck[n - 1::n][: periods + 1] + delay
    return ck, fb


def loop(pe0, cycles=10, step=4.0, drift=-1.5, reverse=None):
    """A bang-bang loop in made-up numbers (ps, MHz, LSB): each decision moves the phase by a
    proportional step and the integrator by one count, the ring's frequency follows its fine code
    with a dither of up to half an LSB, and the proportional code is an eighth of an LSB.
    reverse names the link planted backwards: detector, retimer, logic or ring."""
    rng = np.random.default_rng(3)
    pe, rows, freq, fine, prop = pe0, [], [], [], []
    cmp, bbup, sgn, moves = [], [], [], []
    for k in range(cycles):
        up = pe > 0
        b = int(up) ^ (reverse == "detector")
        s = b ^ (reverse == "retimer")
        m = (1 if s else -1) * (-1 if reverse == "logic" else 1)
        cmp.append((20.0 * (k + 1), 20.0 * (k + 1) - pe * 1e-3, pe * 1e-3))
        bbup.append(b)
        sgn.append(s)
        moves.append(m)
        dith = rng.uniform(0.0, 0.5)
        p = b * 2 / 16.0
        c = -0.8 if reverse == "ring" else 0.8
        fine.append(121 + dith)
        prop.append(p)
        freq.append(800.0 + 0.8 * (121 + dith - 121.25) + c * (p - 1 / 16.0))
        # FB late (pe > 0) and up: the ring speeds up and FB comes earlier
        pe += drift - step * (1 if (b if reverse != "ring" else 1 - b) else -1)
    rows = tr.sign_links(cmp, bbup, sgn, moves, tr.DEAD_BAND_PS * 1e-3)
    return dict(rows=rows, freq=np.array(freq), fine=np.array(fine), prop_code=np.array(prop))


class Counts(unittest.TestCase):
    def test_every_period_sixteen(self):
        ck, fb = edges()
        errors, counts = tr.count_errors(ck, fb)
        self.assertEqual(errors, 0)
        self.assertEqual(counts, [16] * 10)

    def test_missing_and_extra_ck(self):
        ck, fb = edges()
        short = np.delete(ck, 50)                      # one CK lost in the third period
        errors, counts = tr.count_errors(short, fb)
        self.assertEqual(errors, 1)
        self.assertEqual(counts[2], 15)
        extra = np.sort(np.append(ck, ck[86] + 0.3))   # one CK too many in the fifth
        errors, counts = tr.count_errors(extra, fb)
        self.assertEqual(errors, 1)
        self.assertEqual(counts[4], 17)

    def test_divide_by_eight_is_all_wrong(self):
        ck, _ = edges()
        fb = ck[7::8][:11] + 0.4
        errors, _ = tr.count_errors(ck, fb)
        self.assertEqual(errors, 10)

    def test_garbled_input_fails(self):
        ck, fb = edges()
        with self.assertRaises(ValueError):
            tr.count_errors(ck[::-1], fb)
        with self.assertRaises(ValueError):
            tr.count_errors(ck, fb[:1])
        with self.assertRaises(ValueError):
            tr.count_errors(ck[ck < fb[-1] - 2], fb)


class Comparisons(unittest.TestCase):
    def test_sign_both_orders(self):
        ref = np.arange(12) * 20.0 + 3.0
        late = tr.comparisons(ref, ref + 0.06, 0.0)
        early = tr.comparisons(ref, ref - 0.045, 0.0)
        self.assertAlmostEqual(late[0][2], 0.06)
        self.assertAlmostEqual(early[0][2], -0.045)
        self.assertEqual(len(late), 10)

    def test_missing_ref_fails(self):
        ref = np.arange(12) * 20.0 + 3.0
        with self.assertRaises(ValueError):
            tr.comparisons(np.delete(ref, 4), ref + 0.06, 0.0)
        with self.assertRaises(ValueError):
            tr.comparisons(ref, (ref + 0.06)[:5], 0.0)


class Signs(unittest.TestCase):
    def test_healthy_loop_both_signs(self):
        n, c = tr.wrong_sign([loop(60.0), loop(-60.0)])
        self.assertEqual(n, 0)
        self.assertGreater(c, 0)

    def test_planted_reversals_are_caught(self):
        for link in ("detector", "retimer", "logic", "ring"):
            n, _ = tr.wrong_sign([loop(60.0, reverse=link), loop(-60.0, reverse=link)])
            self.assertGreaterEqual(n, 10, link)

    def test_open_loop_step(self):
        rng = np.random.default_rng(5)
        p = np.tile([0.0625, 0.0], 10)
        f = 800 + 0.01 * p + rng.normal(0, 0.3, p.size)
        runs = [loop(60.0), loop(-60.0)]
        for r in runs:
            r["freq"], r["fine"], r["prop_code"] = f[:10], np.full(10, 121.0), p[:10]
        n, c = tr.wrong_sign(copy.deepcopy(runs), 30.0)
        self.assertEqual(n, 0)
        self.assertTrue(np.isnan(c))
        n, _ = tr.wrong_sign(copy.deepcopy(runs), -30.0)
        self.assertEqual(n, 20)
        with self.assertRaises(ValueError):
            tr.wrong_sign(copy.deepcopy(runs), 0.2)

    def test_dead_band(self):
        cmp = [(20.0, 19.997, 0.003), (40.0, 39.99, 0.01)]
        rows = tr.sign_links(cmp, [0, 0], [0, 0], [-1, -1], tr.DEAD_BAND_PS * 1e-3)
        self.assertEqual(rows[0]["wrong"], [])
        self.assertEqual(rows[1]["wrong"], ["detector"])

    def test_other_writer_not_judged(self):
        cmp = [(20.0, 19.94, 0.06)]
        rows = tr.sign_links(cmp, [1], [1], [None], 0.005)
        self.assertEqual(rows[0]["wrong"], [])
        rows = tr.sign_links(cmp, [1], [1], [0], 0.005)
        self.assertEqual(rows[0]["wrong"], ["logic"])

    def test_dither_does_not_pose_as_the_step(self):
        # half an LSB of dither against an eighth of an LSB of proportional code, in both orders
        # of the proportional code's sign
        rng = np.random.default_rng(7)
        p = np.tile([0.125, 0.0], 10)
        x = 121 + rng.uniform(0, 0.5, p.size)
        for c in (0.8, -0.8):
            f = 800 + 0.8 * x + c * p
            self.assertEqual(np.sign(tr.ring_sign(f, x, p)[0]), np.sign(c))

    def test_unresolved_ring_fails(self):
        # the proportional code's effect buried in an unmodelled wander of the frequency
        rng = np.random.default_rng(5)
        p = np.tile([0.125, 0.0], 10)
        f = 800 + 0.01 * p + rng.normal(0, 0.3, p.size)
        run = dict(rows=[], freq=f, fine=np.full(p.size, 121.0), prop_code=p)
        with self.assertRaises(ValueError):
            tr.wrong_sign([run])

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            tr.ring_sign([800.0] * 6, [121.0] * 6, [0.125] * 6)
        with self.assertRaises(ValueError):
            tr.ring_sign([800.0, np.nan, 800.1, 800.0], [121.0] * 4, [0.0, 0.125, 0.0, 0.125])
        with self.assertRaises(ValueError):
            tr.sign_links([(20.0, 19.94, 0.06)], [2], [1], [1], 0.005)
        with self.assertRaises(ValueError):
            tr.sign_links([(20.0, 19.94, 0.06)], [1, 1], [1], [1], 0.005)


class StepFile(unittest.TestCase):
    def write(self, entry):
        import tempfile
        f = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump({"corner": "tt", "n": 16, "lock": entry, "steps": []}, f)
        f.close()
        return f.name

    def entry(self, t_ns, late):
        ref = [1000.0 + 20 * k for k in range(-4, 4)]
        fb = [r + (0.03 if late else -0.03) for r in ref]
        return {"snapshot": 0, "t_ns": t_ns, "band": 12, "vern": 0, "fine": 121, "prop": 2,
                "dith": 0, "ref_ns": ref, "fb_ns": fb}

    def test_last_decision_both_orders(self):
        e, _ = tr.settling_state(self.write(self.entry(985.0, True)), 0)
        self.assertEqual(e["bbup"], 1)
        e, _ = tr.settling_state(self.write(self.entry(985.0, False)), 0)
        self.assertEqual(e["bbup"], 0)

    def test_side_by_side(self):
        e = dict(self.entry(985.0, True), pe_ps=[-16.0, 4.0, 24.0])
        lines = []
        tr.compare_settling({"plus": {"pe_ps": [60.0, 50.0]}}, e, log=lines.append)
        self.assertEqual(lines[1].split(), ["1", "+60.00", "-16.00"])
        self.assertEqual(lines[3].split(), ["3", "-", "+24.00"])

    def test_snapshot_between_edges_fails(self):
        with self.assertRaises(tr.RunError):
            tr.settling_state(self.write(self.entry(1000.01, True)), 0)
        with self.assertRaises(tr.RunError):
            tr.settling_state(self.write(self.entry(985.0, True)), 3)


@unittest.skipUnless(os.path.exists(CASE), "no recorded transistor run")
class RecordedRun(unittest.TestCase):
    """The tt transistor run's per-cycle records, and copies of them with one link reversed."""

    def load(self):
        runs = json.load(open(CASE))["runs"]
        for r in runs:
            for k in ("freq", "fine", "prop_code", "freq_all", "fine_all", "prop_all"):
                r[k] = np.array(r[k])
        return runs

    def test_recorded_run_has_the_right_sign(self):
        n, c = tr.wrong_sign(self.load())
        self.assertEqual(n, 0)
        self.assertGreater(c, 0)

    def test_planted_copies(self):
        base = self.load()
        # the detector reversed: BBUP, and so SGN, against the edge order
        runs = copy.deepcopy(base)
        for r in runs:
            for row in r["rows"]:
                row["wrong"] = []
                row["bbup"] = 1 - row["bbup"]
                row["sgn"] = 1 - row["sgn"]
            r["rows"] = tr.sign_links([(x["t_fb"], x["t_fb"] - x["pe"], x["pe"]) for x in r["rows"]],
                                      [x["bbup"] for x in r["rows"]], [x["sgn"] for x in r["rows"]],
                                      [x["move"] for x in r["rows"]], tr.DEAD_BAND_PS * 1e-3)
        n, _ = tr.wrong_sign(runs)
        self.assertGreater(n, 0, "reversed detector")

        # the BBUP-to-DCR path reversed: the ring answers the proportional code backwards
        c0, _, _ = tr.ring_sign(*(np.concatenate([r[k] for r in base])
                               for k in ("freq_all", "fine_all", "prop_all")))
        runs = copy.deepcopy(base)
        for r in runs:
            r["freq_all"] = r["freq_all"] - 2 * c0 * r["prop_all"]
        n, c = tr.wrong_sign(runs)
        self.assertLess(c, 0)
        self.assertEqual(n, sum(len(r["rows"]) for r in runs), "reversed BBUP-to-DCR path")

        # the logic reversed: the integrator moves against SGN
        runs = copy.deepcopy(base)
        for r in runs:
            for row in r["rows"]:
                if row["move"] is not None:
                    row["move"] = -row["move"]
            r["rows"] = tr.sign_links([(x["t_fb"], x["t_fb"] - x["pe"], x["pe"]) for x in r["rows"]],
                                      [x["bbup"] for x in r["rows"]], [x["sgn"] for x in r["rows"]],
                                      [x["move"] for x in r["rows"]], tr.DEAD_BAND_PS * 1e-3)
        n, _ = tr.wrong_sign(runs)
        self.assertGreater(n, 0, "reversed logic")


if __name__ == "__main__":
    unittest.main()
