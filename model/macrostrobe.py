#!/usr/bin/env python3
"""Edge-by-edge model of the macrostrobe loop, its block measurements and the model and loop benches."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

WALK_FINE_LOW = 25
WALK_FINE = 50
WALK_FINE_HIGH = 57
TAPS = 10
CODES = 64
FINE_TAPS = (0, 9)
WORD_BITS = 8
RATES_MHZ = (533, 800)
RANGE_MHZ = 150
FORCE_OFFSET = 16
WALK_STEP_LIMIT = 0.45
RANGE_MARGIN = 1.1


class MeasureError(RuntimeError):
    pass


def period_ps(rate_mhz):
    return 1e6 / rate_mhz


def walk_points():
    points = [(0, 0), (0, WALK_FINE_LOW)]
    points += [(tap, WALK_FINE) for tap in range(TAPS)]
    points += [(TAPS - 1, WALK_FINE_HIGH), (TAPS - 1, CODES - 1)]
    return points


def check_tables(tap_ps, fine_ps):
    if len(tap_ps) != TAPS:
        raise MeasureError(f"tap table has {len(tap_ps)} entries, not {TAPS}")
    if sorted(fine_ps) != sorted(FINE_TAPS):
        raise MeasureError(f"fine tables at taps {sorted(fine_ps)}, not {list(FINE_TAPS)}")
    values = list(tap_ps)
    for tap in FINE_TAPS:
        if len(fine_ps[tap]) != CODES:
            raise MeasureError(f"fine table at tap {tap} has {len(fine_ps[tap])} codes")
        values += list(fine_ps[tap])
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"bad delay in tables: {value!r}")


class LoopModel:
    """Master line of four segments and the bang-bang detector, built from block tables.

    The fine curve is measured at taps 0 and 9 and interpolated linearly for the
    taps between. `drift`, when set, is a function of time in ns whose value
    multiplies the delay at the walk code (the coarse part, since the fine stage
    is held by the reference).
    """

    def __init__(self, tap_ps, fine_ps, period_ps, offset_ps=0.0, drift=None):
        check_tables(tap_ps, fine_ps)
        self.tap_ps = [float(value) for value in tap_ps]
        self.fine_ps = {tap: [float(value) for value in curve] for tap, curve in fine_ps.items()}
        self.period_ps = float(period_ps)
        self.offset_ps = float(offset_ps)
        self.drift = drift

    def fine_curve(self, tap, fine):
        low, high = FINE_TAPS
        weight = (tap - low) / (high - low)
        return (1 - weight) * self.fine_ps[low][fine] + weight * self.fine_ps[high][fine]

    def segment_ps(self, tap, fine, time_ns=0.0):
        if not (0 <= tap < TAPS and 0 <= fine < CODES):
            raise ValueError(f"code out of range: tap {tap}, fine {fine}")
        coarse = self.tap_ps[tap]
        if self.drift is not None:
            coarse *= self.drift(time_ns)
        return coarse + self.fine_curve(tap, fine) - self.fine_curve(tap, WALK_FINE)

    def master_ps(self, tap, fine, time_ns=0.0):
        return 4 * self.segment_ps(tap, fine, time_ns)

    def fine_step_ps(self, tap, fine):
        if fine < CODES - 1:
            return self.segment_ps(tap, fine + 1) - self.segment_ps(tap, fine)
        return self.segment_ps(tap, fine) - self.segment_ps(tap, fine - 1)

    def decision(self, tap, fine, time_ns=0.0):
        skew = (self.master_ps(tap, fine, time_ns) - self.offset_ps) % self.period_ps
        return 1 if 0 < skew < self.period_ps / 2 else 0

    def longest_master_ps(self):
        return max(self.master_ps(tap, fine) for tap in range(TAPS) for fine in (0, CODES - 1))


def plan_tables():
    def segment(tap, fine):
        starved = 25.0 * 72 / (72 - fine)
        return 190.0 - 25.0 + 45.0 * tap + starved

    tap_ps = [segment(tap, WALK_FINE) for tap in range(TAPS)]
    fine_ps = {tap: [segment(tap, fine) for fine in range(CODES)] for tap in FINE_TAPS}
    return tap_ps, fine_ps


# Loop figures from tables and trajectories

def is_locked_at(model, tap, fine):
    # A measured fine curve need not be monotonic, so we take the larger step on either side.
    neighbours = [model.segment_ps(tap, code) for code in (fine - 1, fine, fine + 1) if 0 <= code < CODES]
    step = max(abs(b - a) for a, b in zip(neighbours, neighbours[1:]))
    return abs(model.master_ps(tap, fine) - model.period_ps) <= 2 * 4 * step


def lock_record(model, trajectory):
    for record in trajectory:
        if record["locked"] and is_locked_at(model, record["tap"], record["fine"]):
            return record
    return None


def lock_cycles(model, trajectory):
    record = lock_record(model, trajectory)
    return None if record is None else record["input_cycle"]


def worst_fine_step_ps(model, tap, lock_fine):
    low, high = sorted((WALK_FINE, lock_fine))
    codes = range(low, high) if high > low else [low]
    return max(abs(model.fine_step_ps(tap, fine)) for fine in codes)


def walk_step_max_frac(model):
    points = walk_points()
    seen_early = False
    crossing = None
    for index, (tap, fine) in enumerate(points):
        late = model.decision(tap, fine)
        if late and seen_early:
            crossing = index
            break
        seen_early = seen_early or not late
    if crossing is None:
        raise MeasureError(f"walk finds no crossing at {1e6 / model.period_ps:.0f} MHz")
    moves = [abs(model.master_ps(*points[i + 1]) - model.master_ps(*points[i])) for i in range(crossing)]
    return max(moves) / model.period_ps


def range_case_allowed(model):
    return RANGE_MARGIN * model.longest_master_ps() < model.period_ps


# Closed loop under cocotb

def tap_from_onehot(value):
    value = int(value)
    if value == 0 or value & (value - 1):
        raise MeasureError(f"tap_sel is not one-hot: {value:#05x}")
    return value.bit_length() - 1


def pack_word(decisions):
    word = 0
    for bit, late in enumerate(reversed(decisions[-WORD_BITS:])):
        word |= late << bit
    return word


async def reg_write(dut, addr, data):
    from cocotb.triggers import FallingEdge, RisingEdge

    await FallingEdge(dut.ctl_clk)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.ctl_clk)
    await FallingEdge(dut.ctl_clk)
    dut.reg_we.value = 0


async def run_closed_loop(dut, model, input_cycles, drift=None, word_override=None, reset=True):
    """Drive dll_ctrl against the model for input_cycles input cycles from the end of reset.

    ctl_clk runs at eight input periods. The codes that the segments see change
    on the falling ctl_clk edge, and the word register loads the last eight
    decisions at the same time, four input cycles away from the rising edge at
    which dll_ctrl captures it. word_override(logic_cycle, tap, fine, word) may
    return a word to drive in place of the model's, or None.
    Returns one record a logic cycle, taken at the falling edge.
    """
    from cocotb.triggers import Timer

    if drift is not None:
        model.drift = drift
    half_ps = round(4 * model.period_ps)

    dut.ctl_clk.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.word.value = 0
    if reset:
        dut.rst_n.value = 0
        for _ in range(4):
            await Timer(half_ps, "ps")
            dut.ctl_clk.value = 1
            await Timer(half_ps, "ps")
            dut.ctl_clk.value = 0
        await Timer(half_ps // 2, "ps")
        dut.rst_n.value = 1
        await Timer(half_ps - half_ps // 2, "ps")

    decisions = []
    trajectory = []
    tap = tap_from_onehot(dut.tap_sel.value)
    fine = int(dut.fine.value)
    elapsed_ps = 0.0
    for cycle in range(input_cycles):
        phase = cycle % WORD_BITS
        if phase == 0:
            dut.ctl_clk.value = 1
        elif phase == WORD_BITS // 2:
            tap = tap_from_onehot(dut.tap_sel.value)
            fine = int(dut.fine.value)
            word = pack_word(decisions) if len(decisions) >= WORD_BITS else 0
            if word_override is not None:
                override = word_override(len(trajectory), tap, fine, word)
                if override is not None:
                    word = override
            dut.word.value = word
            dut.ctl_clk.value = 0
            trajectory.append({
                "input_cycle": cycle,
                "tap": tap,
                "fine": fine,
                "locked": int(dut.locked.value),
                "out_of_range": int(dut.out_of_range.value),
            })

        decisions.append(model.decision(tap, fine, cycle * model.period_ps / 1000))

        target_ps = (cycle + 1) * model.period_ps
        wait_ps = round(target_ps) - round(elapsed_ps)
        elapsed_ps = target_ps
        await Timer(wait_ps, "ps")

    return trajectory


# Figures from the transistor loop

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


def quarter_error_ps(slave_delay, period_ps, start_ns):
    window = [delay for time_ns, delay in checked_samples(slave_delay, "slave delay") if time_ns >= start_ns]
    if not window:
        raise MeasureError("no slave delay sample in the locked window")
    return max(abs(delay - period_ps / 4) for delay in window)


def power_mw(supply_current, vdd, start_ns):
    window = [(t, i) for t, i in checked_samples(supply_current, "supply current") if t >= start_ns]
    if len(window) < 2 or window[-1][0] <= window[0][0]:
        raise MeasureError("too few supply current samples in the locked window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    current = charge / (window[-1][0] - window[0][0])
    if current <= 0:
        raise MeasureError(f"supply current {current:g} A is not drawn from the supply")
    return vdd * current * 1e3


def run_transistor_loop(run_dir, tap, fine_start, period_ps):
    """Whole transistor deck at one corner with dll_ctrl in d_cosim, started by force.

    Returns a dict with "trajectory" [(time_ns, fine)], one sample a logic cycle
    from the force on, "locked" [(time_ns, 0 or 1)], "slave_delay"
    [(time_ns, ps)], one a slave edge, and "supply_current" [(time_ns, A)],
    drawn from vdd.
    """
    vdd = corner_vdd()
    stop_ns = LOOP_FORCE_NS + (FORCE_OFFSET + LOOP_LOCK_UPDATES + LOOP_SETTLE_UPDATES) * 2 * LOGIC_DIVIDE * period_ps / 1000
    (run_dir / "kit_cells.sp").write_text(kit_cells(LOOP_CELLS))
    compile_harness(run_dir, tap, fine_start)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(run_dir, "loop", loop_deck(vdd, period_ps, stop_ns))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("loop_cpu_min", (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60)

    records = parse_trace(log)
    wave = read_wrdata(run_dir / "loop_wave.txt")
    return {
        "trajectory": sample_per_update(records, tap, fine_start, period_ps, stop_ns),
        "locked": [(record["time_ns"], record["locked"]) for record in records],
        "slave_delay": slave_delays(wave, vdd),
        "supply_current": [(time * 1e9, -current) for time, current in zip(wave["time"], wave["i(vdd)"])],
    }


# Transistor loop deck

LOOP_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")
LOOP_TMAX_PS = 10
LOOP_FORCE_NS = 40
RESET_TAP = 0
RESET_TRIM_I = 16
RESET_TRIM_TC = 8
# updates from the model's lock code to a declared lock: two reversals, and room
# for the transistor loop to lock two codes further than the model
LOOP_LOCK_UPDATES = 5
LOOP_SETTLE_UPDATES = 8
LOGIC_DIVIDE = 8
PAD_EDGE_PS = 60
PAD_OHMS = 50
TRACE_LINE = re.compile(r"^TRACE (\d+) tap_sel=([01]{10}) fine=(\d+) locked=([01]) range=([01])")


def kit_cells(names):
    """The few kit standard cells that the deck uses, cut out of the library to keep parsing short."""
    text = Path(CELL_LIBRARY).read_text()
    found = {match.group(1): match.group(0)
             for match in re.finditer(r"^\.subckt (\S+).*?^\.ends", text, re.M | re.S) if match.group(1) in names}
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"kit cells not found: {sorted(missing)}")
    return "\n\n".join(found[name] for name in names) + "\n"


def compile_harness(run_dir, tap, fine):
    command = ["iverilog", "-g2012", "-s", "loop_harness", "-o", str(run_dir / "loop_harness"),
               f"-Ploop_harness.PRESET_TAP={tap}", f"-Ploop_harness.PRESET_FINE={fine}",
               str(ROOT / "tb" / "loop_harness.sv"), str(ROOT / "rtl" / "dll_ctrl.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")


def bus(name, count, descending=True):
    order = reversed(range(count)) if descending else range(count)
    return " ".join(f"{name}{k}" for k in order)


def loop_deck(vdd, period_ps, stop_ns):
    high_ps = period_ps / 2 - PAD_EDGE_PS
    to_lines = f"{bus('dtap', 10)} {bus('dcode', 6)} den {bus('dti', 5)} {bus('dtt', 4)}"
    return f"""* macrostrobe transistor loop
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include kit_cells.sp
.include {ROOT / "cells" / "macrostrobe.sp"}
.include {ROOT / "benches" / "sampler_load.sp"}

vdd vdd 0 {vdd}
vpad source 0 pulse(0 {vdd} 0 {PAD_EDGE_PS}p {PAD_EDGE_PS}p {high_ps}p {period_ps}p)
rpad source pad {PAD_OHMS}

xdut pad strobe ctl_clk {bus("w", 8, False)} en {bus("ti", 5, False)} {bus("tt", 4, False)}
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
aword [ctl_clk {bus("w", 8)}] [dctl {bus("dw", 8)}] to_logic
alogic [dctl {bus("dw", 8)}] [{to_lines} dlocked drange] harness
alines [{to_lines}] [{bus("tap", 10)} {bus("code", 6)} en {bus("ti", 5)} {bus("tt", 4)}] to_analog

* The logic's outputs reach the bridges only after the operating point, so the
* buffered lines inside the core are held there at their reset levels. Without
* this the reference starts only after time zero and settles for 150 ns while
* the loop already tracks. The .ic on the bridged lines themselves has no
* effect: the bridges hold them at 0 V until the logic's reset reaches them.
{reset_levels(vdd)}

.options method=trap klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice cut trtol from 7 to 1; xtrtol keeps the 7 that
* the segment and detector decks, which the model is built from, run with. On a
* 30 ns probe at tt it moved slave delays by at most 1.1 ps and cut Newton
* iterations by 27%.
set xtrtol=7
save v(xdut.clk) v(xdut.slave) i(vdd)
tran {LOOP_TMAX_PS}p {stop_ns:.3f}n 0 {LOOP_TMAX_PS}p
wrdata loop_wave.txt v(xdut.clk) v(xdut.slave) i(vdd)
.endc
.end
"""


def reset_levels(vdd):
    """.ic lines that put the logic's outputs and the lines behind them at their reset values."""
    levels = {"en": 1, "enb": 1}
    for k in range(TAPS):
        levels[f"tap{k}"] = levels[f"xdut.sel{k}"] = int(k == RESET_TAP)
    for k in range(6):
        levels[f"code{k}"] = levels[f"xdut.d{k}"] = 0
        for segment in "abcde":
            levels[f"xdut.f{segment}{k}"] = 0
    for k in range(5):
        levels[f"ti{k}"] = levels[f"xdut.tib{k}"] = RESET_TRIM_I >> k & 1
    for k in range(4):
        levels[f"tt{k}"] = levels[f"xdut.ttb{k}"] = RESET_TRIM_TC >> k & 1
    levels["xdut.enb"] = levels.pop("enb")
    lines = [f".ic v({node})={vdd * level:g}" for node, level in levels.items()]
    return "\n".join(lines)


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


def sample_per_update(records, tap, fine, period_ps, stop_ns):
    """Fine code once a logic cycle from the force on, as the model records it."""
    start = next((record["time_ns"] for record in records if record["tap"] == tap and record["fine"] == fine), None)
    if start is None:
        raise MeasureError(f"forced codes (tap {tap}, fine {fine}) never seen in the trace")
    cycle_ns = LOGIC_DIVIDE * period_ps / 1000
    samples, index = [], 0
    for count in range(int((stop_ns - start) / cycle_ns)):
        moment = start + (count + 0.5) * cycle_ns
        while index + 1 < len(records) and records[index + 1]["time_ns"] <= moment:
            index += 1
        if records[index]["tap"] != tap:
            raise MeasureError(f"the tap moved to {records[index]['tap']} while tracking")
        samples.append((count * cycle_ns, records[index]["fine"]))
    return samples


def slave_delays(wave, vdd):
    """Slave input-to-output delay of every edge, both directions, by the time of its input edge."""
    time, start, end = wave["time"], wave["v(xdut.clk)"], wave["v(xdut.slave)"]
    found = []
    for rising in (True, False):
        outputs = crossings(time, end, vdd / 2, rising)
        for edge in crossings(time, start, vdd / 2, rising):
            later = [moment for moment in outputs if moment > edge]
            if later:
                found.append((edge * 1e9, (later[0] - edge) * 1e12))
    if not found:
        raise MeasureError("no slave edge found")
    return sorted(found)


# Waveform measurements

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
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name} holds {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} holds {field!r}")
            column.append(value)
    return dict(zip(names, columns))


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


def decision_from_level(volts, vdd):
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasureError(f"detector output at {volts:.3f} V is no logic level")


def flip_skew_ps(points):
    """Skew (clk minus ref) at which the decision goes from early (0) to late (1)."""
    ordered = sorted(points)
    decisions = [decision for _, decision in ordered]
    changes = [i for i in range(1, len(ordered)) if decisions[i] != decisions[i - 1]]
    if not ordered or decisions[0] != 0 or decisions[-1] != 1 or len(changes) != 1:
        raise MeasureError(f"detector decisions do not flip once from early to late: {ordered}")
    i = changes[0]
    return (ordered[i - 1][0] + ordered[i][0]) / 2


# Block benches in ngspice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SEGMENT_RATE_MHZ = 800
SEGMENT_STOP_NS = 3.0
DETECTOR_RATE_MHZ = 800
DETECTOR_CYCLES = 24
OFFSET_BRACKET_PS = 300.0
OFFSET_STEPS = 9


def run_ngspice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    failed = re.search(r"^\s*error|simulation\(s\) aborted|doAnalyses|cannot|no such", log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice run {name} failed ({reason}), see {name}.log")
    return log


def deck_head(title, vdd):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include kit_cells.sp
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
"""


def reference_bias(vdd):
    lines = [f"ven en 0 dc {vdd}"]
    lines += [f"vti{k} ti{k} 0 dc {vdd * (RESET_TRIM_I >> k & 1):g}" for k in range(5)]
    lines += [f"vtt{k} tt{k} 0 dc {vdd * (RESET_TRIM_TC >> k & 1):g}" for k in range(4)]
    lines.append(f"xiref en {bus('ti', 5, False)} {bus('tt', 4, False)} ibias ib2 ib3 ib4 ib5 vdd vss iref")
    lines += [f"xibload{k} ib{k} ib{k} vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6"
              for k in range(2, 6)]
    return "\n".join(lines)


def code_levels(tap, fine, vdd):
    select = {f"sel{k}": vdd if k == tap else 0.0 for k in range(TAPS)}
    bits = {f"f{k}": vdd if fine >> k & 1 else 0.0 for k in range(6)}
    return {**select, **bits}


def clock_source(name, node, vdd, delay_ns, period_ns, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    width_ns = period_ns / 2 - 0.06
    return f"v{name} {node} 0 pulse({low} {high} {delay_ns:.5f}n 60p 60p {width_ns:.5f}n {period_ns:.5f}n)"


def segment_deck(runs, vdd):
    period_ns = 1e3 / SEGMENT_RATE_MHZ
    ports = " ".join(f"sel{k}" for k in range(TAPS)) + " " + " ".join(f"f{k}" for k in range(6))
    lines = [deck_head("* macrostrobe segment delay tables", vdd)]
    lines.append(f"""* The input starts high and falls first, so the measured rising edge follows
* a full cycle of activity, as it does in the running line.
{clock_source("clk", "src", vdd, 0.1, period_ns, inverted=True)}
rsrc src pad 50
xdrive pad vss vss vdd vdd in sky130_fd_sc_hd__buf_4

* segment under test, loaded by the next segment's input and a replica
xdut in out {ports} ibias vdd vss seg
xnext out vdd vss seg_input_load
xrep out rep_out vdd vss rep

* bias from the reference at its reset trims, the other outputs on fine-stage diodes
{reference_bias(vdd)}
""")
    lines.append("* codes")
    for port, level in code_levels(*runs[0], vdd).items():
        lines.append(f"v{port} {port} 0 dc {level}")

    lines.append("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit")
    for tap, fine in runs:
        for port, level in code_levels(tap, fine, vdd).items():
            lines.append(f"alter v{port} dc={level}")
        lines.append(f"tran 5p {SEGMENT_STOP_NS}n")
        lines.append(f"wrdata seg_{tap}_{fine}.txt v(in) v(out)")
        lines.append("destroy all")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def measure_segment(run_dir, vdd):
    runs = [(tap, WALK_FINE) for tap in range(TAPS)]
    runs += [(tap, fine) for tap in FINE_TAPS for fine in range(CODES) if fine != WALK_FINE]
    run_ngspice(run_dir, "segment", segment_deck(runs, vdd))

    def delay(tap, fine):
        wave = read_wrdata(run_dir / f"seg_{tap}_{fine}.txt")
        return delay_ps(wave["time"], wave["v(in)"], wave["v(out)"], vdd / 2)

    tap_ps = [delay(tap, WALK_FINE) for tap in range(TAPS)]
    fine_ps = {tap: [delay(tap, fine) for fine in range(CODES)] for tap in FINE_TAPS}
    return tap_ps, fine_ps


def detector_deck(name, skews_ps, vdd):
    period_ns = 1e3 / DETECTOR_RATE_MHZ
    start_ns = 0.5
    outputs = "v(load) " + " ".join(f"v(w{k})" for k in range(WORD_BITS))
    lines = [deck_head("* macrostrobe detector offset", vdd)]
    lines.append(f"""* reference, master and receiver clocks from kit buffers behind 50 ohm
{clock_source("ref", "src_ref", vdd, start_ns, period_ns)}
{clock_source("clk", "src_clk", vdd, start_ns, period_ns)}
{clock_source("rclk", "src_rclk", vdd, start_ns, period_ns)}
rref src_ref pad_ref 50
rclk src_clk pad_clk 50
rrclk src_rclk pad_rclk 50
xdrive_ref pad_ref vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_4
xdrive_clk pad_clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_4
xdrive_rclk pad_rclk vss vss vdd vdd rclk sky130_fd_sc_hd__buf_4

* both detector inputs through replicas, as in the loop
xrep_ref ref_in pdref vdd vss rep
xrep_clk clk_in pdclk vdd vss rep

* detector with its own divider for load
* The code registers on ctl_clk stand as their clock-pin and route capacitance,
* as in the word-gap bench. As transistors they tripled the run time and set
* no part of the offset.
xpd pdclk pdref rclk load w0 w1 w2 w3 w4 w5 w6 w7 vdd vss pd
xdiv rclk ctl_clk load vdd vss div8
cctl ctl_clk vss 50f
""")

    lines.append("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit")
    stop_ns = start_ns + DETECTOR_CYCLES * period_ns
    width_ns = period_ns / 2 - 0.06
    for index, skew in enumerate(skews_ps):
        delay_ns = start_ns + skew / 1000
        lines.append(f"alter @vclk[pulse] = [ 0 {vdd} {delay_ns:.5f}n 60p 60p {width_ns:.5f}n {period_ns:.5f}n ]")
        lines.append(f"tran 8p {stop_ns:.4f}n")
        lines.append(f"wrdata {name}_{index}.txt {outputs}")
        lines.append("destroy all")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def word_decision(wave, vdd, period_ns):
    """Decision held in the last word loaded, once the shift register has filled."""
    loads = crossings(wave["time"], wave["v(load)"], vdd / 2)
    if not loads or loads[-1] < (WORD_BITS + 2) * period_ns * 1e-9:
        raise MeasureError("no word was loaded after the shift register filled")
    word = [decision_from_level(wave[f"v(w{k})"][-1], vdd) for k in range(WORD_BITS)]
    if len(set(word)) != 1:
        raise MeasureError(f"detector word {word} mixes decisions at a fixed skew")
    return word[0]


def detector_decisions(run_dir, name, skews_ps, vdd):
    run_ngspice(run_dir, name, detector_deck(name, skews_ps, vdd))
    period_ns = 1e3 / DETECTOR_RATE_MHZ
    return [(skew, word_decision(read_wrdata(run_dir / f"{name}_{index}.txt"), vdd, period_ns))
            for index, skew in enumerate(skews_ps)]


def measure_offset(run_dir, vdd):
    low, high = -OFFSET_BRACKET_PS, OFFSET_BRACKET_PS
    points = detector_decisions(run_dir, "detector_ends", [low, high], vdd)
    flip_skew_ps(points)
    for step in range(OFFSET_STEPS):
        middle = (low + high) / 2
        points += detector_decisions(run_dir, f"detector_{step}", [middle], vdd)
        if points[-1][1]:
            high = middle
        else:
            low = middle
    return flip_skew_ps(points)


# Model runs of dll_ctrl in Icarus

ROOT = Path(__file__).resolve().parent.parent
RESET_CYCLES = 3000
FORCE_CYCLES = 640


def force_start(lock):
    fine_start = lock["fine"] - FORCE_OFFSET
    if fine_start < 0:
        raise MeasureError(f"lock code {lock['fine']} leaves no room for a {FORCE_OFFSET}-code offset")
    return lock["tap"], fine_start


def trajectory_from_force(trajectory, tap, fine, period_ps):
    for index, record in enumerate(trajectory):
        if record["tap"] == tap and record["fine"] == fine:
            start = record["input_cycle"]
            return [((r["input_cycle"] - start) * period_ps / 1000, r["fine"]) for r in trajectory[index:]]
    raise MeasureError(f"forced codes (tap {tap}, fine {fine}) never seen")


async def run_force_case(dut, model, tap, fine, input_cycles):
    import cocotb
    from cocotb.triggers import RisingEdge

    loop = cocotb.start_soon(run_closed_loop(dut, model, input_cycles))
    await RisingEdge(dut.rst_n)
    await reg_write(dut, 3, tap)
    await reg_write(dut, 4, fine)
    await reg_write(dut, 0, 0b011)
    return await loop


if os.environ.get("MACROSTROBE_CASES"):
    import cocotb

    @cocotb.test()
    async def model_cases(dut):
        request = json.loads(Path(os.environ["MACROSTROBE_CASES"]).read_text())
        tap_ps = request["tap_ps"]
        fine_ps = {int(tap): curve for tap, curve in request["fine_ps"].items()}
        results = {}
        for case in request["cases"]:
            model = LoopModel(tap_ps, fine_ps, period_ps(case["rate_mhz"]), request["offset_ps"])
            if "force_from" in case:
                lock = lock_record(model, results[case["force_from"]])
                if lock is None:
                    raise MeasureError("no lock to start the forced run from")
                tap, fine = force_start(lock)
                trajectory = await run_force_case(dut, model, tap, fine, case["cycles"])
            else:
                trajectory = await run_closed_loop(dut, model, case["cycles"])
            results[case["name"]] = trajectory
        Path(request["results"]).write_text(json.dumps(results))


def run_model_cases(run_dir, tap_ps, fine_ps, offset, cases):
    from cocotb_tools.runner import get_results, get_runner

    request = run_dir / "model_cases.json"
    results = run_dir / "model_results.json"
    results.unlink(missing_ok=True)
    request.write_text(json.dumps({
        "tap_ps": tap_ps, "fine_ps": fine_ps, "offset_ps": offset,
        "cases": cases, "results": str(results),
    }))

    build_dir = run_dir / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dll_ctrl.sv"], hdl_toplevel="dll_ctrl", build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=run_dir / "icarus_build.log")
    model_dir = str(Path(__file__).resolve().parent)
    if model_dir not in sys.path:
        sys.path.insert(0, model_dir)

    # The runner exits the process when the simulator fails, so we turn that into our own error.
    try:
        xml = runner.test(test_module="macrostrobe", hdl_toplevel="dll_ctrl", build_dir=build_dir,
                          test_dir=run_dir, extra_env={"MACROSTROBE_CASES": str(request)},
                          log_file=run_dir / "icarus_run.log", seed=1)
    except (SystemExit, RuntimeError) as error:
        raise MeasureError(f"Icarus run of dll_ctrl failed ({error}), see icarus_run.log") from None
    tests, failed = get_results(xml)
    if failed or not tests or not results.is_file():
        raise MeasureError("the model run of dll_ctrl failed, see icarus_run.log")
    return json.loads(results.read_text())


# Entry points

def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def measure_blocks(run_dir):
    vdd = corner_vdd()
    (run_dir / "kit_cells.sp").write_text(kit_cells(LOOP_CELLS))
    tap_ps, fine_ps = measure_segment(run_dir, vdd)
    check_tables(tap_ps, fine_ps)
    offset = measure_offset(run_dir, vdd)
    (run_dir / "tables.json").write_text(json.dumps({"tap_ps": tap_ps, "fine_ps": fine_ps, "offset_ps": offset}, indent=1))

    emit("tap0_fine0_ps", fine_ps[0][0])
    emit("coarse_step_ps", (tap_ps[-1] - tap_ps[0]) / (TAPS - 1))
    emit("detector_offset_ps", offset)
    return tap_ps, fine_ps, offset


def model_bench(run_dir, force_case=False):
    tap_ps, fine_ps, offset = measure_blocks(run_dir)
    models = {rate: LoopModel(tap_ps, fine_ps, period_ps(rate), offset) for rate in RATES_MHZ + (RANGE_MHZ,)}
    problems = []

    walk = max(walk_step_max_frac(models[rate]) for rate in RATES_MHZ)
    emit("walk_step_max_frac", walk)
    if walk >= WALK_STEP_LIMIT:
        problems.append(f"a walk step moves the master by {walk:.2f} T")

    cases = [{"name": str(rate), "rate_mhz": rate, "cycles": RESET_CYCLES} for rate in RATES_MHZ]
    range_model = models[RANGE_MHZ]
    if range_case_allowed(range_model):
        cases.append({"name": str(RANGE_MHZ), "rate_mhz": RANGE_MHZ, "cycles": RESET_CYCLES})
    else:
        problems.append(f"{RANGE_MARGIN} x the longest master delay ({range_model.longest_master_ps():.0f} ps) "
                        f"reaches the {RANGE_MHZ} MHz period, so that case is not outside the range")
    if force_case:
        cases.append({"name": "force", "rate_mhz": 800, "cycles": FORCE_CYCLES, "force_from": "800"})
    results = run_model_cases(run_dir, tap_ps, fine_ps, offset, cases)

    steps = []
    for rate in RATES_MHZ:
        model, trajectory = models[rate], results[str(rate)]
        lock = lock_record(model, trajectory)
        if lock is None:
            problems.append(f"no lock at {rate} MHz")
            continue
        emit(f"lock_cycles_{rate}", lock["input_cycle"])
        emit(f"lock_tap_{rate}", lock["tap"])
        emit(f"lock_fine_{rate}", lock["fine"])
        steps.append(worst_fine_step_ps(model, lock["tap"], lock["fine"]))
    if steps:
        emit("worst_fine_step_ps", max(steps))

    if str(RANGE_MHZ) in results:
        emit("range_flag", int(any(record["out_of_range"] for record in results[str(RANGE_MHZ)])))
    return models, results, problems


def loop_bench(run_dir):
    models, results, problems = model_bench(run_dir, force_case=True)
    if problems:
        return problems

    model = models[800]
    tap, fine_start = force_start(lock_record(model, results["800"]))
    model_traj = trajectory_from_force(results["force"], tap, fine_start, model.period_ps)
    (run_dir / "model_force.json").write_text(json.dumps(model_traj))
    transistor = run_transistor_loop(run_dir, tap, fine_start, model.period_ps)

    since = locked_since_ns(transistor["locked"])
    emit("locked", int(since is not None))
    if since is not None:
        emit("locked_from_ns", since)
    share, lock_difference = agreement(model_traj, transistor["trajectory"])
    emit("agreement_pct", share)
    emit("lock_code_difference", lock_difference)
    if since is None:
        return ["the transistor loop did not reach and hold lock"]
    emit("quarter_error_ps", quarter_error_ps(transistor["slave_delay"], model.period_ps, since))
    emit("power_mw", power_mw(transistor["supply_current"], corner_vdd(), since))
    return []


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: macrostrobe.py model|loop", file=sys.stderr)
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        if argv[1] == "model":
            problems = model_bench(run_dir)[2]
        else:
            problems = loop_bench(run_dir)
    except (MeasureError, NotImplementedError) as error:
        problems = [f"{type(error).__name__}: {error}"]
    for problem in problems:
        print(f"failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
