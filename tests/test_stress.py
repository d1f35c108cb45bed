#!/usr/bin/env python3
"""Known answers for the switch stress bench (benches/measure/stress.py): which devices it probes,
how it names their nets in the deck, and how it reads a log.

    python3 -m unittest tests/test_stress.py
"""
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import stress  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "cells", "ring.spice")


class Devices(unittest.TestCase):
    def test_every_capacitor_plate_has_its_switch(self):
        plates = set()
        with open(SCHEMATIC) as fh:
            lines = fh.readlines()
        for line in lines:
            f = line.split()
            if f and f[0].startswith("XC") and "cap_mim" in line:
                plates.update(n for n in f[1:3] if n.startswith("cb"))
        touched = set()
        for _, d, _, s, _ in stress.switches(SCHEMATIC):
            touched.update(n for n in (d, s) if n.startswith("cb"))
        self.assertEqual(len(plates), 14 * 2 + 16)
        self.assertEqual(plates, touched)

    def test_ports_and_inner_nets(self):
        ports = stress.ring_ports(SCHEMATIC)
        self.assertEqual(ports[0], "VR")
        self.assertEqual(ports[-3:], ["CK", "VDD", "VSS"])
        pm = dict(zip(ports, ["vr"] + [p.lower() for p in ports[1:-3]] + ["ck", "vdd", "0"]))
        self.assertEqual(stress.probe("VSS", pm), "0")
        self.assertEqual(stress.probe("BAND_T8", pm), "v(band_t8)")
        self.assertEqual(stress.probe("cb8p0", pm), "v(xr.cb8p0)")

    def test_deck_probes_each_switch_three_ways(self):
        text = stress.deck_text("h.spice", "n.spice", "mid_prop", SCHEMATIC, 1.8)
        n = len(stress.switches(SCHEMATIC))
        self.assertEqual(text.count("echo \"stress "), 3 * n)
        self.assertIn("Xbbup_n", text)
        self.assertIn("rise=16", text)


class Logs(unittest.TestCase):
    def fake_run(self, log):
        def run(cmd, capture_output, text, cwd):
            return mock.Mock(returncode=0, stdout=log, stderr="")
        return run

    def log_for(self, value, edges=True):
        lines = ["f_mhz = 812.5"] + (["ck_edges_done = 5.1e-08"] if edges else [])
        for name, *_ in stress.switches(SCHEMATIC):
            for tag in ("gd", "gs", "ds"):
                lines.append(f"stress {name} {tag} {value if tag == 'gd' else 0.5}")
        return "\n".join(lines) + "\n"

    def test_worst_is_read(self):
        with tempfile.TemporaryDirectory() as wd, \
                mock.patch.object(stress.subprocess, "run", self.fake_run(self.log_for(2.25))):
            case, f, s = stress.run_case(("h", "n", wd, "top", SCHEMATIC, 1.8))
        self.assertEqual(case, "top")
        self.assertAlmostEqual(f, 812.5)
        self.assertAlmostEqual(max(s.values()), 2.25)

    def test_stopped_ring_fails(self):
        with tempfile.TemporaryDirectory() as wd, \
                mock.patch.object(stress.subprocess, "run", self.fake_run(self.log_for(1.0, edges=False))):
            with self.assertRaises(stress.StressError):
                stress.run_case(("h", "n", wd, "top", SCHEMATIC, 1.8))

    def test_missing_figures_fail(self):
        log = "\n".join(self.log_for(1.0).split("\n")[:-5]) + "\n"
        with tempfile.TemporaryDirectory() as wd, \
                mock.patch.object(stress.subprocess, "run", self.fake_run(log)):
            with self.assertRaises(stress.StressError):
                stress.run_case(("h", "n", wd, "top", SCHEMATIC, 1.8))


if __name__ == "__main__":
    unittest.main()
