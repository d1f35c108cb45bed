"""Detector measurement: reference buffer and bang-bang detector in transistors at one corner.

measure(header, netlist, workdir, corner, jobs=2) writes plain ngspice decks that .include the
corner header, the leaf-cell netlist (refbuf, pfd, arbiter, retimer, dcr) and cells/bbpd.spice, runs
them (`ngspice -b`, one thread each, `jobs` at a time), checks every measure, raises SimError
when a simulation fails, and returns the record of docs/design.md:

  offset_ps         input offset t(FB) - t(REF) at which the detector says UP and DN equally
                    often: the mean of the two searches of benches/detector.sp (from +50 ps
                    and from -50 ps), this header (no mismatch unless it has it)
  hold_ps           half the distance between the two searches' ends (a detector that holds
                    its decision over a dead zone reads its half-width here)
  spe_ps            the larger magnitude of the two ends (the bench's figure)
  meta_ps           width of the input window, about zero, in which the decision is wrong or
                    not settled 5 ns before the strobe: arbiter + retimer driven by UP and DN
                    pulses of the PFD's least width at this corner, dt apart, both orders; the
                    largest failing dt, doubled (or twice the smallest dt tried, if none fails)
  pfd_min_pulse_ps  least UP/DN width (REF and FB together), 50 % to 50 %
  pfd_reset_ns      from the later input edge to both outputs low (50 %)
  pfd_rstb_ok       1 if RSTB low holds UP and DN low through input edges
  refbuf_delay_ns   IN 50 % to OUT 50 %, 2 ns (0 to 100 %) edges through 1 kohm, worse of rise
                    and fall, OUT on the PFD's REF input and the logic's REF clock pin
  refbuf_delay_fast_ns  the same with 0.2 ns input edges
  refbuf_hyst_mv    rising minus falling trip point (100 ns ramps up and down)
  p_mw              refbuf + detector supply power at 50 MHz, near lock (FB +-50 ps about REF,
                    the decision alternating each cycle)
  r3_ok, r3_fail    design review R3 (benches/retimer.sp): 150 ps pulses 1 ps apart, both orders
  f6_hold_ps        design review F6, the bench's own check: the detector bench on an arbiter copy
                    that holds its decision for leads under 50 ps (hold_arbiter) must read a dead
                    zone (hold_ps) of at least 50 ps, or this raises SimError
  bbup_load_ratio   charge of a BBUP edge into benches/detector.sp's copy of the dcr's gates over
                    that into the dcr itself; outside 1 +- BBUP_LOAD_TOLERANCE this raises SimError

CLI: python3 benches/measure/det.py --corner tt [--jobs 2] [--dir build/det/measure]
(writes its own header and netlist through benches/corners.py).
     python3 benches/measure/det.py --corner tt --plot docs/img/det_search_tt.png
(only the plot: the detector bench's two searches, from +50 and from -50 ps).
     python3 benches/measure/det.py --corner tt --hold 50
(only the dead-zone check of design review F6: the detector bench on an arbiter copy that holds
its last decision for leads under 50 ps; the bench must read that dead zone).
     python3 benches/measure/det.py --corner tt --net-caps pfd
(only each net's device capacitance in one leaf, and its wire load).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
import corners  # noqa: E402

LEAVES = ["refbuf", "pfd", "arbiter", "retimer"]
BBPD = os.path.join(ROOT, "cells", "bbpd.spice")
DETECTOR_DECK = os.path.join(ROOT, "benches", "detector.sp")
RETIMER_DECK = os.path.join(ROOT, "benches", "retimer.sp")
META_DT_PS = [10, 3, 1, 0.3, 0.1, 0.03, 0.01]
HOLD_CHECK_PS = 50   # the F6 check's arbiter copy holds for leads under this
BBUP_LOAD_TOLERANCE = 0.15   # detector.sp's copy of the dcr's BBUP gates against the dcr
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class SimError(RuntimeError):
    pass


def head(header, netlist, title):
    return (f"* {title}\n.include {os.path.abspath(header)}\n"
            f".include {os.path.abspath(netlist)}\n")


def body_of(path, **params):
    """A bench deck without its title, its .include of bbpd made absolute, .params replaced."""
    lines = open(path).read().split("\n")[1:]
    text = "\n".join(lines).replace(".include ../cells/bbpd.spice", f".include {BBPD}")
    for name, value in params.items():
        text, n = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value}", text)
        if n != 1:
            raise ValueError(f"{path} has no single .param {name}")
    return text


def run(workdir, name, text, want):
    """Run one deck; return {name: value} of the figures in `want`, all of which must print."""
    sp = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", sp], cwd=workdir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines()
           if re.match(r"\s*(error|fatal)\b", l, re.I) or "too small" in l or "aborted" in l
           or re.search(r"meas\w*\s+\w+\s+\S+.*failed", l, re.I)]
    if p.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {sp}: {'; '.join(bad[:3]) or 'exit ' + str(p.returncode)}")
    found = {}
    for line in out.splitlines():
        m = VALUE.match(line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [w for w in want if w not in found]
    if missing:
        raise SimError(f"{sp}: no value for {', '.join(missing)} (see {log})")
    return {w: found[w] for w in want}


def dcr_load(netlist, bbup="bbup", vdd="vdd"):
    """The netlist's dcr as BBUP's load, its pins wired by name: every PROP bit high (the largest
    load), the fine code mid-scale, DITH low, DCR_EN high and VR held at 0.85 VDD."""
    ports = dcr_ports(netlist)
    thermometer = sorted(int(p[6:]) for p in ports if p.startswith("FINE_T"))
    nets = []
    for port in ports:
        if port.startswith("PROP") or port in ("DCR_EN", "VDD"):
            nets.append(vdd)
        elif port.startswith("FINE_T"):
            nets.append(vdd if int(port[6:]) < (len(thermometer) + 1) // 2 else "0")
        elif port.startswith("FINE_B") or port in ("DITH", "VSS"):
            nets.append("0")
        elif port in ("BBUP", "VR"):
            nets.append({"BBUP": bbup, "VR": "dcr_vr"}[port])
        else:
            raise SimError(f"dcr port {port} has no connection in the BBUP load")
    return (f"Xdcr {' '.join(nets)} dcr\n"
            "Vdcr_vr dcr_vr 0 {0.85*vdd}\n")


def bbup_copy():
    """benches/detector.sp's stand-in for the dcr: its lines from Vvr to the last device."""
    lines = open(DETECTOR_DECK).read().split("\n")
    start = next(k for k, l in enumerate(lines) if l.startswith("Vvr "))
    end = next(k for k, l in enumerate(lines) if l.startswith("Cbbup "))
    return [l for l in lines[start:end] if not l.startswith("*")]


def deck_bbup_load(header, netlist):
    """Charge that a BBUP edge draws into the dcr and into detector.sp's copy of its gates."""
    copy = [re.sub(r"\bbbup\b", "bb_copy", re.sub(r"\bvr\b", "vr_copy", l)) for l in bbup_copy()]
    return head(header, netlist, "BBUP load: the dcr against detector.sp's copy") + f"""
Vdd vdd 0 {{vdd}}
Vb1 bb_dcr 0 pwl(0 0 1n 0 1.1n {{vdd}} 5n {{vdd}} 5.1n 0)
Vb2 bb_copy 0 pwl(0 0 1n 0 1.1n {{vdd}} 5n {{vdd}} 5.1n 0)
{dcr_load(netlist, "bb_dcr")}{chr(10).join(copy)}
.tran 2p 9n 0 20p
.control
run
meas tran q_dcr integ i(vb1) from=0.5n to=4n
meas tran q_copy integ i(vb2) from=0.5n to=4n
let bbup_q_dcr_fc = -q_dcr * 1e15
let bbup_q_copy_fc = -q_copy * 1e15
echo "bbup_q_dcr_fc = $&bbup_q_dcr_fc"
echo "bbup_q_copy_fc = $&bbup_q_copy_fc"
.endc
.end
"""


def deck_offset(header, netlist):
    return head(header, netlist, "offset: benches/detector.sp") + body_of(DETECTOR_DECK)


def deck_r3(header, netlist, dt_ps=1, width_ps=150):
    tw = max(width_ps - 40, 10)   # 50 % width = flat top + one 40 ps edge
    return (head(header, netlist, f"R3: benches/retimer.sp, dt {dt_ps} ps, {width_ps} ps pulses")
            + dcr_load(netlist) + body_of(RETIMER_DECK, dt=f"{dt_ps}p", tw=f"{tw}p"))


# REF's load besides the PFD: the logic's REF clock pin (sky130_fd_sc_hd__dfrtp_1 CLK, 1.79 fF at
# tt) and 150 um of met3, the flow's clock layer, at 0.215 fF/um
REF_PIN_LOAD = "34f"
# REF_IN's source: a CMOS driver of about 2x strength
REF_IN_SOURCE = "1k"


def deck_pfd(header, netlist):
    return head(header, netlist, "pfd: least width, reset time, RSTB") + """
Vdd vdd 0 {vdd}
* REF and FB together at 10 ns and 30 ns (RSTB high from 4 ns); at 50 ns with RSTB low
Vref refs 0 pulse(0 {vdd} 10n 75p 75p 9.925n 20n)
Vfb fbs 0 pulse(0 {vdd} 10n 75p 75p 9.925n 20n)
Rref refs ref 500
Rfb fbs fb 500
Vrstb rstbs 0 pwl(0 0 4n 0 4.05n {vdd} 45n {vdd} 45.05n 0)
Rrstb rstbs rstb 500
X1 ref fb rstb up dn vdd 0 pfd
* loads: the arbiter and the retimer, FCLK = FB
Xarb up dn bbup bbdn vdd 0 arbiter
Xret up dn bbup bbdn fb rup rdn sgn vdd 0 retimer
Cbbup bbup 0 20f
.tran 1p 60n 0 20p
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran wup trig v(up) val=$&vh rise=2 targ v(up) val=$&vh fall=2
meas tran wdn trig v(dn) val=$&vh rise=2 targ v(dn) val=$&vh fall=2
meas tran tru trig v(fb) val=$&vh rise=2 targ v(up) val=$&vh fall=2
meas tran trd trig v(fb) val=$&vh rise=2 targ v(dn) val=$&vh fall=2
meas tran upmax max v(up) from=49n to=60n
meas tran dnmax max v(dn) from=49n to=60n
let pfd_min_pulse_ps = min(wup, wdn) * 1e12
let pfd_reset_ns = max(tru, trd) * 1e9
let pfd_rstb_ok = (upmax lt vh) and (dnmax lt vh)
echo "pfd_min_pulse_ps = $&pfd_min_pulse_ps"
echo "pfd_reset_ns = $&pfd_reset_ns"
echo "pfd_rstb_ok = $&pfd_rstb_ok"
.endc
.end
"""


def refbuf_bench(source):
    """REF_IN through its source, and OUT on the PFD's REF input and the logic's clock pin."""
    return f"""Vdd vdd 0 {{vdd}}
{source}
Rin ins in {REF_IN_SOURCE}
X1 in out vdd 0 refbuf
Xpfd out fb vdd up dn vdd 0 pfd
Clogic out 0 {REF_PIN_LOAD}
"""


def deck_refbuf(header, netlist, edge_ns):
    source = f"Vin ins 0 pulse(0 {{vdd}} 2n {edge_ns}n {edge_ns}n {{10n-{edge_ns}n}} 20n)"
    return head(header, netlist, f"refbuf: delay, {edge_ns} ns edges") + refbuf_bench(source) + f"""
* FB about 0.3 ns after REF, so the PFD resets as in lock
Vfb fbs 0 pulse(0 {{vdd}} {2 + edge_ns / 2 + 0.3:.3f}n 75p 75p 9.925n 20n)
Rfb fbs fb 500
.tran 2p 40n 0 10p
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran tdr trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
meas tran tdf trig v(in) val=$&vh fall=2 targ v(out) val=$&vh fall=2
meas tran tsr trig v(ins) val=$&vh rise=2 targ v(out) val=$&vh rise=2
let d_ns = max(tdr, tdf) * 1e9
let d_src_ns = tsr * 1e9
echo "d_ns = $&d_ns"
echo "d_src_ns = $&d_src_ns"
.endc
.end
"""


def deck_refbuf_hyst(header, netlist):
    source = "Vin ins 0 pwl(0 0 100n {vdd} 200n 0)"
    return head(header, netlist, "refbuf: trip points on slow ramps") + refbuf_bench(source) + """
Vfb fb 0 0
.tran 0.1n 200n
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran vtp find v(in) when v(out)=$&vh rise=1
meas tran vtm find v(in) when v(out)=$&vh fall=1
let hyst_mv = (vtp - vtm) * 1e3
echo "hyst_mv = $&hyst_mv"
.endc
.end
"""


def deck_power(header, netlist, t_align_ns):
    # FB: 75 ps ramps, +-50 ps about REF's edge (REF_IN's plus the refbuf's measured delay), the
    # sign changing every cycle
    points = ["0 0"]
    for k in range(1, 12):
        rise = 20 * k + t_align_ns + (0.05 if k % 2 else -0.05)
        points += [f"{rise:.4f}n 0", f"{rise + 0.075:.4f}n {{vdd}}",
                   f"{rise + 10:.4f}n {{vdd}}", f"{rise + 10.075:.4f}n 0"]
    return head(header, netlist, "refbuf + detector power, 50 MHz near lock") + f"""
.include {BBPD}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vrstb rstbs 0 pwl(0 0 4n 0 4.1n {{vdd}})
Rrstb rstbs rstb 500
* REF_IN: 0.2 ns CMOS edges into refbuf
Vin refins 0 pulse(0 {{vdd}} 19.9n 0.2n 0.2n 9.8n 20n)
Rin refins refin {REF_IN_SOURCE}
Xrb refin ref vdda 0 refbuf
Clogic ref 0 {REF_PIN_LOAD}
Vfb fbs 0 pwl({" ".join(points)})
Rfb fbs fb 500
Xdet ref fb rstb fb rup rdn sgn bbup bbdn vddd 0 bbpd
Crup rup 0 28f
Crdn rdn 0 28f
Csgn sgn 0 28f
* BBUP: the dcr on its own supply (vdd), and 20 fF of wire to its bank
{dcr_load(netlist)}Cbbup bbup 0 20f
.tran 5p 220n 0 100p
.control
run
meas tran vsup find v(vdda) at=1n
meas tran ia avg i(vdda) from=60n to=220n
meas tran id avg i(vddd) from=60n to=220n
meas tran sgn_pp pp v(sgn) from=60n to=220n
let p_refbuf_mw = -ia * vsup * 1e3
let p_det_mw = -id * vsup * 1e3
let p_mw = p_refbuf_mw + p_det_mw
echo "p_refbuf_mw = $&p_refbuf_mw"
echo "p_det_mw = $&p_det_mw"
echo "p_mw = $&p_mw"
echo "sgn_toggles = $&sgn_pp"
.endc
.end
"""


def measure(header, netlist, workdir, corner, jobs=2):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    jobs_list = {
        "offset": (deck_offset(header, netlist),
                   ["threshold_ps", "hold_ps", "spe_ps", "thr_a_ps", "thr_b_ps"]),
        "pfd": (deck_pfd(header, netlist), ["pfd_min_pulse_ps", "pfd_reset_ns", "pfd_rstb_ok"]),
        "refbuf_slow": (deck_refbuf(header, netlist, 2.0), ["d_ns"]),
        "refbuf_fast": (deck_refbuf(header, netlist, 0.2), ["d_ns", "d_src_ns"]),
        "refbuf_hyst": (deck_refbuf_hyst(header, netlist), ["hyst_mv"]),
        "r3": (deck_r3(header, netlist), ["r3_fail", "r3_ok"]),
        "bbup_load": (deck_bbup_load(header, netlist), ["bbup_q_dcr_fc", "bbup_q_copy_fc"]),
    }
    jobs_list["f6_hold"] = (hold_deck(header, workdir, HOLD_CHECK_PS),
                            ["thr_a_ps", "thr_b_ps", "hold_ps", "spe_ps"])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {k: pool.submit(run, workdir, k, text, want) for k, (text, want) in jobs_list.items()}
        res = {k: f.result() for k, f in futs.items()}
    width = res["pfd"]["pfd_min_pulse_ps"]
    t_align = res["refbuf_fast"]["d_src_ns"]
    # meta window: the arbiter and retimer with the PFD's least pulses, dt apart, both orders
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {dt: pool.submit(run, workdir, f"meta_{dt:g}ps", deck_r3(header, netlist, dt, width),
                                ["r3_fail"]) for dt in META_DT_PS}
        fpow = pool.submit(run, workdir, "power", deck_power(header, netlist, t_align),
                           ["p_mw", "p_refbuf_mw", "p_det_mw", "sgn_toggles"])
        meta = {dt: f.result()["r3_fail"] for dt, f in futs.items()}
        res["power"] = fpow.result()
    load = res["bbup_load"]["bbup_q_copy_fc"] / res["bbup_load"]["bbup_q_dcr_fc"]
    if abs(load - 1) > BBUP_LOAD_TOLERANCE:
        raise SimError(f"benches/detector.sp: its copy of the dcr's BBUP gates draws {load:.2f} of the "
                       "dcr's charge; copy the dcr's NAND(PROP[k], BBUP) gates into it again")
    if res["f6_hold"]["hold_ps"] < HOLD_CHECK_PS:
        raise SimError(f"detector deck: an arbiter that holds for leads under {HOLD_CHECK_PS} ps "
                       f"read a dead zone of only {res['f6_hold']['hold_ps']:.1f} ps (F6)")
    if res["power"]["sgn_toggles"] < 0.5 * corners.CORNERS[corner]["vdd"]:
        raise SimError("power deck: SGN did not toggle, so the detector was not deciding")
    failing = [dt for dt, n in meta.items() if n > 0]
    meta_ps = 2 * max(failing) if failing else 2 * min(META_DT_PS)
    return {
        "corner": corner,
        "offset_ps": res["offset"]["threshold_ps"],
        "offset_a_ps": res["offset"]["thr_a_ps"],
        "offset_b_ps": res["offset"]["thr_b_ps"],
        "hold_ps": res["offset"]["hold_ps"],
        "spe_ps": res["offset"]["spe_ps"],
        "meta_ps": meta_ps,
        "meta_bound_only": 0 if failing else 1,
        "pfd_min_pulse_ps": width,
        "pfd_reset_ns": res["pfd"]["pfd_reset_ns"],
        "pfd_rstb_ok": int(res["pfd"]["pfd_rstb_ok"]),
        "refbuf_delay_ns": res["refbuf_slow"]["d_ns"],
        "refbuf_delay_fast_ns": res["refbuf_fast"]["d_ns"],
        "refbuf_hyst_mv": res["refbuf_hyst"]["hyst_mv"],
        "p_mw": res["power"]["p_mw"],
        "p_refbuf_mw": res["power"]["p_refbuf_mw"],
        "r3_ok": int(res["r3"]["r3_ok"]),
        "r3_fail": int(res["r3"]["r3_fail"]),
        "f6_hold_ps": res["f6_hold"]["hold_ps"],
        "bbup_load_ratio": load,
    }


def subckt_lines(netlist, cell):
    """The lines of `.subckt cell ... .ends` in the netlist, continuation lines joined."""
    out, on = [], False
    for line in open(netlist).read().split("\n"):
        if re.match(rf"(?i)^\.subckt\s+{cell}\s", line):
            on = True
        if on:
            if line.startswith("+") and out:
                out[-1] += " " + line[1:]
            else:
                out.append(line)
            if re.match(r"(?i)^\.ends", line):
                return out
    raise SimError(f"no .subckt {cell} in {netlist}")


CAP_INPUTS = {"refbuf": ["IN"], "pfd": ["REF", "FB", "RSTB"], "arbiter": ["UP", "DN"],
              "retimer": ["UP", "DN", "BBUP", "BBDN", "FCLK"]}
CAP_BIASES = 7
WIRE_FACTOR = 0.55   # wire load over device capacitance, for an extraction factor of 0.65


def net_caps(header, netlist, workdir, cell, vdd):
    """Device capacitance of every net of a leaf, its wire loads left out: each net in turn at
    CAP_BIASES voltages over the swing, every other net held at its operating point (inputs all
    low, then all high), and C = -Im(I) / omega at 100 MHz. Returns {net: fF}, the mean."""
    body = [l for l in subckt_lines(netlist, cell)[1:-1]
            if l.strip() and not l.startswith("*") and not re.match(r"(?i)^C", l)]
    nets = []
    for line in body:
        words = line.split(";")[0].split()
        model = next(k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        nets += [n for n in words[1:model] if n not in nets and n not in ("VDD", "VSS")]
    inputs = CAP_INPUTS[cell]
    sums = {n: 0.0 for n in nets}
    for level in (0.0, vdd):
        drive = [f"V{n} {n} 0 {vdd if n == 'RSTB' else level}" for n in inputs]
        deck = (head(header, netlist, f"{cell}: operating point, inputs at {level} V")
                + "\n".join(body + ["Vdd VDD 0 {vdd}", "Vss VSS 0 0"] + drive)
                + "\n.control\nop\n" + "".join(f"echo \"op_{n} = $&v({n})\"\n" for n in nets)
                + ".endc\n.end\n")
        op = run(workdir, f"caps_{cell}_op{level:g}", deck, [f"op_{n}".lower() for n in nets])
        pin = [f"Vx{n} {n} 0 dc {op['op_' + n.lower()]:.4f} ac 0" for n in nets if n not in inputs]
        pin += [f"Vx{n} {n} 0 dc {vdd if n == 'RSTB' else level} ac 0" for n in inputs]
        ctl = []
        for n in nets:
            ctl.append(f"alter vx{n} acmag = 1")
            for k in range(CAP_BIASES):
                ctl += [f"alter vx{n} dc = {vdd * k / (CAP_BIASES - 1):.4f}", "ac lin 1 1e8 1e8",
                        f"let c = -imag(i(vx{n})) / (2 * pi * 1e8) * 1e15",
                        f"echo \"c_{n}_{k} = $&c\""]
            ctl += [f"alter vx{n} dc = {op.get('op_' + n.lower(), level):.4f}",
                    f"alter vx{n} acmag = 0"]
        deck = (head(header, netlist, f"{cell}: net capacitance, inputs at {level} V")
                + "\n".join(body + ["Vdd VDD 0 {vdd}", "Vss VSS 0 0"] + pin)
                + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
        want = [f"c_{n}_{k}".lower() for n in nets for k in range(CAP_BIASES)]
        c = run(workdir, f"caps_{cell}_{level:g}", deck, want)
        for n in nets:
            sums[n] += sum(c[f"c_{n}_{k}".lower()] for k in range(CAP_BIASES)) / CAP_BIASES / 2
    return sums


def dcr_ports(netlist):
    """Port names of the netlist's dcr, in order."""
    return subckt_lines(netlist, "dcr")[0].split()[2:]


def hold_arbiter(td_ps):
    """A copy of cells/arbiter.spice with a deliberate dead zone (design review F6 check; not a
    design): the mutex and its buffers are replaced by set pulses that need the winner to lead by
    more than td, s1 = UP AND UP(t - td) AND NOT DN AND NOT DN(t - td) and its mirror, so for a
    lead under td (plus the latch's set time) neither side sets and the latch holds its last
    decision. The delays are R = 1k into C (the 50 % point of a step at td)."""
    text = open(os.path.join(ROOT, "cells", "arbiter.spice")).read()
    keep = [l for l in text.split("\n")
            if not re.match(r"^X(Pa|Na|Pb|Nb|Ps|Ns)\d", l) and not re.match(r"^Cwn[12ab] ", l)]
    cf = td_ps / 0.693

    def hi(n):
        return f"0.5*(1+tanh(20*(v({n},VSS)-0.5*v(VDD,VSS))))"

    def lo(n):
        return f"0.5*(1-tanh(20*(v({n},VSS)-0.5*v(VDD,VSS))))"
    beh = [f"* HOLD COPY, td = {td_ps:g} ps (benches/measure/det.py --hold)",
           "Bhu hu VSS V=v(UP,VSS)", "Rhu hu upd 1k", f"Chu upd VSS {cf:.2f}f",
           "Bhd hd VSS V=v(DN,VSS)", "Rhd hd dnd 1k", f"Chd dnd VSS {cf:.2f}f",
           f"Bs1 s1 VSS V=v(VDD,VSS)*{hi('UP')}*{hi('upd')}*{lo('DN')}*{lo('dnd')}",
           f"Bs2 s2 VSS V=v(VDD,VSS)*{hi('DN')}*{hi('dnd')}*{lo('UP')}*{lo('upd')}"]
    k = next(n for n, l in enumerate(keep) if l.startswith("XPl "))
    return "\n".join(keep[:k] + beh + keep[k:])


def hold_deck(header, workdir, td_ps):
    """The detector bench on a detector whose arbiter holds over a dead zone (hold_arbiter)."""
    cells = os.path.join(workdir, f"cells_hold{td_ps:g}ps.spice")
    with open(cells, "w") as f:
        f.write("* SECAL leaf cells with the arbiter's hold copy\n")
        for c in LEAVES:
            f.write((hold_arbiter(td_ps) if c == "arbiter"
                     else open(os.path.join(ROOT, "cells", c + ".spice")).read()) + "\n")
    return head(header, cells, f"F6 hold check, td {td_ps:g} ps") + body_of(DETECTOR_DECK)


def hold_check(header, workdir, td_ps):
    return run(workdir, f"hold{td_ps:g}ps", hold_deck(header, workdir, td_ps),
               ["thr_a_ps", "thr_b_ps", "hold_ps", "spe_ps"])


def plot_search(header, netlist, workdir, path, jobs=2):
    """tau against test for the detector bench's two searches (from +50 ps and from -50 ps)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    name = "search"
    text = head(header, netlist, "the detector bench's two searches") + body_of(DETECTOR_DECK)
    text = text.replace("    tran 2p", '    echo "search $&side $&j $&tau"\n    tran 2p', 1)
    r = run(workdir, name, text, ["thr_a_ps", "thr_b_ps", "spe_ps"])
    taus = {0: [], 1: []}
    for line in open(os.path.join(workdir, name + ".log")):
        if line.startswith("search "):
            side, _, tau = line.split()[1:4]
            taus[int(float(side))].append(float(tau))
    ja = taus[0] + [r["thr_a_ps"]]
    jb = taus[1] + [r["thr_b_ps"]]
    if len(ja) != len(jb) or len(ja) < 2:
        raise SimError(f"{name}: the log has no test of the searches")
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=110)
    ax.plot(range(len(ja)), ja, "o-", ms=3, lw=1.2,
            label=f"a: from +50 ps, FB-late decision held, end {r['thr_a_ps']:+.2f} ps")
    ax.plot(range(len(jb)), jb, "s-", ms=3, lw=1.2,
            label=f"b: from -50 ps, FB-early decision held, end {r['thr_b_ps']:+.2f} ps")
    ax.set_xlabel("test (one comparison each)")
    ax.set_ylabel("FB lag tau (ps)")
    ax.set_title(f"Detector bench: both searches, spe_ps = {r['spe_ps']:.2f}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    return [r["thr_a_ps"], r["thr_b_ps"]]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--dir", default=os.path.join("build", "det", "measure"))
    ap.add_argument("--plot", help="write the search plot to this PNG and stop")
    ap.add_argument("--hold", type=float, metavar="TD_PS",
                    help="only the dead-zone check: the detector bench on an arbiter copy that "
                         "holds its decision for leads under TD_PS (design review F6)")
    ap.add_argument("--net-caps", choices=LEAVES, metavar="CELL",
                    help="only each net's device capacitance in CELL and its wire load (0.55 x)")
    args = ap.parse_args()
    t0 = time.time()
    workdir = os.path.join(ROOT, args.dir, args.corner)
    os.makedirs(workdir, exist_ok=True)
    header = corners.write_header(args.corner, os.path.join(workdir, "header.spice"))
    netlist = corners.write_netlist(LEAVES + ["dcr"], os.path.join(workdir, "cells.spice"), ROOT)
    if args.hold is not None:
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        r = hold_check(header, workdir, args.hold)
        for k, v in r.items():
            print(f"hold copy td {args.hold:g} ps: {k} = {v:.4g}")
        print(f"det hold check wall time {time.time() - t0:.0f} s")
        return
    if args.net_caps:
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        caps = net_caps(header, netlist, workdir, args.net_caps, corners.CORNERS[args.corner]["vdd"])
        for net, c in caps.items():
            print(f"{args.net_caps} {net}: devices {c:.2f} fF, wire load {WIRE_FACTOR * c:.2g} fF")
        return
    if args.plot:
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        thr = plot_search(header, netlist, workdir, os.path.join(ROOT, args.plot), args.jobs)
        print("search thresholds_ps = " + ", ".join(f"{x:.3f}" for x in thr))
        print(f"det plot wall time {time.time() - t0:.0f} s")
        return
    rec = measure(header, netlist, workdir, args.corner, jobs=args.jobs)
    with open(os.path.join(workdir, "det.json"), "w") as f:
        json.dump(rec, f, indent=1)
    for k, v in rec.items():
        if k != "corner":
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"det wall time {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main()
