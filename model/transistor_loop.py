"""The whole transistor loop at one corner, with dll_ctrl in d_cosim, and its figures."""

import math
import os
import re
import resource
import subprocess

from driver import FORCE_OFFSET, LOGIC_DIVIDE, tap_from_onehot
from loop_model import CODES, TAPS, MeasureError
from spice import ROOT, bus, crossings, kit_cells, read_operating_point, read_wrdata, run_ngspice

HARNESS = ROOT / "tb" / "loop_harness.sv"
LOOP_TMAX_PS = 10
RESET_TAP = 0
UPDATE_CYCLES = 3
# updates from the force to the end: the climb, the two reversals that declare
# lock with room for the transistors to lock two codes further than the model,
# and a locked window for the quarter error and power
LOOP_LOCK_UPDATES = 4
LOOP_SETTLE_UPDATES = 3
# The whole approach on transistors took 55 CPU minutes at tt, over the 30 that
# the specification allows a corner, so the bench uses its two-run form: the
# approach on the model, and a short transistor run started at the model's lock
# code, long enough for one correction back towards it when the transistors lock
# one code from the model.
HOLD_UPDATES = 3.5
# logic cycles from reset to the force write, as the harness issues it
FORCE_WRITE_CYCLES = 3

OP_FILE = "loop_op.raw"

PAD_EDGE_PS = 60
PAD_OHMS = 50
BIAS_SETTLE_SHARE = 0.01
LOGIC_SCOPE = "loop_harness.control"
LOGIC_VCD = "dll_ctrl.vcd"
TRACE_LINE = re.compile(r"^TRACE (\d+) tap_sel=([01]{10}) fine=(\d+) locked=([01]) range=([01])")

# bridged node names of each harness port, most significant bit first
INPUT_NODES = {"ctl_clk": ["dctl"], "word": bus("dw", 8).split(), "harm": bus("dh", 2).split()}
OUTPUT_NODES = {"tap_sel": bus("dtap", 10).split(), "fine": bus("dcode", 6).split(), "iref_en": ["den"],
                "trim_i": bus("dti", 5).split(), "trim_tc": bus("dtt", 4).split(),
                "locked": ["dlocked"], "out_of_range": ["drange"]}
PORT_LINE = re.compile(r"^\s*(input|output)\s+logic\s*(\[\s*(\d+)\s*:\s*0\s*\])?\s*(\w+)", re.M)


def stop_ns(period, force_ns, updates=FORCE_OFFSET + LOOP_LOCK_UPDATES + LOOP_SETTLE_UPDATES):
    return force_ns + updates * UPDATE_CYCLES * LOGIC_DIVIDE * period / 1000


def harness_ports(text):
    """Bridge nodes of the harness's inputs and outputs in its own port order."""
    ports = {"input": [], "output": []}
    for direction, _, msb, name in PORT_LINE.findall(text):
        table = INPUT_NODES if direction == "input" else OUTPUT_NODES
        if name not in table:
            raise MeasureError(f"the loop harness has an unknown {direction} {name}")
        width = int(msb) + 1 if msb else 1
        if width != len(table[name]):
            raise MeasureError(f"harness port {name} is {width} bits wide, not {len(table[name])}")
        ports[direction] += table[name]
    for direction, table in (("input", INPUT_NODES), ("output", OUTPUT_NODES)):
        expected = sorted(node for nodes in table.values() for node in nodes)
        if sorted(ports[direction]) != expected:
            raise MeasureError(f"the loop harness's {direction}s do not match the deck's bridges")
    return ports["input"], ports["output"]


def force_step():
    """Logic cycle of the force write, the last of the harness's three writes."""
    return FORCE_WRITE_CYCLES - 1


def compile_harness(run_dir, tap, fine, bias):
    parameters = {"PRESET_TAP": tap, "PRESET_FINE": fine, "TRIM_I_RESET": bias["trim_i_code"],
                  "TRIM_TC_RESET": bias["trim_tc_code"], "DUMP": 1, "FORCE_STEP": force_step()}
    command = ["iverilog", "-g2012", "-s", "loop_harness", "-o", str(run_dir / "loop_harness")]
    command += [f"-Ploop_harness.{name}={value}" for name, value in parameters.items()]
    command += [str(HARNESS), str(ROOT / "rtl" / "dll_ctrl.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")


def reset_nodes(trim_i, trim_tc):
    """Buffered lines inside the core and their logic levels at reset, with the bring-up trims."""
    levels = {"xdut.enb": 1}
    levels.update({f"xdut.sel{k}": int(k == RESET_TAP) for k in range(TAPS)})
    levels.update({f"xdut.d{k}": 0 for k in range(6)})
    levels.update({f"xdut.f{segment}{k}": 0 for segment in "abcde" for k in range(6)})
    levels.update({f"xdut.tib{k}": trim_i >> k & 1 for k in range(5)})
    levels.update({f"xdut.ttb{k}": trim_tc >> k & 1 for k in range(4)})
    return levels


def reset_levels(vdd, trim_i, trim_tc):
    """.ic lines on the buffered lines inside the core, at the logic's reset values."""
    return "\n".join(f".ic v({node})={vdd * level:g}" for node, level in reset_nodes(trim_i, trim_tc).items())


def loop_deck(vdd, period, stop, bias, harness_text, start=None):
    """The whole loop deck: with start None, the operating point alone, solved
    without device bypass; otherwise the transient with bypass, its operating
    point held at the node voltages in start."""
    inputs, outputs = harness_ports(harness_text)
    analog_inputs = [{"dctl": "ctl_clk", "dh1": "harm1", "dh0": "harm0"}.get(node, node[1:]) for node in inputs]
    analog_outputs = [node[1:] for node in outputs if node not in ("dlocked", "drange")]
    line_nodes = [node for node in outputs if node not in ("dlocked", "drange")]
    high_ps = period / 2 - PAD_EDGE_PS
    return f"""* macrostrobe transistor loop
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include kit_cells.sp
.include {ROOT / "cells" / "macrostrobe.sp"}
.include {ROOT / "benches" / "sampler_load.sp"}

vdd vdd 0 {vdd}
vpad source 0 pulse(0 {vdd} 0 {PAD_EDGE_PS}p {PAD_EDGE_PS}p {high_ps}p {period}p)
rpad source pad {PAD_OHMS}

xdut pad strobe ctl_clk {bus("w", 8, False)} harm0 harm1 en {bus("ti", 5, False)} {bus("tt", 4, False)}
+ {bus("tap", 10, False)} {bus("code", 6, False)} vdd 0 macrostrobe

* strobe route, eight samplers near and eight far
xroute strobe near far 0 sampler_route
xnear near vdd 0 sampler_clk_load count=8
xfar far vdd 0 sampler_clk_load count=8

* The logic runs in d_cosim. Its outputs reach the blocks through the kit buffers
* inside the core, and each XSPICE delay is set, since the default is 1 ns.
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness"] delay=20p
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
ain [{" ".join(analog_inputs)}] [{" ".join(inputs)}] to_logic
alogic [{" ".join(inputs)}] [{" ".join(outputs)}] harness
aout [{" ".join(line_nodes)}] [{" ".join(analog_outputs)}] to_analog

* The bridges hold the logic's own lines at 0 V through the operating point, so
* the buffered lines inside the core are held there at the reset levels with
* the bring-up trims, which the harness also drives from time zero.
{reset_levels(vdd, bias["trim_i_code"], bias["trim_tc_code"])}

{analysis_text(stop, start)}
.endc
.end
"""


def analysis_text(stop, start):
    if start is None:
        # One step of transient, since op ignores the .ic lines that hold the
        # buffered lines at their reset levels
        return f"""* operating point, with every device evaluated at each iteration
.options method=trap klu
.control
set num_threads=1
set filetype=ascii
tran {LOOP_TMAX_PS}p {LOOP_TMAX_PS}p 0 {LOOP_TMAX_PS}p
write {OP_FILE}"""
    biases = " ".join(f"v(xdut.ib{k})" for k in range(1, 6))
    # With bypass, gmin stepping at ff ended on a false point (the reference's
    # enable inverter at 0.79 V for an input at 1.89 V), and a .nodeset did not
    # keep Newton from it. Held by .ic, the point converges in a few iterations.
    lines = "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(start.items()))
    return f"""* operating point of the first run
{lines}

.options method=trap klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice cut trtol from 7 to 1; xtrtol keeps the 7 that
* the segment and detector decks, which the model is built from, run with.
set xtrtol=7
save v(xdut.clk) v(xdut.slave) i(vdd) {biases}
tran {LOOP_TMAX_PS}p {stop:.3f}n 0 {LOOP_TMAX_PS}p
wrdata loop_wave.txt v(xdut.clk) v(xdut.slave) i(vdd) {biases}"""


def parse_trace(text):
    records = []
    for line in text.splitlines():
        match = TRACE_LINE.match(line.strip())
        if match:
            time_ps, taps, fine, locked, flag = match.groups()
            records.append({"time_ns": int(time_ps) / 1000, "tap": tap_from_onehot(int(taps, 2)),
                            "fine": int(fine), "locked": int(locked), "out_of_range": int(flag)})
    if not records:
        raise MeasureError("the logic printed no code trace")
    return records


def force_time_ns(records, tap, fine):
    found = next((r["time_ns"] for r in records if r["tap"] == tap and r["fine"] == fine), None)
    if found is None:
        raise MeasureError(f"forced codes (tap {tap}, fine {fine}) never seen in the trace")
    return found


def sample_per_update(records, tap, fine, period, stop):
    """Fine code once a logic cycle from the force on, as the model records it."""
    start = force_time_ns(records, tap, fine)
    cycle_ns = LOGIC_DIVIDE * period / 1000
    samples, index = [], 0
    for count in range(int((stop - start) / cycle_ns)):
        moment = start + (count + 0.5) * cycle_ns
        while index + 1 < len(records) and records[index + 1]["time_ns"] <= moment:
            index += 1
        if records[index]["tap"] != tap:
            raise MeasureError(f"the tap moved to {records[index]['tap']} while tracking")
        samples.append((count * cycle_ns, records[index]["fine"]))
    return samples


def slave_delays(wave, vdd):
    """Slave input-to-output delay of every edge, as (time of the input edge in ns, ps, rising)."""
    time, start, end = wave["time"], wave["v(xdut.clk)"], wave["v(xdut.slave)"]
    found = []
    for rising in (True, False):
        outputs = crossings(time, end, vdd / 2, rising)
        for edge in crossings(time, start, vdd / 2, rising):
            later = [moment for moment in outputs if moment > edge]
            if later:
                found.append((edge * 1e9, (later[0] - edge) * 1e12, rising))
    if not found:
        raise MeasureError("no slave edge found")
    return sorted(found)


def bias_settle_ns(wave, share=BIAS_SETTLE_SHARE):
    """Time after which every ib node stays within share of its value at the end of the run."""
    time = wave["time"]
    settled = 0.0
    for k in range(1, 6):
        name = f"v(xdut.ib{k})"
        if name not in wave:
            raise MeasureError(f"the loop run saved no {name}")
        values = wave[name]
        final = values[-1]
        if not final > 0:
            raise MeasureError(f"{name} ends at {final:g} V")
        outside = [t for t, value in zip(time, values) if abs(value - final) > share * final]
        if outside:
            # a line that comes in only on the last sample has not been seen to settle
            later = [t for t in time[:-1] if t > outside[-1]]
            settled = max(settled, later[0] if later else math.inf)
    if not math.isfinite(settled):
        raise MeasureError("a bias line never settled within the run")
    return settled * 1e9


def run_transistor_loop(run_dir, vdd, tap, fine_start, period, bias, updates=None):
    """Whole transistor deck at one corner started by force.

    Returns a dict with "trajectory" [(time_ns, fine)], one sample a logic cycle
    from the force on, "locked" [(time_ns, 0 or 1)], "slave_delay"
    [(time_ns, ps, rising)], one a slave edge, "supply_current" [(time_ns, A)]
    drawn from vdd, "force_ns", "bias_settle_ns" and "stop_ns".
    """
    force_estimate = (force_step() + 2) * LOGIC_DIVIDE * period / 1000
    stop = stop_ns(period, force_estimate) if updates is None else stop_ns(period, force_estimate, updates)
    (run_dir / "kit_cells.sp").write_text(kit_cells())
    compile_harness(run_dir, tap, fine_start, bias)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # operating point without bypass, then the run from it
    harness_text = HARNESS.read_text()
    run_ngspice(run_dir, "loop_op", loop_deck(vdd, period, stop, bias, harness_text))
    start = read_operating_point(run_dir / OP_FILE, held=reset_nodes(0, 0))
    log = run_ngspice(run_dir, "loop", loop_deck(vdd, period, stop, bias, harness_text, start))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    records = parse_trace(log)
    wave = read_wrdata(run_dir / "loop_wave.txt")
    return {
        "trajectory": sample_per_update(records, tap, fine_start, period, stop),
        "locked": [(record["time_ns"], record["locked"]) for record in records],
        "slave_delay": slave_delays(wave, vdd),
        "supply_current": [(time * 1e9, -current) for time, current in zip(wave["time"], wave["i(vdd)"])],
        "force_ns": force_time_ns(records, tap, fine_start),
        "bias_settle_ns": bias_settle_ns(wave),
        "stop_ns": stop,
        "cpu_min": cpu_min,
    }


# Figures

def code_sequence(trajectory):
    if not trajectory:
        raise MeasureError("empty trajectory")
    codes = []
    last_time = -math.inf
    for entry in trajectory:
        try:
            time_ns, fine = entry
        except (TypeError, ValueError):
            raise MeasureError(f"garbled trajectory entry {entry!r}") from None
        if not isinstance(time_ns, (int, float)) or not math.isfinite(time_ns) or time_ns <= last_time:
            raise MeasureError(f"bad trajectory time {time_ns!r}")
        if isinstance(fine, bool) or not isinstance(fine, int) or not 0 <= fine < CODES:
            raise MeasureError(f"bad trajectory code {fine!r}")
        last_time = time_ns
        codes.append(fine)
    return codes


def first_reversal(codes):
    direction = 0
    for i in range(1, len(codes)):
        step = codes[i] - codes[i - 1]
        if step == 0:
            continue
        if direction and (step > 0) != (direction > 0):
            return i - 1
        direction = step
    return None


def agreement(model_traj, transistor_traj, offset_codes=FORCE_OFFSET):
    """Largest code difference over the approach as a share of the offset, and the lock codes' difference."""
    model_codes = code_sequence(model_traj)
    transistor_codes = code_sequence(transistor_traj)
    model_turn = first_reversal(model_codes)
    transistor_turn = first_reversal(transistor_codes)
    if model_turn is None or transistor_turn is None:
        raise MeasureError("a run never reverses, so it has no lock code")

    end = min(model_turn, transistor_turn) + 1
    worst = max(abs(model_codes[i] - transistor_codes[i]) for i in range(end))
    lock_difference = abs(model_codes[model_turn] - transistor_codes[transistor_turn])
    return 100.0 * worst / offset_codes, lock_difference


def approach_holds(trajectory, lock_code):
    """True when a run turns and then stays within one code of lock_code."""
    codes = code_sequence(trajectory)
    turn = first_reversal(codes)
    return turn is not None and all(abs(code - lock_code) <= 1 for code in codes[turn:])


def hold_holds(trajectory, lock_code):
    """True when a run forced to lock_code corrects back towards it and never leaves it by more than one code."""
    codes = code_sequence(trajectory)
    return first_reversal(codes) is not None and all(abs(code - lock_code) <= 1 for code in codes)


def hold_window_ns(force_ns, period):
    """Start of the hold run's window, one update after the force."""
    return force_ns + UPDATE_CYCLES * LOGIC_DIVIDE * period / 1000


def hold_agreement(model_traj, transistor_traj, offset_codes=FORCE_OFFSET):
    """Two runs from the same preset at the lock code.

    Returns the largest code difference over the shorter run as a share of the
    approach's offset, and the largest difference over its last two samples.
    """
    model_codes = code_sequence(model_traj)
    transistor_codes = code_sequence(transistor_traj)
    count = min(len(model_codes), len(transistor_codes))
    if count < 2:
        raise MeasureError("a hold run has fewer than two samples")
    differences = [abs(model_codes[i] - transistor_codes[i]) for i in range(count)]
    return 100.0 * max(differences) / offset_codes, max(differences[-2:])


def agreement_pct(model_traj, transistor_traj, offset_codes=FORCE_OFFSET):
    return agreement(model_traj, transistor_traj, offset_codes)[0]


def checked_samples(samples, what):
    checked = []
    for entry in samples:
        try:
            time_ns, value = (float(item) for item in entry)
        except (TypeError, ValueError):
            raise MeasureError(f"garbled {what} sample {entry!r}") from None
        if not (math.isfinite(time_ns) and math.isfinite(value)):
            raise MeasureError(f"non-finite {what} sample {entry!r}")
        checked.append((time_ns, value))
    return checked


def locked_since_ns(locked_trace):
    trace = checked_samples(locked_trace, "locked")
    rise = None
    for time_ns, level in trace:
        if level and rise is None:
            rise = time_ns
        elif not level and rise is not None:
            return None
    return rise


def quarter_error_ps(slave_delay, period, start_ns):
    """Largest slave delay error against T/4 over the window, both edges required."""
    window = {True: [], False: []}
    for entry in slave_delay:
        try:
            time_ns, delay, rising = entry
        except (TypeError, ValueError):
            raise MeasureError(f"garbled slave delay sample {entry!r}") from None
        checked_samples([(time_ns, delay)], "slave delay")
        if not isinstance(rising, bool):
            raise MeasureError(f"slave edge direction {rising!r} is not a flag")
        if time_ns >= start_ns:
            window[rising].append(delay)
    if not window[True] or not window[False]:
        raise MeasureError("the locked window lacks rising or falling slave edges")
    return max(abs(delay - period / 4) for delays in window.values() for delay in delays)


def power_mw(supply_current, vdd, start_ns):
    window = [(t, i) for t, i in checked_samples(supply_current, "supply current") if t >= start_ns]
    if len(window) < 2 or window[-1][0] <= window[0][0]:
        raise MeasureError("too few supply current samples in the locked window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    current = charge / (window[-1][0] - window[0][0])
    if current <= 0:
        raise MeasureError(f"supply current {current:g} A is not drawn from the supply")
    return vdd * current * 1e3


LOGIC_POWER = re.compile(r"^logic_power_mw = (\S+)\s*$", re.M)


def parse_logic_power(text):
    found = LOGIC_POWER.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one logic_power_mw from the flow, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"logic_power_mw = {found[0]!r} is no number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"logic_power_mw = {found[0]!r} is no power")
    return value


def logic_power_mw(run_dir, vcd):
    if not vcd.is_file():
        raise MeasureError(f"the loop run left no {vcd.name}")
    done = subprocess.run(["python3", str(ROOT / "flow" / "run_flow.py"), "--power-vcd", str(vcd),
                           "--power-scope", LOGIC_SCOPE], cwd=ROOT, capture_output=True, text=True)
    (run_dir / "logic_power.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError("the flow's power run failed, see logic_power.log")
    return parse_logic_power(done.stdout)
