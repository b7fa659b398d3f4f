"""Running ngspice decks and reading their waveforms."""

import math
import os
import re
import subprocess
from pathlib import Path

from loop_model import CODES, TAPS, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")
SUPPLY_NODES = ("vdd", "source", "0")
# what ngspice prints when a transient ends on a `stop when` condition
STOP_MET = re.compile(r"^\s*\d+\s*: condition met: stop\s+when ", re.M)
STOP_LINES = re.compile(r"^(doAnalyses: pause requested|tran simulation interrupted)\s*$", re.M)
# Under a met condition ngspice reports the pause with the last error message it
# holds, which is the operating point's when gmin stepping was needed there
# ("Too many iterations without convergence"), so that line is the pause's own.
PAUSE_REPORT = re.compile(r"^(\s*\d+\s*: condition met: stop\s+when [^\n]*\n)doAnalyses: [^\n]*$", re.M)
FAILED_RUN = re.compile(r"^\s*error|simulation\(s\) aborted|doAnalyses|cannot|no such", re.IGNORECASE | re.MULTILINE)


def run_ngspice(run_dir, name, text, may_stop=False):
    """Runs a deck and returns its log. With may_stop, a transient that ends on
    the deck's own stop condition is no failure."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    failed = log_failure(log, may_stop)
    if result.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice run {name} failed ({reason}), see {name}.log")
    return log


def log_failure(log, may_stop=False):
    """The first line of an ngspice log that shows a failed run, or None."""
    if may_stop and STOP_MET.search(log):
        log = STOP_LINES.sub("", PAUSE_REPORT.sub(r"\1", log))
    return FAILED_RUN.search(log)


def kit_cells(names=KIT_CELLS):
    """The few kit standard cells that the decks use, cut out of the library to keep parsing short."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    text = (Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY).read_text()
    found = {match.group(1): match.group(0)
             for match in re.finditer(r"^\.subckt (\S+).*?^\.ends", text, re.M | re.S) if match.group(1) in names}
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"kit cells not found: {sorted(missing)}")
    return "\n\n".join(found[name] for name in names) + "\n"


def deck_head(title, vdd):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include kit_cells.sp
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
"""


def bus(name, count, descending=True):
    order = reversed(range(count)) if descending else range(count)
    return " ".join(f"{name}{k}" for k in order)


def code_levels(tap, fine, vdd):
    if not (0 <= tap < TAPS and 0 <= fine < CODES):
        raise ValueError(f"code out of range: tap {tap}, fine {fine}")
    select = {f"sel{k}": vdd if k == tap else 0.0 for k in range(TAPS)}
    bits = {f"f{k}": vdd if fine >> k & 1 else 0.0 for k in range(6)}
    return {**select, **bits}


def clock_source(name, node, vdd, delay_ns, period_ns, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    width_ns = period_ns / 2 - 0.06
    return f"v{name} {node} 0 pulse({low} {high} {delay_ns:.5f}n 60p 60p {width_ns:.5f}n {period_ns:.5f}n)"


# Waveforms

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing simulator output {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds no waveform")
    names = lines[0]
    columns = [[] for _ in names]
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} is truncated or garbled")
        for column, field in zip(columns, fields):
            column.append(finite_number(field, path))
    return dict(zip(names, columns))


def finite_number(field, path):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path.name} holds {field!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path.name} holds {field!r}")
    return value


def read_operating_point(path, held=()):
    """Node voltages at the first point of an ASCII raw file, the operating point.

    Device-internal nodes (with '#'), the supplies and the nodes in held, which
    the deck fixes with .ic, are left out.
    """
    if not path.is_file():
        raise MeasureError(f"missing operating point file {path.name}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path.name} is no ASCII raw file") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    if points < 1 or len(variables) != count or len(fields) != points * (count + 1) or fields[0] != "0":
        raise MeasureError(f"{path.name} is truncated or garbled")
    found = {}
    for entry, field in zip(variables, fields[1:count + 1]):
        if len(entry) != 3:
            raise MeasureError(f"{path.name} has a garbled variable line {' '.join(entry)!r}")
        _, name, kind = entry
        value = finite_number(field, path)
        if kind != "voltage":
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node in SUPPLY_NODES or node in held:
            continue
        found[node] = value
    if not found:
        raise MeasureError(f"{path.name} holds no node voltage")
    return found


def crossings(time, values, level, rising=True):
    found = []
    for i in range(1, len(values)):
        below, above = values[i - 1] < level, values[i] >= level
        if rising and below and above or not rising and not below and not above:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def delay_ps(time, start, end, level, edge=0):
    """Delay from the input's rising edge number `edge` to the output's rising edge of the same number."""
    if (start[0] < level) != (end[0] < level):
        raise MeasureError("input and output start at different levels")
    starts, ends = crossings(time, start, level), crossings(time, end, level)
    if len(starts) <= edge or len(ends) <= edge:
        raise MeasureError(f"edge {edge} missing: {len(starts)} input and {len(ends)} output rising edges")
    if ends[edge] <= starts[edge]:
        raise MeasureError("output edge comes before its input edge")
    return (ends[edge] - starts[edge]) * 1e12
