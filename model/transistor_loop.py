"""The whole transistor loop at one corner, with dll_ctrl in d_cosim, the model from the same preset, and their figures."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from driver import LOGIC_DIVIDE, UPDATE_CYCLES, run_closed_loop, tap_from_onehot
from loop_model import CODES, TAPS, MeasureError
from spice import STOP_MET, ROOT, bus, crossings, kit_cells, read_operating_point, read_wrdata, run_ngspice

HARNESS = ROOT / "tb" / "loop_harness.sv"
LOOP_TMAX_PS = 10

# The run starts this many codes above the model's lock code, the side on which
# a decision left from before the start points away from lock.
STEP_OFFSET = 5
# The run stops one update after the logic's own locked has risen. Five codes
# down, one below the lock and two reversals take eight updates, so a run that
# has not locked after thirteen has failed.
MOST_UPDATES = STEP_OFFSET + 8
# logic cycles from the release of reset to the force taking effect
FORCE_CYCLES = 2
# codes measured for the model beyond the lock code and the start
MODEL_WINDOW = 3

OP_FILE = "loop_op.raw"
WAVE_FILE = "loop_wave.txt"

PAD_EDGE_PS = 60
PAD_OHMS = 50
BIAS_SETTLE_SHARE = 0.01
LOGIC_SCOPE = "loop_harness.control"
LOGIC_VCD = "dll_ctrl.vcd"
CYCLE_LINE = re.compile(
    r"^CYCLE (\d+) (\d+) tap_sel=([01]{10}) fine=(\d+) slave=(\d+) locked=([01]) range=([01])\s*$", re.M)

# bridged node names of each harness port, most significant bit first
INPUT_NODES = {"ctl_clk": ["dctl"], "word": bus("dw", 8).split(), "harm": bus("dh", 2).split()}
OUTPUT_NODES = {"tap_sel": bus("dtap", 10).split(), "fine": bus("dcode", 6).split(),
                "slave_fine": bus("dscode", 6).split(), "iref_en": ["den"],
                "trim_i": bus("dti", 5).split(), "trim_tc": bus("dtt", 4).split(),
                "locked": ["dlocked"], "out_of_range": ["drange"], "done": ["ddone"]}
UNBRIDGED = ("dlocked", "drange")
PORT_LINE = re.compile(r"^\s*(input|output)\s+logic\s*(\[\s*(\d+)\s*:\s*0\s*\])?\s*(\w+)", re.M)

# supply net of every block in the core, in the order the power is printed
SUPPLIES = {
    "rx": "vdd_rx",
    "seg1": "vdd_seg1", "seg2": "vdd_seg2", "seg3": "vdd_seg3", "seg4": "vdd_seg4", "seg5": "vdd_seg5",
    "codereg": "vdd_code",
    "rep": "vdd_rep",
    "obuf": "vdd_obuf",
    "pd": "vdd_pd",
    "div8": "vdd_div",
    "harm": "vdd_harm",
    "iref": "vdd_iref",
    "drivers": "vdd_drv",
}
SEGMENTS = ("seg1", "seg2", "seg3", "seg4", "seg5")

# waveforms the checks read
SAVED = ["v(done)", "v(pad)", "v(ctl_clk)", "v(xdut.load)", "v(xdut.xpd.dck)", "v(xdut.slave_in)", "v(xdut.slave)"]
SAVED += [f"v(xdut.ib{k})" for k in range(1, 6)]
SAVED += [f"i(v{net})" for net in SUPPLIES.values()]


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


def most_stop_ns(period):
    """End of a run that never declares lock: the force, then MOST_UPDATES updates."""
    # one more logic cycle for the release of reset, which waits for the first fall
    return (FORCE_CYCLES + 2 + MOST_UPDATES * UPDATE_CYCLES) * LOGIC_DIVIDE * period / 1000


def compile_harness(run_dir, tap, fine, bias):
    parameters = {"PRESET_TAP": tap, "PRESET_FINE": fine, "TRIM_I_RESET": bias["trim_i_code"],
                  "TRIM_TC_RESET": bias["trim_tc_code"], "DUMP": 1, "UPDATE_CYCLES": UPDATE_CYCLES}
    command = ["iverilog", "-g2012", "-s", "loop_harness", "-o", str(run_dir / "loop_harness")]
    command += [f"-Ploop_harness.{name}={value}" for name, value in parameters.items()]
    command += [str(HARNESS), str(ROOT / "rtl" / "dll_ctrl.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")


def reset_nodes(trim_i, trim_tc, tap, fine):
    """Buffered lines inside the core and their logic levels at reset, with the preset codes."""
    if not (0 <= tap < TAPS and 0 <= fine < CODES):
        raise MeasureError(f"preset out of range: tap {tap}, fine {fine}")
    levels = {"xdut.enb": 1}
    levels.update({f"xdut.sel{k}": int(k == tap) for k in range(TAPS)})
    levels.update({f"xdut.d{k}": fine >> k & 1 for k in range(6)})
    levels.update({f"xdut.sd{k}": fine >> k & 1 for k in range(6)})
    levels.update({f"xdut.f{segment}{k}": fine >> k & 1 for segment in "abcde" for k in range(6)})
    levels.update({f"xdut.tib{k}": trim_i >> k & 1 for k in range(5)})
    levels.update({f"xdut.ttb{k}": trim_tc >> k & 1 for k in range(4)})
    return levels


def reset_levels(vdd, trim_i, trim_tc, tap, fine):
    """.ic lines on the buffered lines inside the core, at the logic's reset values."""
    return "\n".join(f".ic v({node})={vdd * level:g}"
                     for node, level in reset_nodes(trim_i, trim_tc, tap, fine).items())


def loop_deck(vdd, period, stop, bias, harness_text, tap, fine, start=None):
    """The whole loop deck: with start None, the operating point alone, solved
    without device bypass; otherwise the transient with bypass, its operating
    point held at the node voltages in start."""
    inputs, outputs = harness_ports(harness_text)
    analog_inputs = [{"dctl": "ctl_clk", "dh1": "harm1", "dh0": "harm0"}.get(node, node[1:]) for node in inputs]
    line_nodes = [node for node in outputs if node not in UNBRIDGED]
    analog_outputs = [node[1:] for node in line_nodes]
    high_ps = period / 2 - PAD_EDGE_PS
    supplies = "\n".join(f"v{net} {net} 0 {vdd}" for net in SUPPLIES.values())
    nets = list(SUPPLIES.values())
    return f"""* macrostrobe transistor loop
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include kit_cells.sp
.include {ROOT / "cells" / "macrostrobe.sp"}
.include {ROOT / "benches" / "sampler_load.sp"}

* one supply a block, so each block's power is read from its own source
{supplies}
vpad source 0 pulse(0 {vdd} 0 {PAD_EDGE_PS}p {PAD_EDGE_PS}p {high_ps}p {period}p)
rpad source pad {PAD_OHMS}

xdut pad strobe ctl_clk {bus("w", 8, False)} harm0 harm1 en {bus("ti", 5, False)} {bus("tt", 4, False)}
+ {bus("tap", 10, False)} {bus("code", 6, False)} {bus("scode", 6, False)}
+ {" ".join(nets[:8])}
+ {" ".join(nets[8:])} 0 macrostrobe_core

* strobe route, eight samplers near and eight far, on the output buffer's supply
xroute strobe near far 0 sampler_route
xnear near {SUPPLIES["obuf"]} 0 sampler_clk_load count=8
xfar far {SUPPLIES["obuf"]} 0 sampler_clk_load count=8

* The logic runs in d_cosim. Its outputs reach the blocks through the kit buffers
* inside the core, and each XSPICE delay is set, since the default is 1 ns.
* done is the bench's own line, which ends the run.
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness"] delay=20p
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
ain [{" ".join(analog_inputs)}] [{" ".join(inputs)}] to_logic
alogic [{" ".join(inputs)}] [{" ".join(outputs)}] harness
aout [{" ".join(line_nodes)}] [{" ".join(analog_outputs)}] to_analog
* A bridge output alone is no matrix node for .ic, so done carries a load.
cdone done 0 1f

* The bridges hold the logic's own lines at 0 V through the operating point, so
* the buffered lines inside the core are held there at the reset levels, which
* the harness also drives from time zero.
{reset_levels(vdd, bias["trim_i_code"], bias["trim_tc_code"], tap, fine)}

{analysis_text(stop, start, vdd)}
.endc
.end
"""


def analysis_text(stop, start, vdd):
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
    # With bypass, gmin stepping at ff ended on a false point (the reference's
    # enable inverter at 0.79 V for an input at 1.89 V), and a .nodeset did not
    # keep Newton from it. Held by .ic, the point converges in a few iterations.
    lines = "\n".join(f".ic v({node})={value:.6g}" for node, value in sorted(start.items()))
    saved = " ".join(SAVED)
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
save {saved}
stop when v(done) > {vdd / 2:g}
tran {LOOP_TMAX_PS}p {stop:.3f}n 0 {LOOP_TMAX_PS}p
wrdata {WAVE_FILE} {saved}
rusage all"""


# Code trace of the logic

def parse_cycles(text):
    """One record a logic cycle from the release of reset, as the harness prints them."""
    records = []
    for match in CYCLE_LINE.finditer(text):
        cycle, time_ps, taps, fine, slave, locked, flag = match.groups()
        if int(cycle) != len(records):
            raise MeasureError(f"logic cycle {cycle} follows {len(records) - 1} in the trace")
        fine, slave = int(fine), int(slave)
        if fine >= CODES or slave >= CODES:
            raise MeasureError(f"code out of range in logic cycle {cycle}")
        records.append({"cycle": int(cycle), "time_ns": int(time_ps) / 1000, "tap": tap_from_onehot(int(taps, 2)),
                        "fine": fine, "slave": slave, "locked": int(locked), "out_of_range": int(flag)})
    if not records:
        raise MeasureError("the logic printed no code trace")
    return records


def parse_trace(text):
    return parse_cycles(text)


def cycle_trajectory(records, key="fine", period=1250.0):
    """(time from the release of reset in ns, code), one a logic cycle."""
    cycle_ns = LOGIC_DIVIDE * period / 1000
    return [(record["cycle"] * cycle_ns, record[key]) for record in records]


# Waveform checks

def edge_times(wave, name, vdd, rising=True):
    if name not in wave:
        raise MeasureError(f"the loop run saved no {name}")
    return crossings(wave["time"], wave[name], vdd / 2, rising)


def counts_between(ticks, marks):
    """Ticks in each interval between successive marks, from the first mark on."""
    ticks = sorted(ticks)
    marks = sorted(marks)
    counts = []
    for start, end in zip(marks, marks[1:]):
        counts.append(sum(1 for tick in ticks if start <= tick < end))
    return counts


def every_interval_holds(counts, expected, least):
    """True when there are at least `least` intervals and each holds exactly `expected` ticks."""
    return len(counts) >= least and all(count == expected for count in counts)


def slave_delays(wave, vdd):
    """Slave input-to-output delay of every edge, as (time of the input edge in ns, ps, rising)."""
    start, end = "v(xdut.slave_in)", "v(xdut.slave)"
    found = []
    for rising in (True, False):
        outputs = edge_times(wave, end, vdd, rising)
        for edge in edge_times(wave, start, vdd, rising):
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


def supply_currents(wave):
    """Current drawn by each block, [(time in ns, A)], from its own supply source."""
    found = {}
    for block, net in SUPPLIES.items():
        name = f"i(v{net})"
        if name not in wave:
            raise MeasureError(f"the loop run saved no {name}")
        found[block] = [(time * 1e9, -current) for time, current in zip(wave["time"], wave[name])]
    return found


# The run

def run_transistor_loop(run_dir, vdd, tap, fine, period, bias):
    """Whole transistor deck at one corner, preset at (tap, fine) from reset.

    Returns "records" (one a logic cycle, see parse_cycles), "wave" (the saved
    waveforms), "stop_ns", "stopped_early" (the run ended on the harness's done
    line) and "cpu_min".
    """
    stop = most_stop_ns(period)
    (run_dir / "kit_cells.sp").write_text(kit_cells())
    compile_harness(run_dir, tap, fine, bias)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    harness_text = HARNESS.read_text()
    run_ngspice(run_dir, "loop_op", loop_deck(vdd, period, stop, bias, harness_text, tap, fine))
    # lines that the deck holds itself, and the supplies, which take no .ic
    held = [*reset_nodes(0, 0, 0, 0), *SUPPLIES.values()]
    start = read_operating_point(run_dir / OP_FILE, held=held)
    log = run_ngspice(run_dir, "loop", loop_deck(vdd, period, stop, bias, harness_text, tap, fine, start),
                      may_stop=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = read_wrdata(run_dir / WAVE_FILE)
    return {
        "records": parse_cycles(log),
        "wave": wave,
        "stop_ns": wave["time"][-1] * 1e9,
        "stopped_early": bool(STOP_MET.search(log)),
        "cpu_min": (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60,
    }


# The model from the same preset

async def run_preset_case(dut, model, input_cycles):
    """dll_ctrl against the model from reset at its preset codes, forced to tracking
    with the release of reset as the loop harness does. Returns the model's
    records with the logic cycle, its time in ns and the slave code added."""
    import cocotb
    from cocotb.triggers import FallingEdge, RisingEdge

    slave = []

    async def force():
        await RisingEdge(dut.rst_n)
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0b011
        dut.reg_we.value = 1
        await RisingEdge(dut.ctl_clk)
        await FallingEdge(dut.ctl_clk)
        dut.reg_we.value = 0

    async def watch():
        await RisingEdge(dut.rst_n)
        while True:
            await FallingEdge(dut.ctl_clk)
            slave.append(int(dut.slave_fine.value))

    cocotb.start_soon(force())
    cocotb.start_soon(watch())
    trajectory = await run_closed_loop(dut, model, input_cycles)
    for index, record in enumerate(trajectory):
        record["cycle"] = index
        record["time_ns"] = record["input_cycle"] * model.period_ps / 1000
        record["slave"] = slave[index]
    return trajectory


if os.environ.get("MACROSTROBE_PRESET"):
    import cocotb

    @cocotb.test()
    async def preset_case(dut):
        from driver import case_model

        request = json.loads(Path(os.environ["MACROSTROBE_PRESET"]).read_text())
        model = case_model(request, {"rate_mhz": request["rate_mhz"]})
        trajectory = await run_preset_case(dut, model, request["cycles"])
        Path(request["results"]).write_text(json.dumps(trajectory))


def run_model_preset(run_dir, tap_ps, points, offset, rate_mhz, tap, fine, logic_cycles):
    """The model from the preset (tap, fine) for logic_cycles logic cycles, in Icarus."""
    from cocotb_tools.runner import get_results, get_runner

    request = run_dir / "model_preset.json"
    results = run_dir / "model_preset_results.json"
    results.unlink(missing_ok=True)
    request.write_text(json.dumps({
        "tap_ps": tap_ps, "fine_ps": {}, "offset_ps": offset, "rate_mhz": rate_mhz,
        "points": [[point_tap, point_fine, value] for (point_tap, point_fine), value in points.items()],
        "cycles": logic_cycles * LOGIC_DIVIDE, "results": str(results),
    }))

    build_dir = run_dir / "preset_build"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dll_ctrl.sv"], hdl_toplevel="dll_ctrl", build_dir=build_dir, always=True,
                 parameters={"TAP_RESET": tap, "FINE_RESET": fine}, timescale=("1ns", "1ps"),
                 log_file=run_dir / "preset_build.log")
    model_dir = str(Path(__file__).resolve().parent)
    if model_dir not in sys.path:
        sys.path.insert(0, model_dir)

    # The runner exits the process when the simulator fails, so we turn that into our own error.
    try:
        xml = runner.test(test_module="transistor_loop", hdl_toplevel="dll_ctrl", build_dir=build_dir,
                          test_dir=run_dir, extra_env={"MACROSTROBE_PRESET": str(request)},
                          log_file=run_dir / "preset_run.log", seed=1)
    except (SystemExit, RuntimeError) as error:
        raise MeasureError(f"Icarus run of the model from the preset failed ({error}), see preset_run.log") from None
    tests, failed = get_results(xml)
    if failed or not tests or not results.is_file():
        raise MeasureError("the model run from the preset failed, see preset_run.log")
    return json.loads(results.read_text())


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
        if isinstance(time_ns, bool) or not isinstance(time_ns, (int, float)) or not math.isfinite(time_ns) \
                or time_ns <= last_time:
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


def first_move(codes):
    """Sign of the first code change, 0 when the codes never move."""
    for earlier, later in zip(codes, codes[1:]):
        if later != earlier:
            return 1 if later > earlier else -1
    return 0


def agreement(model_traj, transistor_traj, offset_codes):
    """Largest code difference over the approach, up to the first reversal in
    either run, as a share of the offset applied; and the difference of the
    two runs' codes at their first reversals, their lock codes."""
    if isinstance(offset_codes, bool) or not isinstance(offset_codes, int) or offset_codes <= 0:
        raise MeasureError(f"offset {offset_codes!r} is no code offset")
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


def step_problems(model_traj, transistor_traj, start_code, lock_code):
    """What is wrong with a step run's code trajectories: each run must first move towards the lock code."""
    toward = -1 if start_code > lock_code else 1
    problems = []
    for name, trajectory in (("model", model_traj), ("transistor", transistor_traj)):
        move = first_move(code_sequence(trajectory))
        if move == 0:
            problems.append(f"the {name} run never moved from code {start_code}")
        elif move != toward:
            problems.append(f"the {name} run's first correction moved away from the lock code {lock_code}")
    return problems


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
    """Time from which locked stays high to the end, or None."""
    trace = checked_samples(locked_trace, "locked")
    rise = None
    for time_ns, level in trace:
        if level and rise is None:
            rise = time_ns
        elif not level:
            rise = None
    return rise


def held_lock(records, update_cycles=UPDATE_CYCLES):
    """Time at which locked rose for the last time, when it then held for more than one update to the end."""
    since = locked_since_ns([(record["time_ns"], record["locked"]) for record in records])
    if since is None:
        return None
    held = sum(1 for record in records if record["time_ns"] >= since)
    return since if held > update_cycles else None


def dither_codes(records, since_ns, key="fine"):
    """Span of the codes (largest less smallest) from since_ns to the end."""
    codes = [record[key] for record in records if record["time_ns"] >= since_ns]
    if not codes:
        raise MeasureError("no logic cycle in the locked window")
    return max(codes) - min(codes)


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


def edge_error_range_ps(slave_delay, period, start_ns, rising):
    """Smallest and largest slave delay less T/4 on one edge over the window."""
    errors = [delay - period / 4 for time_ns, delay, edge in slave_delay if edge == rising and time_ns >= start_ns]
    if not errors:
        raise MeasureError("no slave edge of that sense in the window")
    return min(errors), max(errors)


def power_mw(supply_current, vdd, start_ns):
    window = [(t, i) for t, i in checked_samples(supply_current, "supply current") if t >= start_ns]
    if len(window) < 2 or window[-1][0] <= window[0][0]:
        raise MeasureError("too few supply current samples in the locked window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    current = charge / (window[-1][0] - window[0][0])
    if current <= 0:
        raise MeasureError(f"supply current {current:g} A is not drawn from the supply")
    return vdd * current * 1e3


def block_power_mw(currents, vdd, start_ns):
    """Average power of each block over the window, by block name."""
    missing = set(SUPPLIES) - set(currents)
    if missing:
        raise MeasureError(f"no supply current for {sorted(missing)}")
    return {block: power_mw(currents[block], vdd, start_ns) for block in SUPPLIES}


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
