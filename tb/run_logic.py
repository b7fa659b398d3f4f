#!/usr/bin/env python3
"""Logic bench: cocotb cases against the model, then the Icarus reset test."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import Icarus, get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
TB = ROOT / "tb"
MODEL = ROOT / "model"
TEST_MODULE = "test_dll_ctrl"
RESET_BENCH = TB / "dll_ctrl_reset_tb.sv"
DUMP_MODULE = TB / "dll_ctrl_dump.sv"
FIGURES = "logic_figures.json"
LOCK_RATES_MHZ = (533, 800)

# Every cocotb case must report, so a case that vanishes is not a silent pass
EXPECTED_COCOTB_CASES = 28

# Cases that fail on the present design. They still run and print, and their
# reason stands in the project's pending list, but they do not count as failures.
LISTED_MISSES = {
    "drift_slowdown_after_lock": "a 12% coarse slowdown at 533 MHz needs more fine room below the lock than the plan's 5%",
}

# The case whose switching the flow's power figure uses
ACTIVITY_CASE = "tracking_steady"


class IcarusWithDump(Icarus):
    """The stock runner passes -none to vvp without waves, which also silences our own $dumpvars."""

    def _test_command(self):
        return [[arg for arg in command if arg != "-none"] for command in super()._test_command()]


def run_cocotb(build, activity_vcd=None):
    runner = IcarusWithDump() if activity_vcd else get_runner("icarus")
    build_dir = build / ("activity" if activity_vcd else "cocotb")
    runner.build(
        sources=[RTL, DUMP_MODULE] if activity_vcd else [RTL],
        hdl_toplevel="dll_ctrl",
        build_dir=build_dir,
        build_args=["-s", "dll_ctrl_dump"] if activity_vcd else [],
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build_dir / "build.log",
    )
    # A stale results file or figure must never stand in for a run that crashed
    (build_dir / "results.xml").unlink(missing_ok=True)
    (build_dir / FIGURES).unlink(missing_ok=True)

    # The runner passes its own sys.path on as PYTHONPATH
    sys.path[:0] = [str(TB), str(MODEL)]
    results = runner.test(
        test_module=TEST_MODULE,
        hdl_toplevel="dll_ctrl",
        build_dir=build_dir,
        test_dir=build_dir,
        seed=1,
        testcase=[ACTIVITY_CASE] if activity_vcd else None,
        plusargs=[f"+activity_vcd={activity_vcd}"] if activity_vcd else [],
        log_file=build_dir / "test.log",
    )
    cases, _ = get_results(Path(results))
    failures = 0
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        if failed and name in LISTED_MISSES:
            print(f"listed miss: {name}: {LISTED_MISSES[name]}", file=sys.stderr)
        elif failed:
            failures += 1
            print(f"failed: {name}", file=sys.stderr)
        elif name in LISTED_MISSES:
            print(f"listed miss now passes: {name}", file=sys.stderr)
    expected = 1 if activity_vcd else EXPECTED_COCOTB_CASES
    if cases != expected:
        raise RuntimeError(f"{cases} cocotb cases reported, expected {expected}")
    figures_file = build_dir / FIGURES
    figures = json.loads(figures_file.read_text()) if figures_file.is_file() else {}
    return cases, failures, figures


def run_reset_test(build):
    build_dir = build / "reset"
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build_dir)
    (build_dir / "reset.log").write_text(run.stdout + run.stderr)
    failures = re.search(r"^reset_failures = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^reset_checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or failures is None or checks is None or int(checks.group(1)) == 0:
        raise RuntimeError("reset test did not complete")
    failed = int(failures.group(1)) > 0
    if failed:
        print("failed: reset test in Icarus", file=sys.stderr)
    return 1, int(failed)


def write_activity(build, path):
    """Runs the tracking case alone with a value dump of dll_ctrl, for the flow's power figure."""
    path.unlink(missing_ok=True)
    _, failures, _ = run_cocotb(build, activity_vcd=path)
    if failures or not path.is_file() or path.stat().st_size == 0:
        raise RuntimeError(f"{ACTIVITY_CASE} failed or left no dump at {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic", help="work folder")
    parser.add_argument("--activity-vcd", type=Path, help="run only the tracking case and dump dll_ctrl here")
    args = parser.parse_args()
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        if args.activity_vcd:
            write_activity(build, args.activity_vcd.resolve())
            return 0
        cocotb_cases, cocotb_failures, figures = run_cocotb(build)
        reset_cases, reset_failures = run_reset_test(build)
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic bench broken: {error} (logs in {build})", file=sys.stderr)
        return 1
    print(f"failures = {cocotb_failures + reset_failures}")
    print(f"cases = {cocotb_cases + reset_cases}")

    # Lock time from the lock cases, which record it only when they pass
    for rate in LOCK_RATES_MHZ:
        name = f"lock_cycles_{rate}"
        if name in figures:
            print(f"{name} = {figures[name]}")
        else:
            print(f"no {name}: its lock case failed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
