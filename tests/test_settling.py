#!/usr/bin/env python3
"""Known answers for the settling run's measurements (benches/settling.py, benches/measure/ringvr.py).

    python3 -m unittest tests/test_settling.py
"""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import ringvr  # noqa: E402
import settling  # noqa: E402


class KnownAnswers(unittest.TestCase):
    def test_phase_error_sign_and_size(self):
        t_ref = np.arange(10) * 20e-9 + 3e-9
        late = settling.pe_by_ref(t_ref, t_ref + 37e-12)
        early = settling.pe_by_ref(t_ref, t_ref - 120e-12)
        assert np.allclose(late, 37e-12) and np.allclose(early, -120e-12)
        # a missing FCLK edge leaves nan there, not a neighbour's error
        pe = settling.pe_by_ref(t_ref, np.delete(t_ref, 4) + 5e-12)
        assert np.isnan(pe[4]) and np.allclose(np.delete(pe, 4), 5e-12)

    def test_crossings(self):
        t = np.linspace(0, 10e-9, 1001)
        v = 0.9 * (1 + np.sin(2 * np.pi * 0.5e9 * (t - 1e-9)))
        x = settling.crossings(t, v, 0.9)
        assert len(x) == 5 and np.allclose(x, [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], atol=1e-13)

    def test_fit_state_recovers_a_cubic(self):
        vdd = 1.8
        vr = np.array(ringvr.VR_GRID) * vdd
        x = vr / vdd - 0.9
        f = 0.8 + 2.0 * x - 3.0 * x ** 2 + 5.0 * x ** 3
        s = ringvr.fit_state(dict(vr=list(vr), f_mhz=list(f * 1e3), i_ma=list(1.2 + x)), vdd)
        assert np.allclose(s["f_poly"], [5.0, -3.0, 2.0, 0.8], atol=1e-9)
        assert s["f_res_pct"] < 1e-6
        # the ordering of the coefficients is what poly() expects (highest power first)
        assert abs(eval(ringvr.poly(s["f_poly"], "0.05")) - (0.8 + 0.1 - 0.0075 + 0.000625)) < 1e-9

    def test_events_and_garbled_input(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "ev.txt")
            with open(p, "w") as f:
                f.write("lock_pin 9384.372\nhold_end 14600.1 g 32 period 3 states 3\n"
                        "snapshot 0 14602.1 -1 729 1\nsnapshot 1 15000.0 0 749 1\n"
                        "step_cycle 750 15010.2\nsettled 0 15600.0 29\n")
            ev = settling.events(p)
            assert ev["hold_end"]["period"] == 3 and ev["hold_end"]["g"] == 32
            assert ev["step_cycles"] == [(750, 15010.2)] and ev["settled"] == {0: 15600.0}
            with open(p, "w") as f:
                f.write("hold_end 14600.1 g x period 3 states 3\n")
            try:
                settling.events(p)
            except ValueError:
                pass
            else:
                raise AssertionError("a garbled hold_end line was read")



if __name__ == "__main__":
    unittest.main()
