#!/usr/bin/env python3
"""SECAL logic tests: builds and runs every test of rtl/ in a run folder.

  python3 tests/run_logic.py [--build DIR] [--jobs 1|2] [--only NAME,...]

Unit tests (tests/rtl/tb_*.sv, Icarus -g2012, fixed seeds), closed-loop tests
(tests/rtl/tb_loop.sv: secal_logic with a behavioural DCO, divider, prescaler
and detector; one scenario a run), and the compile checks (Verilator lint of
secal_logic, Yosys read_slang + synth -top secal_logic).

Prints one line a test (name, pass or FAIL, the figures it printed), then
`failures = K`, `tests = T` and a last line `T passed, K failed`. Exits non-zero
only when a test could not be built or run (compile error, crash, a test that
ended without its RESULT line, i.e. its cycle-count limit); a failing test is
counted in `failures`.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RTL = os.path.join(ROOT, "rtl")
TB = os.path.join(HERE, "rtl")

# name, testbench, plusargs
UNIT = [
    ("xing_fast_to_slow", "tb_xing", ["+ps=13.7", "+pd=20"]),
    ("xing_slow_to_fast", "tb_xing", ["+ps=20", "+pd=13.7"]),
    ("divu", "tb_divu", []),
    ("dco_code_dsm", "tb_dco_code", []),
    ("algc", "tb_algc", []),
    ("pi_filter", "tb_pi_filter", []),
    ("lock_detect", "tb_lock_detect", []),
]
LOOP = [
    ("loop_cold_n10", ["+scn=cold", "+N=10"]),
    ("loop_cold_n16", ["+scn=cold", "+N=16"]),
    ("loop_relock_n10", ["+scn=relock", "+N=10"]),
    ("loop_relock_n16", ["+scn=relock", "+N=16"]),
    ("loop_drift_relock_n16", ["+scn=drift", "+N=16"]),      # second review, case 1
    ("loop_nwrite_16_to_10", ["+scn=nwrite", "+N=16"]),      # R11
    ("loop_codes_invalid_wake", ["+scn=cvwake", "+N=16"]),   # case 3
    ("loop_rail_band15", ["+scn=rail_hi", "+N=16"]),         # R6
    ("loop_rail_band0", ["+scn=rail_lo", "+N=10"]),          # R6
    ("loop_stale_psc", ["+scn=stale_psc", "+N=16"]),         # case 2
    ("loop_stale_fclk", ["+scn=stale_fclk", "+N=16"]),       # case 2
    ("loop_stby_ack_timeout", ["+scn=ackto", "+N=16"]),      # case 2
    ("loop_ckstop_n16", ["+scn=ckstop", "+N=16"]),           # F8: a stalled ring restarts
    ("loop_preset_n12", ["+scn=preset", "+N=12"]),           # F20: host code preset in restart
    ("loop_monitor_up_1pct", ["+scn=monitor", "+N=10"]),     # R12, monitor latency
    ("loop_monitor_down_1pct", ["+scn=monitor", "+N=16", "+down"]),
    ("loop_walk_up_n16", ["+scn=walk", "+N=16", "+ramp_us=700", "+limit_us=780"]),           # F9, F19: vernier walk
    ("loop_walk_down_n10", ["+scn=walk", "+N=10", "+down", "+ramp_us=700", "+limit_us=780"]),
]


def rtl_files():
    return sorted(os.path.join(RTL, f) for f in os.listdir(RTL) if f.endswith(".sv"))


def run(cmd, cwd, log, timeout=900):
    """Run cmd; guard against a hung tool only (the tests stop by cycle count)."""
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, timeout=timeout,
                               env=dict(os.environ, TMPDIR="/tmp"))
            return p.returncode
        except subprocess.TimeoutExpired:
            fh.write("\nTIMEOUT (tool guard)\n")
            return -1


def build_icarus(bdir, tb):
    out = os.path.join(bdir, tb + ".vvp")
    rc = run(["iverilog", "-g2012", "-o", out, os.path.join(TB, tb + ".sv")] + rtl_files(),
             bdir, os.path.join(bdir, tb + ".build.log"))
    return rc == 0 and os.path.exists(out)


def sim(bdir, name, tb, args):
    log = os.path.join(bdir, name + ".log")
    rc = run(["vvp", "-n", os.path.join(bdir, tb + ".vvp")] + args, bdir, log)
    text = open(log).read()
    m = re.search(r"^RESULT (PASS|FAIL.*)$", text, re.M)
    if rc != 0 or not m:
        return name, "ERROR", "no RESULT line (crash or time-out); see " + log
    figs = " ".join(f"{k}={v}" for k, v in re.findall(
        r"^(\w+_us|\w+_cycles|pe_max_ps|words|imbalance) = ([-\d.]+)", text, re.M))
    if m.group(1) == "PASS" and "time-out" not in m.group(1):
        return name, "pass", figs
    fails = "; ".join(re.findall(r"^FAIL (.*)$", text, re.M)[:3])
    return name, "FAIL", (figs + " " + fails).strip()


def verilator_lint(bdir):
    log = os.path.join(bdir, "verilator.log")
    rc = run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
              "--top-module", "secal_logic"] + rtl_files(), bdir, log)
    if rc != 0:
        return "verilator_lint", "FAIL", "see " + log
    return "verilator_lint", "pass", ""


def yosys_synth(bdir):
    ys = os.path.join(bdir, "synth.ys")
    with open(ys, "w") as fh:
        fh.write("read_slang " + " ".join(rtl_files()) + " --top secal_logic\n")
        fh.write("synth -top secal_logic\nstat\n")
    log = os.path.join(bdir, "yosys.log")
    rc = run(["yosys", "-q", "-l", log, ys], bdir, os.path.join(bdir, "yosys.out"))
    if rc != 0:
        return "yosys_synth", "ERROR", "see " + log
    text = open(log).read()
    m = re.findall(r"^\s+(\d+)\s+cells$", text, re.M)
    return "yosys_synth", "pass", ("cells=" + m[-1]) if m else ""


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "rtl", "tests"))
    ap.add_argument("--jobs", type=int, default=2, help="processes at once (at most 2)")
    ap.add_argument("--only", default="", help="comma-separated test names")
    a = ap.parse_args()
    jobs = max(1, min(2, a.jobs))
    bdir = os.path.abspath(a.build)
    if os.path.isdir(bdir):
        shutil.rmtree(bdir)
    os.makedirs(bdir)
    only = set(x for x in a.only.split(",") if x)

    results, errors = [], 0
    # build every testbench once
    tbs = sorted(set([t for _, t, _ in UNIT] + ["tb_loop"]))
    built = {}
    with cf.ThreadPoolExecutor(jobs) as ex:
        for tb, ok in zip(tbs, ex.map(lambda t: build_icarus(bdir, t), tbs)):
            built[tb] = ok

    todo = [(n, t, p) for n, t, p in UNIT] + [(n, "tb_loop", p) for n, p in LOOP]
    todo = [x for x in todo if not only or x[0] in only]
    with cf.ThreadPoolExecutor(jobs) as ex:
        futs = []
        for name, tb, args in todo:
            if not built[tb]:
                results.append((name, "ERROR", f"build failed: {tb}.build.log"))
                continue
            futs.append(ex.submit(sim, bdir, name, tb, args))
        if not only or "verilator_lint" in only:
            futs.append(ex.submit(verilator_lint, bdir))
        if not only or "yosys_synth" in only:
            futs.append(ex.submit(yosys_synth, bdir))
        for f in futs:
            results.append(f.result())

    order = [n for n, _, _ in todo] + ["verilator_lint", "yosys_synth"]
    results.sort(key=lambda r: order.index(r[0]) if r[0] in order else 99)
    fails = 0
    for name, status, info in results:
        print(f"{name:28s} {status:5s} {info}")
        if status == "ERROR":
            errors += 1
        if status != "pass":
            fails += 1
    print(f"failures = {fails}")
    print(f"tests = {len(results)}")
    print(f"{len(results) - fails} passed, {fails} failed")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
