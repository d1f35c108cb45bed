#!/usr/bin/env python3
"""Print the wall time of each bench run of a sign-off run folder, and their sum.

    python3 tests/schedule.py build/signoff/secal

The architecture's CI budget is a schedule in core-minutes. Each ngspice run is one thread; bench
blocks runs two at once, so its summed minutes count half its core-minutes. A run's time is the "wall time N s" line its bench printed (benches
blocks and loop print one); for a deck run (detector, one folder a sample), the span of its
folder's file times. This is a report for the reader of CI's log; it judges nothing.
"""
import os
import re
import sys

WALL = re.compile(r"wall time (\d+(?:\.\d+)?) s")


def runs(top):
    """(bench, where, seconds, how) for every run folder under top/spec."""
    spec = os.path.join(top, "spec")
    for dirpath, _, files in sorted(os.walk(spec)):
        logs = [f for f in files if f in ("command.log", "run.log")]
        if not logs:
            continue
        rel = os.path.relpath(dirpath, spec).split(os.sep)
        bench, where = rel[0], "/".join(rel[1:]) or "-"
        text = open(os.path.join(dirpath, logs[0]), errors="replace").read()
        found = WALL.findall(text)
        if found:
            yield bench, where, float(found[-1]), "printed"
            continue
        times = [os.path.getmtime(os.path.join(dirpath, f)) for f in files]
        yield bench, where, max(times) - min(times), "file times"


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/secal"
    rows = list(runs(top))
    if not rows:
        print(f"no bench run folders under {top}/spec: no schedule to print")
        return
    per = {}
    for bench, where, s, how in rows:
        per.setdefault(bench, []).append((where, s, how))
    total = 0.0
    for bench, items in per.items():
        longest = max(items, key=lambda x: x[1])
        core_min = sum(s for _, s, _ in items) / 60
        total += core_min
        print(f"{bench:10s} {len(items):3d} runs  longest {longest[1] / 60:6.1f} min ({longest[0]}, "
              f"{longest[2]})  {core_min:7.1f} summed minutes")
    print(f"{'all':10s} {len(rows):3d} runs  {total:7.1f} summed minutes")


if __name__ == "__main__":
    main()
