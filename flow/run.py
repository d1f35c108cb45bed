#!/usr/bin/env python3
"""SECAL loop logic: the OpenROAD flow on sky130hd and its checks (bench `flow`).

From a clean run folder ($SIGNOFF_DIR/flow when signoff runs it, else build/flow, or --dir):

  1. the stock flow (OpenROAD-flow-scripts, $FLOW_HOME) with flow/config.mk: rtl/ to
     6_final.odb and 6_final.gds, repaired at the kit's slow and fast library corners;
  2. views (flow/views.tcl): plain net and instance names, the routed netlist with and without
     supplies, OpenRCX extraction with the kit's max, min and nominal rules;
  3. timing (flow/sta.tcl): OpenSTA on the final design at the slow and fast corners with the
     committed SDC: worst setup and hold slack, and the endpoints of every cross-clock path,
     each of which must be a synchroniser's first stage, a held word's destination register or
     a reset synchroniser;
  4. DRC (flow/magic_drc.tcl): Magic's full sky130A rules on 6_final.gds;
  5. LVS: Magic's extraction of 6_final.gds (flow/magic_ext.tcl) against the routed netlist in
     Netgen with the kit's setup (flow/netgen_lvs.tcl);
  6. power (flow/power.tcl): report_power of the routed logic at 800 MHz operation, typical
     library, with the activity of a locked model run (flow/power_top.sv: the model around the
     RTL at N = 16, the routed netlist beside it on the same inputs, its cells modelled from
     the kit's typical Liberty, 2 us dumped after lock).

Prints "name = number": setup_slack_ns, hold_slack_ns (worst of slow and fast),
setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns, tns_slow_ns,
cross_bad_endpoints, drc_violations, lvs_errors, power_mw, area_um2, cell_count,
gl_mismatches, activity_annotated_pct, then "bench flow wall time N s". A step that fails, a
missing report or a line that cannot be parsed ends it with a non-zero exit.

    python3 flow/run.py              # whole flow and every check
    python3 flow/run.py --from views # the checks again on a finished flow in the same folder
"""
import argparse
import glob
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBDIR = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
SLOW_LIB = os.path.join(LIBDIR, "sky130_fd_sc_hd__ss_100C_1v60.lib")
FAST_LIB = os.path.join(LIBDIR, "sky130_fd_sc_hd__ff_n40C_1v95.lib")
TT_LIB = os.path.join(LIBDIR, "sky130_fd_sc_hd__tt_025C_1v80.lib")
STEPS = ["flow", "views", "sta", "drc", "lvs", "power"]
VCD_US = 2.0          # activity recorded after lock
N_POWER = 16          # 800 MHz at 50 MHz REF


class BenchError(Exception):
    pass


def need(path, what):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"missing {what}: {path}")
    return path


def run(cmd, log, cwd, env=None):
    """Run one tool; its output goes to log. A non-zero exit fails the bench."""
    t0 = time.time()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        r = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    dt = time.time() - t0
    print(f"# {os.path.basename(log)}: exit {r.returncode}, {dt:.0f} s", flush=True)
    if r.returncode != 0:
        with open(log) as f:
            tail = f.read()[-3000:]
        raise BenchError(f"{cmd[0]} failed (exit {r.returncode}), log {log}:\n{tail}")
    return dt


def tool_env(**extra):
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"          # Yosys's abc hangs where TMPDIR is long
    env.setdefault("TERM", "dumb")
    env["PDK_ROOT"] = PDK_ROOT
    env["FLOW_HOME"] = FLOW_HOME
    env.update({k: str(v) for k, v in extra.items()})
    return env


def orfs_dir(rdir, kind):
    return os.path.join(rdir, kind, "sky130hd", "secal_logic", "base")


# ---------------------------------------------------------------------------------------------
# Steps

def step_flow(rdir):
    run(["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}", "FLOW_HOME=" + FLOW_HOME],
        os.path.join(rdir, "flow.log"), rdir, tool_env())
    res = orfs_dir(rdir, "results")
    for f in ("6_final.odb", "6_final.gds"):
        need(os.path.join(res, f), "flow result")


def step_views(rdir):
    out = os.path.join(rdir, "views")
    os.makedirs(out, exist_ok=True)
    env = tool_env(SECAL_ODB=os.path.join(orfs_dir(rdir, "results"), "6_final.odb"), SECAL_OUT=out,
                   SECAL_RCX=os.path.join(PDK_ROOT, "sky130A/libs.tech/openlane"))
    run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "2", os.path.join(HERE, "views.tcl")],
        os.path.join(rdir, "views.log"), rdir, env)
    for f in ("final_named.odb", "secal_logic_lvs.v", "secal_logic_gl.v", "slow.spef", "fast.spef", "tt.spef"):
        need(os.path.join(out, f), "view")


def step_sta(rdir):
    out = os.path.join(rdir, "views")
    env = tool_env(SECAL_OUT=out, SECAL_SDC=os.path.join(HERE, "secal_logic.sdc"),
                   SLOW_LIB_FILES=SLOW_LIB, FAST_LIB_FILES=FAST_LIB)
    log = os.path.join(rdir, "sta.log")
    run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "2", os.path.join(HERE, "sta.tcl")],
        log, rdir, env)
    return parse_sta(open(need(log, "timing report")).read(), os.path.join(out, "cross_ends.txt"))


def parse_sta(text, cross_file):
    fig = {}
    blocks = re.split(r"^secal corner (\w+)$", text, flags=re.M)
    if len(blocks) != 5:
        raise BenchError("timing report: the two corners' sections are missing")
    for corner, body in zip(blocks[1::2], blocks[2::2]):
        ws = re.findall(r"^worst slack (max|min) (\S+)$", body, flags=re.M)
        tns = re.findall(r"^tns max (\S+)$", body, flags=re.M)
        d = dict(ws)
        if set(d) != {"max", "min"} or len(tns) != 1:
            raise BenchError(f"timing report: no worst slack or tns at {corner}")
        fig[f"setup_slack_{corner}_ns"] = float(d["max"])
        fig[f"hold_slack_{corner}_ns"] = float(d["min"])
        fig[f"tns_{corner}_ns"] = float(tns[0])
    fig["setup_slack_ns"] = min(fig["setup_slack_slow_ns"], fig["setup_slack_fast_ns"])
    fig["hold_slack_ns"] = min(fig["hold_slack_slow_ns"], fig["hold_slack_fast_ns"])
    m = re.search(r"^Design area (\S+) u(?:m)?\^2 (\S+)% utilization", text, flags=re.M)
    n = re.search(r"^secal instance count (\d+)$", text, flags=re.M)
    if not m or not n:
        raise BenchError("timing report: no design area or instance count")
    fig["area_um2"] = float(m.group(1))
    fig["cell_count"] = int(n.group(1))
    if re.search(r"^secal check_setup$\n(?:.*\n)*?.*(unconstrained|no clock|Warning: There (is|are) \d+ )",
                 text.split("secal corner")[0], flags=re.M):
        print("# check_setup printed warnings: see sta.log")
    fig["cross_bad_endpoints"] = check_crossings(need(cross_file, "crossing endpoints"))
    return fig


# A cross-clock path may end only on: a two-flop synchroniser's first flop (sync2 .meta), a held
# word's destination register (xing_word .d_data), or a reset synchroniser (rst_sync), which the
# asynchronous reset of wake's dom_rst reaches. Names as flow/views.tcl makes them plain.
CROSS_OK = [r"_meta(_+\d+)?_+DFF", r"_d_data_+\d+_+DFF", r"^u_rs_[a-z]+_(r1|rst_n_out)_+DFF"]


def check_crossings(path):
    bad = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) < 3:
                continue
            frm, to, ep = parts[0], parts[1], parts[2]
            inst = ep.rsplit("/", 1)[0]
            if not any(re.search(p, inst) for p in CROSS_OK):
                bad.append(f"{frm}->{to} {ep}")
    with open(os.path.join(os.path.dirname(path), "cross_bad.txt"), "w") as f:
        f.write("\n".join(bad) + ("\n" if bad else ""))
    for b in bad[:10]:
        print(f"# crossing into a plain register: {b}")
    return len(bad)


def step_drc(rdir):
    gds = need(os.path.join(orfs_dir(rdir, "results"), "6_final.gds"), "final GDS")
    d = os.path.join(rdir, "drc")
    os.makedirs(d, exist_ok=True)
    rc = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
    log = os.path.join(rdir, "drc.log")
    run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(HERE, "magic_drc.tcl")],
        log, d, tool_env(SECAL_GDS=gds))
    m = re.search(r"^secal drc_count (\d+)$", open(log).read(), flags=re.M)
    need(os.path.join(d, "drc.rpt"), "DRC report")
    if not m:
        raise BenchError("DRC: Magic printed no count")
    return {"drc_violations": int(m.group(1))}


def step_lvs(rdir):
    gds = need(os.path.join(orfs_dir(rdir, "results"), "6_final.gds"), "final GDS")
    d = os.path.join(rdir, "lvs")
    os.makedirs(d, exist_ok=True)
    rc = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
    run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(HERE, "magic_ext.tcl")],
        os.path.join(rdir, "ext.log"), d, tool_env(SECAL_GDS=gds))
    layout = need(os.path.join(d, "secal_logic.spice"), "extracted netlist")
    env = tool_env(SECAL_LAYOUT=layout,
                   SECAL_NETLIST=need(os.path.join(rdir, "views", "secal_logic_lvs.v"), "routed netlist"),
                   SECAL_CELLS=os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                   SECAL_SETUP=os.path.join(PDK_ROOT, "sky130A/libs.tech/netgen/sky130A_setup.tcl"))
    run(["netgen", "-batch", "source", os.path.join(HERE, "netgen_lvs.tcl")], os.path.join(rdir, "netgen.log"), d, env)
    rpt = open(need(os.path.join(d, "lvs.rpt"), "LVS report")).read()
    return {"lvs_errors": parse_lvs(rpt, os.path.join(d, "lvs.json"))}


def parse_lvs(rpt, json_path):
    """Mismatches of the top cell: 0 when Netgen's final result says the circuits match
    uniquely; else the unmatched devices and nets of its JSON report (at least 1)."""
    final = re.findall(r"^Final result: (.*)$", rpt, flags=re.M)
    if not final:
        raise BenchError("LVS: Netgen's report has no final result")
    if re.match(r"Circuits match uniquely\.", final[-1]) and "Property errors" not in final[-1]:
        return 0
    errors = 0
    try:
        data = json.load(open(json_path))
        top = data[-1]
        for key in ("devices", "nets"):
            if key in top and len(top[key]) == 2:
                errors += abs(top[key][0] - top[key][1])
        for key in ("badnets", "badelements", "properties", "pins"):
            errors += len(top.get(key, []))
    except (OSError, ValueError, IndexError, TypeError, KeyError):
        pass
    return max(1, errors)


def vcd_scope(src, dst, scope):
    """Copy of a VCD with only the variables under one scope (a dotted path), their scopes kept:
    OpenSTA's reader takes no real-valued variables, which the model's own scopes hold."""
    keep, path, n = set(), [], 0
    with open(src) as fi, open(dst, "w") as fo:
        for line in fi:
            t = line.split()
            if t and t[0] == "$enddefinitions":
                fo.write(line)
                break
            if t and t[0] == "$scope":
                path.append(t[2])
                if scope.startswith(".".join(path)) or ".".join(path).startswith(scope):
                    fo.write(line)
            elif t and t[0] == "$upscope":
                if scope.startswith(".".join(path)) or ".".join(path).startswith(scope):
                    fo.write(line)
                path.pop()
            elif t and t[0] == "$var":
                if ".".join(path).startswith(scope):
                    keep.add(t[3])
                    fo.write(line)
                    n += 1
            else:
                fo.write(line)
        for line in fi:
            if not line.strip():
                continue
            c = line[0]
            if c in "#$":
                fo.write(line)
            elif c in "bBrR":
                if line.split()[1] in keep:
                    fo.write(line)
            elif line[1:].strip() in keep:
                fo.write(line)
    return n


def step_power(rdir):
    # model/run.py (its tables and sources), loaded by path: this file is a run.py too
    spec = importlib.util.spec_from_file_location("secal_model_run", os.path.join(ROOT, "model", "run.py"))
    model_run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_run)
    d = os.path.join(rdir, "power")
    os.makedirs(d, exist_ok=True)
    gl_src = need(os.path.join(rdir, "views", "secal_logic_gl.v"), "routed netlist")
    gl = os.path.join(d, "secal_logic_gl.v")
    text = open(gl_src).read()
    text, k = re.subn(r"^module secal_logic\b", "module secal_logic_gl", text, flags=re.M)
    if k != 1:
        raise BenchError("power: the routed netlist has no module secal_logic")
    open(gl, "w").write(text)
    # the model's development table (the synthetic ring, seed 1) and DCR record
    table = os.path.join(d, "osc_table.txt")
    model_run.write_table(model_run.synthetic_table(1), table, model_run.synthetic_dcr())
    # cell models from the kit's typical Liberty (the kit's UDP flip-flops race in Verilator)
    cells = os.path.join(d, "cells_lib.v")
    run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func -ignore_miss_dir {TT_LIB}; "
         f"write_verilog -noattr {cells}"], os.path.join(rdir, "power_cells.log"), d, tool_env())
    need(cells, "cell models")
    mdir = os.path.join(ROOT, "model")
    srcs = [os.path.join(mdir, s) for s in model_run.MODEL_SRC]
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    # -O0: the C++ of 18,000 cells takes minutes to optimise, the 12 us run seconds either way
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-CFLAGS", "-O0", "--trace", "--trace-underscore",
           "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-MULTITOP", "--top-module", "flow_power_top",
           "-I" + mdir, "-I" + os.path.join(ROOT, "rtl"), "--Mdir", os.path.join(d, "obj_dir"), "-o", "power_sim",
           cells] + srcs + rtl + [gl, os.path.join(HERE, "power_top.sv")]
    run(cmd, os.path.join(rdir, "power_build.log"), d, tool_env())
    vcd = os.path.join(d, "secal_logic.vcd")
    plus = [f"+osc_table={table}", "+seed=1", "+det_offset_ps=0", "+det_meta_ps=0", "+hold_us=1",
            "+limit_us=40", "+scenario=record", f"+N={N_POWER}", f"+rec_us={VCD_US + 0.5}",
            "+rec_file=rec.txt", f"+vcd={vcd}", f"+vcd_us={VCD_US}"]
    log = os.path.join(rdir, "power_sim.log")
    run([os.path.join(d, "obj_dir", "power_sim")] + plus, log, d, tool_env())
    sim = open(log).read()
    fig = {}
    for key in ("lock_us", "gl_mismatches", "gl_samples", "assert_errors", "vcd_start_us", "vcd_end_us",
                "rec_locked"):
        m = re.search(rf"^{key} = (\S+)$", sim, flags=re.M)
        if not m:
            raise BenchError(f"power: the model run printed no {key}")
        fig[key] = float(m.group(1))
    if fig["lock_us"] >= 40.0 or fig["rec_locked"] != 1 or fig["vcd_end_us"] <= fig["vcd_start_us"]:
        raise BenchError("power: the model run did not lock, so no locked activity was recorded")
    if fig["gl_samples"] <= 0:
        raise BenchError("power: the routed netlist was never compared with the RTL")
    if fig["gl_mismatches"] != 0:
        raise BenchError(f"power: the routed netlist differed from the RTL at {fig['gl_mismatches']:.0f} samples "
                         "(power_sim.log): its activity is not the design's")
    need(vcd, "VCD")
    vcd_gl = os.path.join(d, "secal_logic_gl.vcd")
    if vcd_scope(vcd, vcd_gl, "flow_power_top.gl") == 0:
        raise BenchError("power: the VCD holds no signal of the routed netlist")
    env = tool_env(SECAL_OUT=os.path.join(rdir, "views"), SECAL_VCD=vcd_gl, TT_LIB_FILES=TT_LIB)
    plog = os.path.join(rdir, "power.log")
    run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", "2", os.path.join(HERE, "power.tcl")],
        plog, rdir, env)
    text = open(plog).read()
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%?\s*$", text, flags=re.M)
    if not m:
        raise BenchError("power: report_power printed no Total line")
    total_w = float(m.group(4))
    a = re.search(r"^\s*vcd\s+(\d+)\s*$", text, flags=re.M)
    u = re.search(r"^\s*unannotated\s+(\d+)\s*$", text, flags=re.M)
    if not a or not u:
        raise BenchError("power: no activity annotation counts")
    ann, unann = int(a.group(1)), int(u.group(1))
    return {"power_mw": total_w * 1e3,
            "activity_annotated_pct": 100.0 * ann / max(1, ann + unann),
            "gl_mismatches": int(fig["gl_mismatches"]),
            "power_model_lock_us": fig["lock_us"], "power_model_assert_errors": int(fig["assert_errors"])}


# ---------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    ap.add_argument("--from", dest="start", choices=STEPS, default="flow",
                    help="first step; later steps reuse the folder's earlier results")
    a = ap.parse_args()
    t0 = time.time()
    if a.dir:
        rdir = os.path.abspath(a.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        rdir = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    else:
        rdir = os.path.join(ROOT, "build", "flow")
    for tool in ("make", "yosys", "openroad", "magic", "netgen", "verilator"):
        if shutil.which(tool) is None:
            print(f"flow: missing tool {tool}", file=sys.stderr)
            return 1
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        print(f"flow: missing OpenROAD-flow-scripts in {FLOW_HOME}", file=sys.stderr)
        return 1
    if a.start == "flow":
        shutil.rmtree(rdir, ignore_errors=True)
    os.makedirs(rdir, exist_ok=True)
    print(f"# run folder {rdir}", flush=True)
    fig = {}
    try:
        todo = STEPS[STEPS.index(a.start):]
        if "flow" in todo:
            step_flow(rdir)
        if "views" in todo:
            step_views(rdir)
        if "sta" in todo:
            fig.update(step_sta(rdir))
        if "drc" in todo:
            fig.update(step_drc(rdir))
        if "lvs" in todo:
            fig.update(step_lvs(rdir))
        if "power" in todo:
            fig.update(step_power(rdir))
    except BenchError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    order = ["setup_slack_ns", "hold_slack_ns", "drc_violations", "lvs_errors", "power_mw", "area_um2",
             "cell_count", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
             "hold_slack_fast_ns", "tns_slow_ns", "tns_fast_ns", "cross_bad_endpoints", "gl_mismatches",
             "activity_annotated_pct", "power_model_lock_us", "power_model_assert_errors"]
    for k in order:
        if k in fig:
            v = fig[k]
            print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    with open(os.path.join(rdir, "figures.json"), "w") as f:
        json.dump(fig, f, indent=1)
    print(f"bench flow wall time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
