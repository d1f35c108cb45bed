#!/usr/bin/env python3
"""Each block's shortest bench at the crossings the specification's ranges allow.

    python3 benches/crossings.py [--blocks det,div,dcr,ring] [--corners ss_cold,...] [--jobs 2]

Runs outside CI (make crossings). The drawn ring is taken extracted from the ring's own
configuration (signoff sim signoff/ring.toml ring) and measured at its two ends; the other blocks
run their own measurement CLI. Each run's log and figures go to build/crossings/CORNER/BLOCK.*,
and the table below is printed and written to build/crossings/table.md. A run that fails, or
that prints none of its block's figures, fails the script.
"""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402

OUT = os.path.join(ROOT, "build", "crossings")
RING_SIM = os.path.join(ROOT, "build", "signoff", "ring.sim.ring", "spec", "ring", "tt", "cells.spice")
EXTRACTED = os.path.join(OUT, "ring_extracted.spice")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# figures of each block shown in the table, with the architecture's budget where it has one
COLUMNS = {
    "det": [("pfd_min_pulse_ps", ">= 150"), ("pfd_reset_ns", "<= 0.6"), ("refbuf_delay_ns", "<= 0.3"),
            ("refbuf_hyst_mv", ""), ("offset_ps", ""), ("r3_ok", "1")],
    "div": [("div_ok", "1"), ("f_max_ghz", ""), ("p_div_mw", ""), ("p_psc_mw", "")],
    "dcr": [("dcr_dyn_ratio_min", ">= 0.8"), ("prop_carry_dq_min_fc", "> 0"), ("vr_lock_v", "")],
    "ring": [("f_top_drawn_mhz", ">= 800"), ("f_bottom_drawn_mhz", "<= 500")],
}


def command(block, corner, jobs):
    measure = os.path.join(ROOT, "benches", "measure")
    work = os.path.join(OUT, corner, block)
    if block == "det":
        return [sys.executable, os.path.join(measure, "det.py"), "--corner", corner, "--jobs", str(jobs),
                "--dir", os.path.relpath(os.path.join(OUT, "det"), ROOT)]
    if block == "div":
        return [sys.executable, os.path.join(measure, "div.py"), "--corner", corner, "--jobs", str(jobs),
                "--dir", os.path.join(OUT, "div")]
    if block == "dcr":
        return [sys.executable, os.path.join(measure, "dcr.py"), "--corner", corner, "--jobs", str(jobs),
                "--workdir", work]
    if block == "ring":
        return [sys.executable, os.path.join(measure, "osc.py"), "--corner", corner, "--jobs", str(jobs),
                "--workdir", work, "--drawn", EXTRACTED]
    raise ValueError(block)


def extracted_ring():
    """The drawn ring extracted for capacitance, as every bench of the sign-off simulates it."""
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "sim", "signoff/ring.toml", "ring", "--corner", "tt"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    lines, keep = [], False
    for line in open(RING_SIM):
        if line.lower().startswith(".subckt ring "):
            keep = True
        if keep:
            lines.append(line)
            if line.lower().startswith(".ends"):
                break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise SystemExit(f"no ring subcircuit in {RING_SIM}")
    os.makedirs(OUT, exist_ok=True)
    with open(EXTRACTED, "w") as f:
        f.write("".join(lines))


def run(block, corner, jobs):
    os.makedirs(os.path.join(OUT, corner), exist_ok=True)
    log = os.path.join(OUT, corner, block + ".log")
    with open(log, "w") as f:
        p = subprocess.run(command(block, corner, jobs), cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    figures = {}
    for line in open(log, errors="replace"):
        m = VALUE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    with open(os.path.join(OUT, corner, block + ".json"), "w") as f:
        json.dump(figures, f, indent=1)
    shown = [name for name, _ in COLUMNS[block] if name in figures]
    if p.returncode != 0 or not shown:
        return None, log
    return figures, log


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--blocks", default=",".join(COLUMNS))
    ap.add_argument("--corners", default=",".join(corners.CROSSINGS))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    blocks = a.blocks.split(",")
    crossings = a.corners.split(",")
    for name in blocks:
        if name not in COLUMNS:
            raise SystemExit(f"unknown block {name}")
    for name in crossings:
        if name not in corners.CORNERS:
            raise SystemExit(f"unknown corner {name}")
    if "ring" in blocks:
        extracted_ring()

    table, failed = [], []
    for block in blocks:
        table += [f"\n{block}\n", "| corner | " + " | ".join(f"{n} ({b})" if b else n for n, b in COLUMNS[block])
                  + " |", "|---" * (len(COLUMNS[block]) + 1) + "|"]
        for corner in crossings:
            figures, log = run(block, corner, a.jobs)
            if figures is None:
                failed.append(log)
                table.append(f"| {corner} | failed: {os.path.relpath(log, ROOT)} |")
                continue
            row = [f"{figures[n]:.4g}" if n in figures else "-" for n, _ in COLUMNS[block]]
            table.append(f"| {corner} | " + " | ".join(row) + " |")
            print(f"{block} at {corner} done", flush=True)
    text = "\n".join(table) + "\n"
    with open(os.path.join(OUT, "table.md"), "w") as f:
        f.write(text)
    print(text)
    if failed:
        raise SystemExit("crossing runs failed: " + ", ".join(failed))


if __name__ == "__main__":
    main()
