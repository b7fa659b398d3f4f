"""Closes dll_ctrl in Icarus around the loop model under cocotb."""

import bisect
import json
import math
import os
import sys
from pathlib import Path

from loop_model import LoopModel, MeasureError, period_ps, tracking_lock_code

ROOT = Path(__file__).resolve().parent.parent
WORD_BITS = 8
LOGIC_DIVIDE = 8
FORCE_OFFSET = 16

# Logic cycles from one tracking update to the next: the code change and two
# skipped words (SKIP_WORDS in dll_ctrl), so the vote reads the second word
# loaded after the code registers took the code, the first made wholly on it
UPDATE_CYCLES = 3

# Input cycle of a logic cycle (from the ctl_clk rise) on which `load` rises,
# and the one on which ctl_clk falls and the code registers take the fine code
LOAD_PHASE = 1
CODE_PHASE = LOGIC_DIVIDE // 2

# Start of a segment's move to a new fine code, from the receiver's edge on
# which ctl_clk falls, and the time constant of that move. Both are fitted to the
# word latency run at tt, where the code registers' outputs switched 0.92 ns
# after that edge and a 46-code step was 24, 65, 86 and 95% done at the first
# four edges that followed.
CODE_DELAY_PS = 1300.0
FINE_SETTLE_PS = 1500.0


def tap_from_onehot(value):
    value = int(value)
    if value == 0 or value & (value - 1):
        raise MeasureError(f"tap_sel is not one-hot: {value:#05x}")
    return value.bit_length() - 1


def pack_word(decisions):
    """Last eight decisions, the newest in bit 0."""
    word = 0
    for bit, late in enumerate(reversed(decisions[-WORD_BITS:])):
        word |= late << bit
    return word


class WordPipeline:
    """Detector decisions on their way into dll_ctrl's word.

    Input edge n leaves the receiver at n * T and crosses the four segments on
    the codes each segment holds when the edge enters it. Its master edge sets
    the detector's latch. The retiming flop takes the latch on every fall of the
    receiver clock (duty * T after its rise) and the shift register moves one
    place a fall, so at a `load` rise on input edge c the word register takes
    the latch as it stood at the falls of cycles c - 2 down to c - 9, the newest
    in bit 0. `load` rises one receiver edge after the ctl_clk rise, and the
    segments start to move to the new fine code code_delay_ps after the
    receiver edge on which ctl_clk falls, three edges after a load,
    so the edge in flight crosses some segments on the old code. A segment's
    delay moves from the old code's to the new one's with the time constant
    fine_settle_ps. A word can hold decisions made on the old codes, the new
    ones, or a mix within one edge.
    """

    def __init__(self, model, tap, fine, code_delay_ps=CODE_DELAY_PS, fine_settle_ps=FINE_SETTLE_PS):
        for name, value in (("code delay", code_delay_ps), ("fine settling", fine_settle_ps)):
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} {value!r} ps")
        self.model = model
        self.code_delay_ps = float(code_delay_ps)
        self.fine_settle_ps = float(fine_settle_ps)
        self.taps = ([-math.inf], [tap])
        self.fines = ([-math.inf], [fine])
        self.longest_ps = model.master_ps(tap, fine)

    @staticmethod
    def _append(timeline, time_ps, value):
        times, values = timeline
        if time_ps < times[-1]:
            raise ValueError("code changes must come in time order")
        if value != values[-1]:
            times.append(time_ps)
            values.append(value)

    def set_tap(self, time_ps, tap):
        self._append(self.taps, time_ps, tap)
        self.longest_ps = max(self.longest_ps, self.model.master_ps(tap, self.fines[1][-1]))

    def set_fine(self, time_ps, fine):
        self._append(self.fines, time_ps, fine)
        self.longest_ps = max(self.longest_ps, self.model.master_ps(self.taps[1][-1], fine))

    def set_codes(self, time_ps, tap, fine):
        self.set_tap(time_ps, tap)
        self.set_fine(time_ps, fine)

    def codes_at(self, time_ps):
        def value_at(timeline):
            times, values = timeline
            return values[bisect.bisect_right(times, time_ps) - 1]
        return value_at(self.taps), value_at(self.fines)

    def segment_at_ps(self, time_ps):
        """Delay of a segment entered at time_ps, on its way from the last fine code to the present one."""
        tap, fine = self.codes_at(time_ps)
        delay = self.model.segment_ps(tap, fine, time_ps / 1000)
        times, values = self.fines
        change = bisect.bisect_right(times, time_ps) - 1
        if change > 0 and self.fine_settle_ps > 0:
            left = math.exp(-(time_ps - times[change]) / self.fine_settle_ps)
            delay += left * (self.model.segment_ps(tap, values[change - 1], time_ps / 1000) - delay)
        return delay

    def arrival_ps(self, edge):
        time_ps = edge * self.model.period_ps
        for _ in range(4):
            time_ps += self.segment_at_ps(time_ps)
        return time_ps

    def latch_at(self, time_ps):
        """Decision of the last master edge that arrived by time_ps, 0 before the first."""
        period = self.model.period_ps
        # two spare edges cover a drift of the delays since the codes were set
        reach = math.ceil(self.longest_ps / period) + 2
        newest = math.floor(time_ps / period)
        best = None
        for edge in range(max(newest - reach, 0), newest + 1):
            arrival = self.arrival_ps(edge)
            if arrival <= time_ps and (best is None or arrival > best[0]):
                best = (arrival, edge)
        if best is None:
            return 0
        arrival, edge = best
        return self.model.late(arrival - edge * period)

    def word(self, load_cycle):
        period = self.model.period_ps
        word = 0
        for bit in range(WORD_BITS):
            fall_ps = (load_cycle - 2 - bit + self.model.duty) * period
            word |= self.latch_at(fall_ps) << bit
        return word

    def harm(self, cycle):
        tap, fine = self.codes_at(cycle * self.model.period_ps)
        h0, h1 = self.model.harmonic_bits(tap, fine, cycle * self.model.period_ps / 1000)
        return h0 | h1 << 1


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

    ctl_clk runs at eight input periods. The tap reaches the segments one input
    cycle after the ctl_clk rise that sets it, when the word register also
    loads, and the fine code through the code registers on the ctl_clk fall
    (see WordPipeline). word_override(logic_cycle, tap, fine, word) may return a word
    to drive in place of the model's, or None. Returns one record a logic cycle,
    taken at the falling edge, with the slave's code.
    """
    from cocotb.triggers import Timer

    if drift is not None:
        model.drift = drift
    half_ps = round(LOGIC_DIVIDE // 2 * model.period_ps)

    dut.ctl_clk.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.word.value = 0
    h0, h1 = model.harmonic_bits(0, 0)
    dut.harm.value = h0 | h1 << 1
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

    tap = tap_from_onehot(dut.tap_sel.value)
    fine = int(dut.fine.value)
    pipeline = WordPipeline(model, tap, fine)
    trajectory = []
    elapsed_ps = 0.0
    for cycle in range(input_cycles):
        now_ps = cycle * model.period_ps
        phase = cycle % LOGIC_DIVIDE
        tap = tap_from_onehot(dut.tap_sel.value)
        pipeline.set_tap(now_ps, tap)
        if phase == CODE_PHASE:
            fine = int(dut.fine.value)
            pipeline.set_fine(now_ps + pipeline.code_delay_ps, fine)

        if phase == 0:
            dut.ctl_clk.value = 1
        elif phase == LOAD_PHASE:
            word = pipeline.word(cycle)
            if word_override is not None:
                override = word_override(len(trajectory), tap, int(dut.fine.value), word)
                if override is not None:
                    word = override
            dut.word.value = word
        elif phase == CODE_PHASE:
            dut.ctl_clk.value = 0
            trajectory.append({
                "input_cycle": cycle,
                "tap": tap,
                "fine": fine,
                "slave_fine": int(dut.slave_fine.value),
                "locked": int(dut.locked.value),
                "out_of_range": int(dut.out_of_range.value),
            })
        dut.harm.value = pipeline.harm(cycle)

        target_ps = now_ps + model.period_ps
        wait_ps = round(target_ps) - round(elapsed_ps)
        elapsed_ps = target_ps
        await Timer(wait_ps, "ps")

    return trajectory


# Model cases of the benches

def trajectory_from_force(trajectory, tap, fine, period):
    for index, record in enumerate(trajectory):
        if record["tap"] == tap and record["fine"] == fine:
            start = record["input_cycle"]
            return [((r["input_cycle"] - start) * period / 1000, r["fine"]) for r in trajectory[index:]]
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


def case_model(request, case):
    fine_ps = {int(tap): curve for tap, curve in request["fine_ps"].items()}
    points = {(tap, fine): value for tap, fine, value in request.get("points", [])}
    return LoopModel(request["tap_ps"], fine_ps, period_ps(case["rate_mhz"]), request["offset_ps"],
                     duty=case.get("duty", 0.5), required_taps=(), points=points)


if os.environ.get("MACROSTROBE_CASES"):
    import cocotb

    @cocotb.test()
    async def model_cases(dut):
        request = json.loads(Path(os.environ["MACROSTROBE_CASES"]).read_text())
        results = {}
        for case in request["cases"]:
            model = case_model(request, case)
            if "force_tap" in case:
                tap = case["force_tap"]
                fine = case.get("force_fine", tracking_lock_code(model, tap) - FORCE_OFFSET)
                trajectory = await run_force_case(dut, model, tap, fine, case["cycles"])
            else:
                trajectory = await run_closed_loop(dut, model, case["cycles"])
            results[case["name"]] = trajectory
        Path(request["results"]).write_text(json.dumps(results))


def run_model_cases(run_dir, tap_ps, fine_ps, offset, cases, points=None):
    """Runs every case in one Icarus session and returns each case's trajectory by name."""
    from cocotb_tools.runner import get_results, get_runner

    request = run_dir / "model_cases.json"
    results = run_dir / "model_results.json"
    results.unlink(missing_ok=True)
    request.write_text(json.dumps({
        "tap_ps": tap_ps, "fine_ps": fine_ps, "offset_ps": offset,
        "points": [[tap, fine, value] for (tap, fine), value in (points or {}).items()],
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
        xml = runner.test(test_module="driver", hdl_toplevel="dll_ctrl", build_dir=build_dir,
                          test_dir=run_dir, extra_env={"MACROSTROBE_CASES": str(request)},
                          log_file=run_dir / "icarus_run.log", seed=1)
    except (SystemExit, RuntimeError) as error:
        raise MeasureError(f"Icarus run of dll_ctrl failed ({error}), see icarus_run.log") from None
    tests, failed = get_results(xml)
    if failed or not tests or not results.is_file():
        raise MeasureError("the model run of dll_ctrl failed, see icarus_run.log")
    found = json.loads(results.read_text())
    missing = [case["name"] for case in cases if case["name"] not in found]
    if missing:
        raise MeasureError(f"the model run returned no trajectory for {missing}")
    return found
