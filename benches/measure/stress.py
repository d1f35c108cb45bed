"""Band and vernier switch stress: the ring and DCR in transistors at one corner.

Every MOSFET of the ring named XS* in cells/ring.spice (the band units' and the vernier's
switches) is probed at its four terminals in a running ring, and the worst |Vgd|, |Vgs| and |Vds|
over the whole run is taken. The kit's 1.8 V devices are modelled for |Vgs| and |Vds| up to
1.95 V. Cases, each its own deck:

  mid      band 8 with 8 vernier sub-units off, F 255 (units and sub-units both on and off)
  top      band 15 (every unit and sub-unit off), F 255
  bottom   band 0 with every sub-unit on, F 255
  mid_prop band 8, vernier 8, F 200, PROP 4095, BBUP toggling at 50 MHz
  top_prop band 15, F 255, PROP 4095, BBUP toggling at 50 MHz

The ring is wired as in secal_analog: VR from the DCR, CK on the CLK_OUT pin's 100 fF with the
divider (N = 16) and the prescaler running, DCR_EN high, RUN rising at 1 ns from a logic inverter.
BAND_T, BAND_V and BBUP come from logic inverters (sky130_fd_sc_hd__inv_1's devices); the
DCR's code pins are tied. A case whose CK does not run (fewer than 16 rising edges in 80 ns) fails the
bench, so that a stopped ring cannot pass.

Figures: switch_v_max (worst of every case), switch_v_max_<case>, f_<case>_mhz.

CLI: python3 benches/measure/stress.py --corner tt [--drawn build/extracted/ring.spice] [--jobs 2]
     [--schematic cells/ring.spice]
Under signoff (bench stress) the header, netlist and run folder come from $SIGNOFF_*.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
import corners  # noqa: E402
from osc import band_v, dcr_pins, logic_drive, ring_pins, run_rise  # noqa: E402

CASES = {
    "mid": dict(band=8, v=8, F=255, P=0, toggle=False),
    "top": dict(band=15, v=0, F=255, P=0, toggle=False),
    "bottom": dict(band=0, v=0, F=255, P=0, toggle=False),
    "mid_prop": dict(band=8, v=8, F=200, P=4095, toggle=True),
    "top_prop": dict(band=15, v=0, F=255, P=4095, toggle=True),
}
TSTOP_NS = 80.0
TMAX_PS = 5.0
RUN_NS = 1.0
SYNC_NS = 6.0
BBUP_HALF_NS = 10.0
MIN_CK_EDGES = 16


class StressError(RuntimeError):
    pass


def ring_ports(schematic):
    with open(schematic) as f:
        text = f.read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+ring\s+(.*)$", text, re.M)
    return m.group(1).split()


def switches(schematic):
    """(name, drain, gate, source, bulk) of every XS* MOSFET of the ring schematic."""
    out = []
    with open(schematic) as fh:
        lines = fh.readlines()
    for line in lines:
        f = line.split()
        if f and re.match(r"XS\w*$", f[0]) and len(f) > 5 and "fet_" in f[5]:
            out.append((f[0], f[1], f[2], f[3], f[4]))
    return out


def probe(net, port_map):
    """The deck vector of a ring net: a port's deck net, or the instance's inner net."""
    if net in port_map:
        return f"v({port_map[net]})" if port_map[net] != "0" else "0"
    return f"v(xr.{net.lower()})"


def deck_text(header, netlist, case, schematic, vdd):
    c = CASES[case]
    band, v = band_v(c["band"], c["v"])
    pins = dcr_pins(F=c["F"], dith=0, P=c["P"], bbup=1 if c["P"] else 0)
    drivers = [run_rise(RUN_NS)]
    if c["toggle"]:
        pins[-1] = "bbup"
        steps = [(0, 0)]
        for k in range(1, int(TSTOP_NS / BBUP_HALF_NS) + 1):
            steps += [(k * BBUP_HALF_NS, (k - 1) % 2), (k * BBUP_HALF_NS + 0.05, k % 2)]
        drivers.append(logic_drive("bbup", steps))
    ports = ring_ports(schematic)
    deck_nets = ["run"]
    for port, level in zip(ports[2:-3], ring_pins(band, v=v)[1:]):
        drivers.append(logic_drive(port.lower(), [(0, 1 if level == "vdd" else 0)]))
        deck_nets.append(port.lower())
    port_map = dict(zip(ports, ["vr"] + deck_nets + ["ck", "vdd", "0"]))
    lines = [
        f"* switch stress: {case}, band {band}, vernier {v}, F {c['F']}, PROP {c['P']}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        *drivers,
        "XD " + " ".join(pins) + " vr vdd 0 dcr",
        "XR vr " + " ".join(deck_nets) + " ck vdd 0 ring",
        "Cclk ck 0 100f",
        logic_drive("sync", [(0, 0), (SYNC_NS, 0), (SYNC_NS + 0.05, 1)]),
        "Xdiv ck vdd 0 0 0 0 sync fclk vdd 0 divider",
        "Xpsc ck sync psc vdd 0 prescaler",
        "Cfclk fclk 0 20f",
        "Cpsc psc 0 20f",
        f".tran {TMAX_PS}p {TSTOP_NS}n",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "option klu",
        "run",
        f"meas tran ck_edges_done when v(ck)={vdd / 2:.4g} rise={MIN_CK_EDGES}",
        f"meas tran t_a when v(ck)={vdd / 2:.4g} rise={MIN_CK_EDGES // 2}",
        f"let f_mhz = {MIN_CK_EDGES - MIN_CK_EDGES // 2} / (ck_edges_done - t_a) / 1e6",
        "echo \"f_mhz = $&f_mhz\"",
    ]
    for name, d, g, s, _ in switches(schematic):
        vd, vg, vs = probe(d, port_map), probe(g, port_map), probe(s, port_map)
        for tag, a, b in (("gd", vg, vd), ("gs", vg, vs), ("ds", vd, vs)):
            lines.append(f"let s = vecmax(abs({a} - {b}))")
            lines.append(f"echo \"stress {name} {tag} $&s\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(job):
    header, netlist, workdir, case, schematic, vdd = job
    sp = os.path.join(workdir, f"{case}.sp")
    with open(sp, "w") as f:
        f.write(deck_text(header, netlist, case, schematic, vdd))
    r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=workdir)
    log = r.stdout + r.stderr
    with open(os.path.join(workdir, f"{case}.log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise StressError(f"{case}: ngspice failed (rc {r.returncode}), see {case}.log")
    fm = re.search(r"^f_mhz = ([-\d.eE+]+)", log, re.M)
    if not fm or not re.search(r"^ck_edges_done\s*=\s*[\d.eE+-]+", log, re.M):
        raise StressError(f"{case}: CK made fewer than {MIN_CK_EDGES} rising edges in {TSTOP_NS} ns")
    stress = {}
    for name, tag, val in re.findall(r"^stress (\S+) (gd|gs|ds) ([-\d.eE+]+)\s*$", log, re.M):
        stress[(name, tag)] = float(val)
    n = len(switches(schematic))
    if len(stress) != 3 * n:
        raise StressError(f"{case}: {len(stress)} of {3 * n} stress figures read, see {case}.log")
    return case, float(fm.group(1)), stress


def measure(header, netlist, workdir, schematic, vdd, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    jobs_list = [(header, netlist, workdir, case, schematic, vdd) for case in CASES]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(run_case, jobs_list))
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(corners.CORNERS))
    ap.add_argument("--drawn", metavar="EXTRACTED_NETLIST", help="the ring extracted (signoff extract)")
    ap.add_argument("--schematic", default=os.path.join(ROOT, "cells", "ring.spice"),
                    help="the ring's schematic, whose XS* devices are probed")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    schematic = a.schematic
    if os.environ.get("SIGNOFF_DIR") and a.corner is None:
        corner, header, netlist = corners.corner_from_env()
        workdir = os.path.join(os.environ["SIGNOFF_DIR"], "stress")
    else:
        corner = a.corner or "tt"
        workdir = os.path.join(ROOT, "build", "stress", corner)
        os.makedirs(workdir, exist_ok=True)
        header = corners.write_header(corner, os.path.join(workdir, "header.spice"))
        netlist = os.path.join(workdir, "netlist.spice")
        corners.write_netlist(["dcr", "divider", "prescaler"], netlist, root=ROOT)
        with open(netlist, "a") as f, open(a.drawn or schematic) as ring:
            f.write(ring.read())
    results = measure(header, netlist, workdir, schematic, corners.CORNERS[corner]["vdd"], jobs=a.jobs)
    worst = (0.0, None, None, None)
    for case, f_mhz, stress in results:
        (name, tag), v = max(stress.items(), key=lambda kv: kv[1])
        print(f"f_{case}_mhz = {f_mhz:.2f}")
        print(f"switch_v_max_{case} = {v:.3f}")
        print(f"  {case}: worst {name} |V{tag[0]}{tag[1]}| {v:.3f} V")
        if v > worst[0]:
            worst = (v, case, name, tag)
    print(f"switch_v_max = {worst[0]:.3f}")
    print(f"  corner {corner}: worst {worst[2]} |V{worst[3][0]}{worst[3][1]}| in case {worst[1]}")


if __name__ == "__main__":
    main()
