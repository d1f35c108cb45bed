"""SKY130 corner headers for design-time runs.

Under `signoff`, a bench takes its models from $SIGNOFF_HEADER; this module
writes the same set of model files for a named corner so that a block's own
bench can run alone while it is designed (`python3 benches/measure/osc.py
--corner tt`). Corners follow the specification: tt (1.80 V, 25 C), ss (1.71 V,
125 C, high R and C), ff (1.89 V, -40 C, low R and C).
"""
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": dict(process="tt", vdd=1.80, temp=25, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

# crossings that the ranges allow, run once outside CI (make crossings): slow and cold, fast and
# hot at the low supply, and the passives at their ends against typical transistors
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "tt_rc_high": dict(process="tt", vdd=1.80, temp=25, res="high", cap="high"),
    "tt_rc_low": dict(process="tt", vdd=1.80, temp=25, res="low", cap="low"),
}
CORNERS.update(CROSSINGS)


def header_text(corner, seed=1, mismatch=False):
    c = CORNERS[corner]
    p, res, cap = c["process"], c["res"], c["cap"]
    rnom = {"typical": "nom"}.get(res, res)
    cnom = {"typical": "nom"}.get(cap, cap)
    lines = [
        f"* SECAL design-time header, corner {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{p}.spice",
        f".include {COMBINED}/continuous/parameters_res_{rnom}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cnom}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{m}.spice")
    lines += [
        f".include {COMBINED}/corners/{p}.spice",
        f".include {COMBINED}/corners/{p}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def write_header(corner, path, seed=1, mismatch=False):
    with open(path, "w") as f:
        f.write(header_text(corner, seed, mismatch))
    return path


def write_netlist(cells, path, root=None):
    """Concatenate the leaf cells' files, as the sign-off netlist does."""
    root = root or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(path, "w") as f:
        f.write("* SECAL leaf cells (design-time netlist)\n")
        for c in cells:
            with open(os.path.join(root, "cells", c + ".spice")) as g:
                f.write(g.read() + "\n")
    return path


def corner_from_env():
    """The corner that signoff names, with its header and netlist paths."""
    return (os.environ.get("SIGNOFF_CORNER", "tt"),
            os.environ.get("SIGNOFF_HEADER"),
            os.environ.get("SIGNOFF_NETLIST"))
