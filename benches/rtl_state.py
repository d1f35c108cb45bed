#!/usr/bin/env python3
"""The loop logic's state, carried from one simulation into another.

A co-simulation wrapper takes a snapshot of `secal_logic` by switching its VCD dump on for one
picosecond (`$dumpon`, then `$dumpoff`), so every register of the instance and the array words it
names are written with their values at that time. `snapshots` reads those sections back, and
`preset_lines` turns one of them into SystemVerilog assignments that another wrapper runs at time
zero, so the same RTL starts in the same state with no reset and no host write.

    python3 benches/rtl_state.py STATE.vcd --list
    python3 benches/rtl_state.py STATE.vcd --index K --root loop_cosim.u_logic --prefix u_logic \
        --out preset.svh
"""
import argparse
import os
import re
import sys

# registers and integers are state; wires follow from them, parameters are constants
STATE_KINDS = ("reg", "integer", "logic", "bit", "int")


class VcdError(ValueError):
    pass


def _header(lines):
    """Variables of the dump: {code: [(path, kind, width)]} and the line where values begin."""
    scope, skip, codes = [], 0, {}
    for k, line in enumerate(lines):
        w = line.split()
        if not w:
            continue
        if w[0] == "$scope":
            if len(w) < 4:
                raise VcdError(f"line {k + 1}: scope not understood: {line!r}")
            # a function's locals and a for loop's automatic index are not the logic's state
            if skip or w[1] in ("function", "task") or w[2].startswith("$ivl_"):
                skip += 1
            scope.append(w[2])
        elif w[0] == "$upscope":
            if not scope:
                raise VcdError(f"line {k + 1}: upscope with no scope open")
            scope.pop()
            if skip:
                skip -= 1
        elif w[0] == "$var":
            if len(w) < 6 or w[-1] != "$end":
                raise VcdError(f"line {k + 1}: variable not understood: {line!r}")
            kind, width, code, name = w[1], int(w[2]), w[3], w[4]
            if not skip and kind in STATE_KINDS:
                path = ".".join(scope + [name.lstrip("\\")])
                codes.setdefault(code, []).append((path, kind, width))
        elif w[0] == "$enddefinitions":
            return codes, k + 1
    raise VcdError("no $enddefinitions: the dump was not written")


def snapshots(path):
    """Every $dumpvars or $dumpon section of a VCD: [(time in the file's unit, {path: (width,
    bits)})], bits most significant first, 'x' and 'z' kept as read."""
    with open(path) as f:
        lines = f.read().splitlines()
    codes, k = _header(lines)
    if not codes:
        raise VcdError(f"{path}: no registers in the dump")
    out, t, section = [], None, None
    for n, line in enumerate(lines[k:], start=k + 1):
        s = line.strip()
        if not s or s.startswith("$comment") or s in ("$dumpall", "$dumpoff"):
            if s == "$dumpoff":
                section = "off"
            continue
        if s.startswith("#"):
            t = int(s[1:])
            continue
        if s in ("$dumpvars", "$dumpon"):
            section = {}
            continue
        if s == "$end":
            if isinstance(section, dict):
                if len(section) != sum(len(v) for v in codes.values()):
                    raise VcdError(f"{path}: the section ending on line {n} holds "
                                   f"{len(section)} of {sum(len(v) for v in codes.values())} registers")
                out.append((t, section))
            section = None
            continue
        if not isinstance(section, dict):
            continue            # changes between snapshots and the x's of $dumpoff
        if s[0] in "bB":
            m = re.fullmatch(r"[bB]([01xzXZ]+) (\S+)", s)
            if not m:
                raise VcdError(f"{path}: line {n} not understood: {line!r}")
            bits, code = m.group(1).lower(), m.group(2)
        elif s[0] in "01xzXZ":
            bits, code = s[0].lower(), s[1:]
        elif s[0] in "rR":
            raise VcdError(f"{path}: line {n}: a real variable is not a register")
        else:
            raise VcdError(f"{path}: line {n} not understood: {line!r}")
        for p, kind, width in codes.get(code, []):
            section[p] = (width, bits.rjust(width, "0" if bits[0] == "1" else bits[0])[-width:])
    if not out:
        raise VcdError(f"{path}: no $dumpvars or $dumpon section")
    return out


def enum_registers(rtl_dir, top="secal_logic"):
    """Paths under top of the registers whose type is an enum, from the RTL's text: an enum
    takes no plain number, so its preset steps through the type's values instead."""
    decl, inst = {}, {}
    for name in sorted(os.listdir(rtl_dir)):
        if not name.endswith(".sv"):
            continue
        text = re.sub(r"//.*", "", open(os.path.join(rtl_dir, name)).read())
        for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule", text, re.S):
            mod, body = m.group(1), m.group(2)
            types = re.findall(r"typedef\s+enum\b[^{]*\{[^}]*\}\s*(\w+)\s*;", body)
            decl[mod] = [v for t in types for v in re.findall(rf"^\s*{t}\s+(\w+)\s*;", body, re.M)]
            inst[mod] = re.findall(r"^\s*(\w+)\s+(?:#\s*\(.*?\)\s*)?(u_\w+)\s*\(", body, re.M)
    if top not in decl:
        raise VcdError(f"module {top} not found in {rtl_dir}")
    out, todo = set(), [(top, "")]
    while todo:
        mod, path = todo.pop()
        out.update(path + v for v in decl.get(mod, []))
        todo += [(m, f"{path}{i}.") for m, i in inst.get(mod, []) if m in decl]
    return out


def preset_lines(state, root, prefix, enums=()):
    """Blocking assignments for one snapshot: the registers under root (the dumped instance's
    path, e.g. loop_cosim.u_logic), renamed under prefix. A register that was unknown in the
    snapshot is an error, since the preset run would start from it."""
    lines = []
    inside = [p for p in state if p.startswith(root + ".")]
    if not inside:
        raise VcdError(f"no register under {root} in the snapshot")
    for q in sorted(inside):
        p = q[len(root) + 1:]
        width, bits = state[q]
        if any(c in "xz" for c in bits):
            raise VcdError(f"{p} is {bits!r} in the snapshot")
        m = re.fullmatch(r"(.*)\[(\d+)\]", p)
        # array words are dumped under their own names, lc[0] etc.
        target = f"{prefix}.{m.group(1)}[{m.group(2)}]" if m else f"{prefix}.{p}"
        if p in enums:
            lines.append(f"{target} = {target}.first(); repeat ({int(bits, 2)}) {target} = {target}.next();")
        else:
            lines.append(f"{target} = {width}'b{bits};")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("vcd")
    ap.add_argument("--list", action="store_true", help="times and sizes of the snapshots")
    ap.add_argument("--index", type=int, default=0, help="which snapshot (0 the first, -1 the last)")
    ap.add_argument("--root", required=False, help="the dumped instance's path (e.g. loop_cosim.u_logic)")
    ap.add_argument("--prefix", default="u_logic", help="the instance path in the preset wrapper")
    ap.add_argument("--rtl", default=os.path.join(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__))), "rtl"), help="the RTL's folder (for its enum registers)")
    ap.add_argument("--out", help="write the assignments here")
    a = ap.parse_args()
    try:
        snaps = snapshots(a.vcd)
    except (OSError, VcdError) as e:
        sys.exit(f"rtl_state: {e}")
    if a.list:
        for k, (t, s) in enumerate(snaps):
            print(f"{k} {t} {len(s)}")
        return
    if not a.root:
        sys.exit("rtl_state: --root is needed to write a preset")
    try:
        enums = enum_registers(a.rtl)
        text = "\n".join(preset_lines(snaps[a.index][1], a.root, a.prefix, enums)) + "\n"
    except VcdError as e:
        sys.exit(f"rtl_state: {e}")
    if a.out:
        with open(a.out, "w") as f:
            f.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
