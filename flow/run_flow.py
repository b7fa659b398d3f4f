#!/usr/bin/env python3
"""Places and routes dll_ctrl with the stock flow and prints its slack, violations and power."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import activity

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
SDC = FLOW_DIR / "dll_ctrl.sdc"
RTL = ROOT / "rtl" / "dll_ctrl.sv"
LOGIC_BENCH = ROOT / "tb" / "run_logic.py"
PLATFORM = "sky130hd"
DESIGN = "dll_ctrl"
NUM_CORES = 2

LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
# OpenSTA reports a corner without constrained paths as about 1e30
NO_PATH_NS = 1e3
# The flow bench's own folder, and the digest of its inputs that it leaves there
BENCH_WORK = ROOT / "build" / "flow"
STAMP = "inputs.sha256"
CONVERT = "read_slang {rtl} --top {top}; proc; opt_clean; write_verilog {netlist}"


class ReportError(Exception):
    pass


def clock_period_s(sdc_text):
    found = re.findall(rf"^set period {NUMBER}\s*$", sdc_text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'set period' in the constraints, found {len(found)}")
    period_ns = float(found[0])
    if period_ns <= 0:
        raise ReportError(f"clock period {period_ns} ns")
    return period_ns * 1e-9


def scope_path(text):
    """Scope names from either a dotted or a slashed path."""
    names = [name for name in re.split(r"[./]", text) if name]
    if not names:
        raise ReportError(f"empty scope '{text}'")
    return names


def parse_figure(text, name):
    found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one '{name}' line, found {len(found)}")
    return float(found[0])


def parse_power_w(text):
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one power total, found {len(found)}")
    return float(found[0][3])


def parse_activity(text):
    """Pins that OpenSTA's VCD reader annotated, and all pins, from report_activity_annotation."""
    counts = {}
    for source in ("vcd", "unannotated"):
        found = re.findall(rf"^{source}\s+(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one '{source}' line in the activity annotation, found {len(found)}")
        counts[source] = int(found[0])
    if counts["vcd"] == 0:
        raise ReportError("the VCD annotated no pin")
    return counts["vcd"], counts["vcd"] + counts["unannotated"]


def worst_slack(by_corner):
    if not by_corner:
        raise ReportError("no corner timed")
    for corner, value in by_corner.items():
        if abs(value) > NO_PATH_NS:
            raise ReportError(f"corner {corner} has no constrained path")
    return min(by_corner.values())


def route_violations(metrics):
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"no count under {key}")
        counts[key] = value
    return counts


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def build(work, cores, activity_vcd, activity_scope, reuse=False):
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty_dir = Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR
    if not RTL.is_file():
        fail(f"{RTL} is missing")

    # Fresh build, so that no old result can be read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    digest = inputs_digest()

    # Activity of a tracking run, made here unless one is given
    if activity_vcd is None:
        activity_vcd = work / "tracking.vcd"
        run([sys.executable, str(LOGIC_BENCH), "--build", str(work / "logic"), "--activity-vcd", str(activity_vcd)],
            work / "activity.log", cwd=work)
    elif not activity_vcd.is_file():
        fail(f"{activity_vcd} is missing")

    # Register and net activity by name; OpenSTA's own VCD reader sets only the ports
    try:
        scope = scope_path(activity_scope)
        nets, seconds = activity.read_activity(activity_vcd, scope)
        tcl = activity.annotation_tcl(nets, seconds, clock_period_s(SDC.read_text()))
    except (activity.ActivityError, ReportError) as error:
        fail(f"activity from {activity_vcd}: {error}")
    activity_tcl = work / "activity.tcl"
    activity_tcl.write_text(tcl)

    # SystemVerilog to plain Verilog for the flow
    netlist = work / f"{DESIGN}.v"
    run(["yosys", "-q", "-p", CONVERT.format(rtl=RTL, top=DESIGN, netlist=netlist)],
        work / "convert.log", cwd=work)

    # Stock flow, or the flow bench's layout where it was routed from the same inputs
    env = dict(os.environ, DLL_BUILD_DIR=str(work), DLL_FLOW_DIR=str(FLOW_DIR))
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not (reuse and copy_bench_layout(work, digest)):
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={cores}"],
            work / "flow.log", cwd=work, env=env)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # One corner a session, as sign-off times it; power at the typical corner only
    reports = {}
    for corner, liberty in CORNER_LIBERTY.items():
        corner_env = dict(env, DLL_LIBERTY=str(liberty_dir / liberty), DLL_RESULTS=str(results))
        if corner == "typical":
            corner_env.update(DLL_ACTIVITY_VCD=str(activity_vcd), DLL_ACTIVITY_SCOPE="/".join(scope),
                              DLL_ACTIVITY_TCL=str(activity_tcl))
        reports[corner] = run(["openroad", "-exit", "-no_init", "-no_splash",
                               str(FLOW_DIR / "report.tcl")],
                              work / f"sta_{corner}.log", cwd=work, env=corner_env)

    route_metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not route_metrics.is_file():
        fail("the flow left no routing metrics")
    (work / STAMP).write_text(digest + "\n")
    return reports, json.loads(route_metrics.read_text())


def inputs_digest():
    """Digest of all that the routed layout depends on: the RTL, the constraints,
    the flow's configuration, the conversion, the flow's and kit's folders and
    the tools' versions. The activity is not among them: it sets power only."""
    digest = hashlib.sha256()
    for path in (RTL, SDC, FLOW_DIR / "config.mk"):
        if not path.is_file():
            fail(f"{path} is missing")
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(CONVERT.encode() + b"\0")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        digest.update(os.environ.get(variable, "").encode() + b"\0")
    for command in (["openroad", "-version"], ["yosys", "-V"]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            fail(f"{command[0]}: {error}")
        digest.update(done.stdout.encode() + b"\0")
    return digest.hexdigest()


BENCH_FILES = (Path("results") / PLATFORM / DESIGN / "base" / "6_final.odb",
               Path("results") / PLATFORM / DESIGN / "base" / "6_final.spef",
               Path("logs") / PLATFORM / DESIGN / "base" / "5_2_route.json")


def copy_bench_layout(work, digest):
    """Copies the flow bench's routed layout into work when the bench left the
    same digest of its inputs. The flow is deterministic (in one run of CI
    both routes gave the same database at every stage after synthesis), so this
    is the layout that routing would give again. The digest is read again after
    the copy, so a bench that reran meanwhile is never half copied. Returns
    whether the layout was copied; otherwise work is left for a flow of its own."""
    stamp = BENCH_WORK / STAMP
    try:
        if stamp.read_text().strip() != digest:
            return False
        for name in BENCH_FILES:
            (work / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(BENCH_WORK / name, work / name)
        if stamp.read_text().strip() != digest:
            raise OSError("the flow bench's folder changed during the copy")
    except OSError:
        for name in BENCH_FILES:
            (work / name).unlink(missing_ok=True)
        return False
    (work / "flow.log").write_text(f"routed layout copied from {BENCH_WORK}, inputs {digest}\n")
    print(f"layout: copied from the flow bench's {BENCH_WORK} (inputs {digest[:12]})", flush=True)
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--power-vcd", type=Path,
                        help="activity of a dll_ctrl instance from another run, in place of the tracking case")
    parser.add_argument("--power-scope", default=DESIGN, help="that instance's scope in the VCD")
    parser.add_argument("--cores", type=int, default=NUM_CORES)
    parser.add_argument("--work", type=Path, help="work folder, emptied first")
    args = parser.parse_args()

    # A run for another bench's VCD gets a folder of its own, so it never
    # clears the flow bench's folder while that runs beside it
    if args.work is not None:
        work = args.work.resolve()
    elif args.power_vcd is not None:
        (ROOT / "build").mkdir(exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="flow-power-", dir=ROOT / "build"))
    else:
        work = BENCH_WORK
    power_vcd = args.power_vcd.resolve() if args.power_vcd is not None else None

    reports, metrics = build(work, args.cores, power_vcd, args.power_scope, reuse=args.power_vcd is not None)
    try:
        setup = {c: parse_figure(reports[c], "setup_slack_ns") for c in ("slow", "fast")}
        hold = {c: parse_figure(reports[c], "hold_slack_ns") for c in ("slow", "fast")}
        figures = {"setup_slack_ns": worst_slack(setup), "hold_slack_ns": worst_slack(hold)}
        counts = route_violations(metrics)
        typical = reports["typical"]
        cells = parse_figure(typical, "cells")
        cell_area = parse_figure(typical, "cell_area_um2")
        area = parse_figure(typical, "area_um2")
        annotated, pins = parse_activity(typical)
        activity_nets = parse_figure(typical, "activity_nets")
        if activity_nets < 1:
            raise ReportError("no net of the dump matched the routed netlist")
        power_mw = 1e3 * parse_power_w(typical)
    except ReportError as error:
        fail(str(error))

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"drc_errors = {counts[ROUTE_KEYS[0]]}")
    print(f"antenna_nets = {counts[ROUTE_KEYS[1]]}")
    print(f"violations = {sum(counts.values())}")
    print(f"cells = {int(cells)}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"area_um2 = {area:.1f}")
    print(f"activity_pins_annotated = {annotated}")
    print(f"activity_pins = {pins}")
    print(f"activity_nets = {int(activity_nets)}")
    # The flow bench's figure is power_mw, the loop bench reads logic_power_mw
    print(f"power_mw = {power_mw:.4f}")
    print(f"logic_power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    main()
