"""Closed-loop cases for dll_ctrl against the edge-by-edge model."""

import json
from itertools import dropwhile
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from macrostrobe import WALK_FINE, WALK_FINE_LOW, LoopModel, plan_tables, run_closed_loop

LOCK_LIMIT_CYCLES = 2000
FIGURES = Path("logic_figures.json")
SS_TABLES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_tables_ss.json"

A_CTRL, A_TRIM_I, A_TRIM_TC, A_TAP, A_FINE, A_STATUS, A_SLAVE = range(7)
RUN, FORCE, HOLD = 0x01, 0x02, 0x04
S_WALK, S_FINE, S_TRACK, S_STOP, S_LAND = 3, 4, 5, 6, 7

RESET_VALUES = {
    "reg_rdata": 0,
    "tap_sel": 1,
    "fine": 0,
    "slave_fine": 0,
    "iref_en": 1,
    "trim_i": 16,
    "trim_tc": 8,
    "locked": 0,
    "out_of_range": 0,
}


def make_model(rate_mhz, offset_ps=0.0, duty=0.5, tables=None):
    tap_ps, fine_ps = tables or plan_tables()
    return LoopModel(tap_ps, fine_ps, 1e6 / rate_mhz, offset_ps=offset_ps, duty=duty)


def shifted_tables(min_master_ps):
    """The plan's tables with every segment delay moved by one amount, so the minimum master is min_master_ps."""
    tap_ps, fine_ps = plan_tables()
    shift = min_master_ps / 4 - fine_ps[0][0]
    return [value + shift for value in tap_ps], {tap: [value + shift for value in curve] for tap, curve in fine_ps.items()}


def record_figure(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.exists() else {}
    figures[name] = value
    FIGURES.write_text(json.dumps(figures))


def lock_tap_of(model):
    """Tap at which the plan's landing puts the lock: the late walk tap when its code 0 reads early."""
    for tap in range(1, 10):
        if model.master_ps(tap, WALK_FINE) >= model.period_ps:
            return tap if not model.decision(tap, 0) else tap - 1
    return None


def onehot_tap(value):
    value = int(value)
    assert value and not value & (value - 1), f"tap_sel {value:#05x} is not one-hot"
    return value.bit_length() - 1


def crossing_code(model, tap):
    """First fine code at this tap whose master delay reaches T."""
    for fine in range(64):
        if model.master_ps(tap, fine) >= model.period_ps:
            return fine
    return None


async def bus_script(dut, writes):
    """Perform (logic_cycle, addr, data) writes, counting ctl_clk falls after reset."""
    schedule = {cycle: (addr, data) for cycle, addr, data in writes}
    await RisingEdge(dut.rst_n)
    cycle = 0
    while schedule:
        await FallingEdge(dut.ctl_clk)
        if cycle in schedule:
            addr, data = schedule.pop(cycle)
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
        else:
            dut.reg_we.value = 0
        cycle += 1
    await FallingEdge(dut.ctl_clk)
    dut.reg_we.value = 0


async def read_register(dut, model, addr):
    """One extra ctl_clk cycle after a run, to read a register."""
    half_ps = round(4 * model.period_ps)
    dut.reg_we.value = 0
    dut.reg_addr.value = addr
    await Timer(half_ps, "ps")
    dut.ctl_clk.value = 1
    await Timer(half_ps, "ps")
    dut.ctl_clk.value = 0
    await Timer(1, "ps")
    return int(dut.reg_rdata.value)


def lock_rises(trajectory):
    rises, previous = 0, 0
    for record in trajectory:
        if record["locked"] and not previous:
            rises += 1
        previous = record["locked"]
    return rises


def first_locked(trajectory):
    for index, record in enumerate(trajectory):
        if record["locked"]:
            return index
    return None


def master_close_to_period(model, record, time_ns=0.0):
    tap, fine = record["tap"], record["fine"]
    error = abs(model.master_ps(tap, fine, time_ns) - model.period_ps)
    return error <= 2 * 4 * model.fine_step_ps(tap, fine)


def check_lock(model, trajectory, label):
    start = first_locked(trajectory)
    assert start is not None, f"{label}: locked never rose"
    record = trajectory[start]
    assert master_close_to_period(model, record), (
        f"{label}: locked rose at tap {record['tap']} fine {record['fine']}, "
        f"master {model.master_ps(record['tap'], record['fine']):.0f} ps against T {model.period_ps:.0f} ps"
    )
    assert all(r["locked"] for r in trajectory[start:]), f"{label}: locked fell after lock"
    assert not any(r["out_of_range"] for r in trajectory), f"{label}: out_of_range rose"
    return record


def check_two_code_dither(trajectory, label, records=60):
    codes = sorted({(r["tap"], r["fine"]) for r in trajectory[-records:]})
    assert len(codes) <= 2 and codes[-1][1] - codes[0][1] <= 1 and codes[0][0] == codes[-1][0], \
        f"{label}: tracking visits {codes} in its last {records} logic cycles"


async def pulse_reset(dut, width_ps):
    """Reset asserted between clock edges; every output must hold its reset value while it is low."""
    dut.rst_n.value = 0
    await Timer(width_ps // 2, "ps")
    for name, value in RESET_VALUES.items():
        signal = getattr(dut, name).value
        assert signal.is_resolvable, f"{name} is {signal} in reset"
        assert int(signal) == value, f"{name} is {int(signal)} in reset, not {value}"
    await Timer(width_ps - width_ps // 2, "ps")
    dut.rst_n.value = 1


async def lock_from_reset(dut, rate_mhz):
    model = make_model(rate_mhz)
    trajectory = await run_closed_loop(dut, model, 2400)
    record = check_lock(model, trajectory, f"{rate_mhz} MHz")
    assert record["input_cycle"] <= LOCK_LIMIT_CYCLES, f"lock took {record['input_cycle']} input cycles"
    assert lock_rises(trajectory) == 1
    last = trajectory[-1]
    assert master_close_to_period(model, last), "master left T after lock"
    check_two_code_dither(trajectory, f"{rate_mhz} MHz")
    record_figure(f"lock_cycles_{rate_mhz}", record["input_cycle"])
    dut._log.info("%d MHz: locked at input cycle %d, tap %d fine %d",
                  rate_mhz, record["input_cycle"], record["tap"], record["fine"])


@cocotb.test()
async def lock_533(dut):
    await lock_from_reset(dut, 533)


@cocotb.test()
async def lock_800(dut):
    await lock_from_reset(dut, 800)


@cocotb.test()
async def no_crossing_150(dut):
    model = make_model(150)
    longest = max(model.master_ps(tap, fine) for tap in range(10) for fine in (0, 63))
    assert 1.1 * longest < model.period_ps, "150 MHz is within the line's reach"
    trajectory = await run_closed_loop(dut, model, 1600)
    assert not any(r["locked"] for r in trajectory), "locked rose with no crossing"
    assert trajectory[-1]["out_of_range"], "out_of_range did not rise"
    assert (trajectory[-1]["fine"], trajectory[-1]["slave_fine"]) == (63, 63), \
        f"walk ended with the master at {trajectory[-1]['fine']} and the slave at {trajectory[-1]['slave_fine']}"


@cocotb.test()
async def drift_tracking(dut):
    model = make_model(800)
    start_ns, ramp_ns, shrink = 2000.0, 4000.0, 0.10

    # Coarse delay shrinks by 10% over 4 us once the loop is locked
    def drift(time_ns):
        progress = min(max((time_ns - start_ns) / ramp_ns, 0.0), 1.0)
        return 1.0 - shrink * progress

    cycles = round(7000e3 / model.period_ps)
    trajectory = await run_closed_loop(dut, model, cycles, drift=drift)
    start = first_locked(trajectory)
    assert start is not None and trajectory[start]["input_cycle"] * model.period_ps < start_ns * 1e3, \
        "no lock before the drift starts"
    assert all(r["locked"] for r in trajectory[start:]), "locked fell during drift"
    assert not any(r["out_of_range"] for r in trajectory)
    lock_fine = trajectory[start]["fine"]
    last = trajectory[-1]
    last_ns = last["input_cycle"] * model.period_ps / 1e3
    assert master_close_to_period(model, last, last_ns), "master left T during drift"
    assert last["fine"] - lock_fine >= 2, f"fine moved only from {lock_fine} to {last['fine']}"
    dut._log.info("drift: fine %d at lock, %d at end", lock_fine, last["fine"])


@cocotb.test()
async def drift_slowdown_after_lock(dut):
    model = make_model(533)
    start_ns, ramp_ns, growth = 4000.0, 3000.0, 0.12
    walk_codes = set()

    # Coarse delay grows by 12% over 3 us, as for a supply fall from 1.89 to 1.71 V while the die heats
    def drift(time_ns):
        progress = min(max((time_ns - start_ns) / ramp_ns, 0.0), 1.0)
        return 1.0 + growth * progress

    def watch_walk(cycle, tap, fine, word):
        if int(dut.state.value) == S_WALK and (tap, fine) not in ((0, 0), (0, WALK_FINE_LOW)):
            walk_codes.add(fine)
        return None

    cycles = round(8000e3 / model.period_ps)
    trajectory = await run_closed_loop(dut, model, cycles, drift=drift, word_override=watch_walk)
    assert walk_codes == {WALK_FINE}, f"walk used fine codes {sorted(walk_codes)}, not {WALK_FINE}"
    record = check_lock(model, trajectory, "533 MHz before drift")
    assert record["input_cycle"] * model.period_ps < start_ns * 1e3, "no lock before the drift starts"
    start = first_locked(trajectory)

    # Every record from lock on must sit at T for the drift at its own time
    lock_tap = record["tap"]
    for r in trajectory[start:]:
        time_ns = r["input_cycle"] * model.period_ps / 1e3
        assert r["tap"] == lock_tap, f"tap moved to {r['tap']} at {time_ns:.0f} ns"
        assert master_close_to_period(model, r, time_ns), \
            f"master {model.master_ps(r['tap'], r['fine'], time_ns):.0f} ps at fine {r['fine']}, {time_ns:.0f} ns"

    # The slower coarse part must be taken up by fewer legs switched off
    last = trajectory[-1]
    last_ns = last["input_cycle"] * model.period_ps / 1e3
    target = min(range(64), key=lambda code: abs(model.master_ps(lock_tap, code, last_ns) - model.period_ps))
    assert abs(last["fine"] - target) <= 1, f"fine ended at {last['fine']}, crossing at {target}"
    assert record["fine"] - last["fine"] >= 5, f"fine moved only from {record['fine']} to {last['fine']}"
    dut._log.info("slowdown: tap %d, fine %d at lock, %d at end", lock_tap, record["fine"], last["fine"])


@cocotb.test()
async def loss_of_lock(dut):
    model = make_model(800)
    step_ns = 2000.0

    # Coarse delay drops by more than the fine range of the lock tap can take up,
    # but not so far that the lock code reads below T/2, where late is right
    lock_tap = lock_tap_of(model)
    lock_fine = crossing_code(model, lock_tap)
    coarse = model.tap_ps[lock_tap]
    low = (model.period_ps / 8 - model.segment_ps(lock_tap, lock_fine) + coarse) / coarse
    high = (model.period_ps / 4 - model.segment_ps(lock_tap, 63) + coarse) / coarse
    assert low < high, f"no drop leaves the crossing out of reach ({low:.3f} to {high:.3f})"
    factor = (low + high) / 2

    def drift(time_ns):
        return factor if time_ns >= step_ns else 1.0

    cycles = round(3000e3 / model.period_ps)
    trajectory = await run_closed_loop(dut, model, cycles, drift=drift)
    step_cycle = step_ns * 1e3 / model.period_ps
    before = [r for r in trajectory if r["input_cycle"] < step_cycle]
    after = [r for r in trajectory if r["input_cycle"] >= step_cycle]
    assert before[-1]["locked"], "not locked before the step"
    fell = [index for index, r in enumerate(after) if not r["locked"]]
    assert fell, "locked never fell after the step"
    assert fell[0] <= 16, f"locked fell {fell[0]} logic cycles after the step"

    # Dithering ends on either code, so the fourth step up always lands three above the upper one
    upper = max(r["fine"] for r in before[-10:])
    assert after[fell[0]]["fine"] == upper + 3, \
        f"locked fell at fine {after[fell[0]]['fine']}, not at the fourth step up ({upper + 3})"
    assert not any(r["locked"] for r in after[fell[0]:]), "locked rose again with no crossing in reach"


@cocotb.test()
async def reset_mid_run(dut):
    model = make_model(800)
    cocotb.start_soon(bus_script(dut, [(10, A_TRIM_I, 20), (11, A_TRIM_TC, 3)]))
    trajectory = await run_closed_loop(dut, model, 1600)
    assert trajectory[-1]["locked"], "not locked before the reset"
    assert int(dut.trim_i.value) == 20 and int(dut.trim_tc.value) == 3, "trims not loaded"

    # Reset between clock edges, then hold it across two edges
    dut.rst_n.value = 0
    await Timer(1, "ns")
    half_ps = round(4 * model.period_ps)
    for edge in range(3):
        for name, value in RESET_VALUES.items():
            signal = getattr(dut, name).value
            assert signal.is_resolvable, f"{name} is {signal} in reset"
            assert int(signal) == value, f"{name} is {int(signal)} in reset, not {value}"
        dut.ctl_clk.value = 1
        await Timer(half_ps, "ps")
        dut.ctl_clk.value = 0
        await Timer(half_ps, "ps")


@cocotb.test()
async def walk_takes_first_late_after_early(dut):
    model = make_model(800)
    forced = {(0, 0): 0xFF, (0, WALK_FINE_LOW): 0xFF, (0, 50): 0xFF, (1, 50): 0x00, (2, 50): 0x00, (3, 50): 0xFF}
    seen = []

    def override(cycle, tap, fine, word):
        if int(dut.state.value) != S_WALK:
            return None
        if (tap, fine) not in seen:
            seen.append((tap, fine))
        return forced.get((tap, fine))

    trajectory = await run_closed_loop(dut, model, 2400, word_override=override)
    assert seen == list(forced), f"walk visited {seen}"
    walk_end = max(index for index, r in enumerate(trajectory) if (r["tap"], r["fine"]) == (3, 50))

    # (3, 0) reads late on the model, so after the landing vote the search and
    # tracking stay at tap 2, where the crossing lies
    assert model.decision(3, 0)
    codes = [(r["tap"], r["fine"]) for r in trajectory[walk_end + 1:]]
    landing = len(codes) - len(list(dropwhile(lambda code: code == (3, 0), codes)))
    taps = {tap for tap, fine in codes[landing:]}
    assert landing and taps == {2}, f"landing at {codes[:landing]}, then taps {sorted(taps)}, not tap 2"
    check_lock(model, trajectory, "forced walk")


@cocotb.test()
async def force_sixteen_codes_away(dut):
    model = make_model(800)
    lock_tap = 1
    start_fine = crossing_code(model, lock_tap) - 16
    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, lock_tap),
        (3, A_FINE, start_fine),
        (4, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 1400)
    assert any((r["tap"], r["fine"]) == (lock_tap, start_fine) for r in trajectory), "force did not load the codes"
    assert lock_rises(trajectory) == 1, f"locked rose {lock_rises(trajectory)} times"
    check_lock(model, trajectory, "forced start")

    status = await read_register(dut, model, A_STATUS)
    assert status & 1 and status >> 4 == S_TRACK, f"STATUS reads {status:#04x}"
    tap = await read_register(dut, model, A_TAP)
    assert tap == onehot_tap(dut.tap_sel.value) == lock_tap, f"TAP reads {tap}"


@cocotb.test()
async def detector_offset_half_step(dut):
    nominal = make_model(800)
    lock_tap = lock_tap_of(nominal)
    step_ps = nominal.fine_step_ps(lock_tap, crossing_code(nominal, lock_tap))
    shifted = make_model(800, offset_ps=0.5 * 4 * step_ps)

    centres = []
    for model in (nominal, shifted):
        trajectory = await run_closed_loop(dut, model, 2400)
        check_lock(model, trajectory, f"offset {model.offset_ps:.1f} ps")
        tail = trajectory[-40:]
        assert {r["tap"] for r in tail} == {lock_tap}
        centres.append(sum(r["fine"] for r in tail) / len(tail))
    dut._log.info("mean lock code %.2f nominal, %.2f with offset", *centres)
    assert abs(centres[1] - centres[0]) <= 1.0, f"lock moved from {centres[0]:.2f} to {centres[1]:.2f}"


@cocotb.test()
async def fine_search_at_limit(dut):
    model = make_model(800)
    late_tap = lock_tap_of(model)

    # The landing vote reads late and every search vote early, so the search at the
    # lower tap must end at code 63 with the flag
    def override(cycle, tap, fine, word):
        state = int(dut.state.value)
        return 0xFF if state == S_LAND else 0x00 if state == S_FINE else None

    trajectory = await run_closed_loop(dut, model, 1400, word_override=override)
    flagged = [r for r in trajectory if r["out_of_range"]]
    assert flagged, "out_of_range did not rise at the end of the fine search"
    assert (flagged[0]["tap"], flagged[0]["fine"]) == (late_tap - 1, 63), \
        f"out_of_range rose at tap {flagged[0]['tap']} fine {flagged[0]['fine']}"
    assert flagged[0]["slave_fine"] == 63, f"the slave was at {flagged[0]['slave_fine']} when the flag rose"
    assert trajectory[-1]["out_of_range"], "out_of_range did not stay up"


@cocotb.test()
async def votes_ties_and_skips(dut):
    model = make_model(800)

    # Walk: the first point skips three words, which read late and would move
    # the walk on, and two ties follow, so the point must stay for six records.
    walk_words = [0xFF, 0xFF, 0xFF, 0x55, 0x0F]
    walk_seen = []

    def walk_override(cycle, tap, fine, word):
        state = int(dut.state.value)
        if state == S_TRIM:
            return 0xFF
        if state != S_WALK:
            return None
        walk_seen.append((tap, fine))
        index = len(walk_seen) - 1
        return walk_words[index] if index < len(walk_words) else None

    S_TRIM = 2
    await run_closed_loop(dut, model, 1200, word_override=walk_override)
    assert walk_seen[:6] == [(0, 0)] * 6, f"walk codes {walk_seen[:7]}"
    assert walk_seen[6] != (0, 0), "walk did not move on a clear vote"

    # Tracking: ties hold, 5 of 8 is late, 3 of 8 early. After each change the
    # first two words loaded on the new code are skipped, and each of them would
    # move the code if it were read.
    start = 40
    track_words = [0xFF, 0x00, 0x0F, 0x33, 0x1F, 0xFF, 0xFF, 0x07, 0x00, 0xFF, 0xF0, 0x0F]
    track_seen = []

    def track_override(cycle, tap, fine, word):
        if int(dut.state.value) != S_TRACK:
            return None
        track_seen.append(fine)
        index = len(track_seen) - 1
        return track_words[index] if index < len(track_words) else 0x0F

    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, 1),
        (3, A_FINE, start),
        (4, A_CTRL, RUN | FORCE),
    ]))
    await run_closed_loop(dut, model, 200, word_override=track_override)
    expected = [start] * 5 + [start - 1] * 3 + [start] * 5
    assert track_seen[:len(expected)] == expected, f"tracking codes {track_seen[:len(expected)]}, expected {expected}"


@cocotb.test()
async def hold_freezes_codes(dut):
    model = make_model(800)
    start, hold_from, hold_to = 40, 12, 30
    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, 1),
        (3, A_FINE, start),
        (4, A_CTRL, RUN | FORCE),
        (hold_from, A_CTRL, RUN | HOLD),
        (hold_to, A_CTRL, RUN),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 50)

    # Records are counted from the first ctl_clk fall after reset, like the bus script
    frozen = {r["fine"] for r in trajectory[hold_from + 2:hold_to + 1]}
    assert len(frozen) == 1, f"fine moved under hold: {sorted(frozen)}"
    assert trajectory[-1]["fine"] > frozen.pop(), "tracking did not resume after hold"


@cocotb.test()
async def tracking_out_of_range(dut):
    # Each run is forced at a tap whose crossing lies beyond one end of the fine code
    for rate_mhz, tap, fine, limit in ((800, 3, 2, 0), (533, 2, 60, 63)):
        model = make_model(rate_mhz)
        cocotb.start_soon(bus_script(dut, [
            (2, A_TAP, tap),
            (3, A_FINE, fine),
            (4, A_CTRL, RUN | FORCE),
        ]))
        trajectory = await run_closed_loop(dut, model, 600)
        label = f"{rate_mhz} MHz tap {tap}"
        assert trajectory[-1]["out_of_range"], f"{label}: out_of_range did not rise"
        assert (trajectory[-1]["tap"], trajectory[-1]["fine"]) == (tap, limit), \
            f"{label}: ended at tap {trajectory[-1]['tap']} fine {trajectory[-1]['fine']}"
        assert trajectory[-1]["slave_fine"] == limit, f"{label}: the slave ended at {trajectory[-1]['slave_fine']}"
        assert not any(r["locked"] for r in trajectory), f"{label}: locked rose"


def landing_tables():
    """A coarse step of 70 ps against 27 ps of fine delay from code 0 to the walk code, so (late tap, fine 0) reads late."""
    def segment(tap, fine):
        return 180.0 + 70.0 * tap + 12.0 * 72 / (72 - fine)

    tap_ps = [segment(tap, WALK_FINE) for tap in range(10)]
    return tap_ps, {tap: [segment(tap, fine) for fine in range(64)] for tap in (0, 9)}


def states_seen(dut, log):
    def watch(cycle, tap, fine, word):
        log.append((int(dut.state.value), tap, fine))
        return None
    return watch


async def flagged_at_first_point(dut, model, label):
    log = []
    trajectory = await run_closed_loop(dut, model, 2400, word_override=states_seen(dut, log))
    assert not any(r["locked"] for r in trajectory), f"{label}: locked rose"
    assert trajectory[-1]["out_of_range"], f"{label}: out_of_range did not rise"
    walk_codes = {(tap, fine) for state, tap, fine in log if state in (S_WALK, S_STOP)}
    assert walk_codes == {(0, 0)}, f"{label}: the walk went on to {sorted(walk_codes)}"
    assert log[-1][0] == S_STOP, f"{label}: ended in state {log[-1][0]}"


@cocotb.test()
async def above_range(dut):
    # Minimum master between T and 2T: an input above the range, and the slow
    # corner once extracted (1434 ps at 800 MHz)
    for label, model in (("1400 MHz", make_model(1400)), ("800 MHz, 1434 ps", make_model(800, tables=shifted_tables(1434)))):
        low = model.master_ps(0, 0)
        assert model.period_ps < low < 2 * model.period_ps, f"{label}: minimum master {low:.0f} ps"
        assert model.harmonic_bits(0, 0) == (0, 0)
        await flagged_at_first_point(dut, model, label)


async def harmonic_check_at_duty(dut, duty):
    # Plan tables, then a minimum master 4% below T and 4% above it, where the two samples disagree
    lock = await run_closed_loop(dut, make_model(800, duty=duty), 2400)
    check_lock(make_model(800, duty=duty), lock, f"{duty:.0%} duty")

    below = make_model(800, duty=duty, tables=shifted_tables(1200))
    assert below.harmonic_bits(0, 0) in ((0, 1), (1, 0)) and not below.decision(0, 0)
    trajectory = await run_closed_loop(dut, below, 2400)
    record = check_lock(below, trajectory, f"{duty:.0%} duty, 1200 ps")
    assert record["input_cycle"] <= LOCK_LIMIT_CYCLES, f"lock took {record['input_cycle']} input cycles"

    above = make_model(800, duty=duty, tables=shifted_tables(1300))
    assert above.harmonic_bits(0, 0) in ((0, 1), (1, 0)) and above.decision(0, 0)
    await flagged_at_first_point(dut, above, f"{duty:.0%} duty, 1300 ps")


@cocotb.test()
async def harmonic_duty_46(dut):
    await harmonic_check_at_duty(dut, 0.46)


@cocotb.test()
async def harmonic_duty_54(dut):
    await harmonic_check_at_duty(dut, 0.54)


@cocotb.test()
async def reset_during_walk(dut):
    model = make_model(800)
    pulse_at = []

    # A short pulse between clock edges once the walk has reached tap 1
    async def pulse_in_walk():
        await RisingEdge(dut.rst_n)
        cycle = 0
        while True:
            await FallingEdge(dut.ctl_clk)
            if int(dut.state.value) == S_WALK and int(dut.tap_sel.value) == 0b10:
                break
            cycle += 1
        await Timer(round(model.period_ps), "ps")
        pulse_at.append(cycle)
        await pulse_reset(dut, round(2 * model.period_ps))

    cocotb.start_soon(pulse_in_walk())
    trajectory = await run_closed_loop(dut, model, 4000)
    assert pulse_at, "the walk never reached tap 1"
    before, after = trajectory[:pulse_at[0] + 1], trajectory[pulse_at[0] + 1:]
    assert not any(r["locked"] for r in before)
    assert (after[0]["tap"], after[0]["fine"]) == (0, 0), "codes not back at the minimum after reset"
    record = check_lock(model, after, "after reset in the walk")
    assert lock_rises(after) == 1
    cycles = record["input_cycle"] - after[0]["input_cycle"]
    assert cycles <= LOCK_LIMIT_CYCLES, f"relock took {cycles} input cycles"


@cocotb.test()
async def force_while_tracking(dut):
    model = make_model(800)
    lock_tap = lock_tap_of(model)
    start_fine = crossing_code(model, lock_tap) - 8
    force_cycle = 240
    cocotb.start_soon(bus_script(dut, [
        (force_cycle, A_TAP, lock_tap),
        (force_cycle + 1, A_FINE, start_fine),
        (force_cycle + 2, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 400)
    before, after = trajectory[:force_cycle], trajectory[force_cycle:]
    assert before[-1]["locked"], "not locked before the force"
    loaded = [index for index, r in enumerate(after) if (r["tap"], r["fine"]) == (lock_tap, start_fine)]
    assert loaded, "force did not load the codes"
    assert not after[loaded[0]]["locked"], "locked stayed high through the force"
    check_lock(model, after[loaded[0]:], "after the force")
    assert lock_rises(after[loaded[0]:]) == 1
    check_two_code_dither(trajectory, "after the force")


@cocotb.test()
async def lock_landing_early_branch(dut):
    model = make_model(800)
    late_tap = lock_tap_of(model)
    assert model.master_ps(late_tap, WALK_FINE) > model.period_ps and not model.decision(late_tap, 0)
    log = []
    trajectory = await run_closed_loop(dut, model, 2400, word_override=states_seen(dut, log))
    landing = {(tap, fine) for state, tap, fine in log if state == S_LAND}
    assert landing == {(late_tap, 0)}, f"landing vote at {sorted(landing)}"
    search = {(tap, fine) for state, tap, fine in log if state == S_FINE}
    assert search and all(tap == late_tap and fine < WALK_FINE for tap, fine in search), \
        f"search visited {sorted(search)}"
    record = check_lock(model, trajectory, "early branch")
    assert record["tap"] == late_tap


@cocotb.test()
async def lock_landing_late_branch(dut):
    model = make_model(800, tables=landing_tables())
    late_tap = 2
    assert model.decision(late_tap, WALK_FINE) and model.decision(late_tap, 0)
    assert not model.decision(late_tap - 1, WALK_FINE)
    log = []
    trajectory = await run_closed_loop(dut, model, 2400, word_override=states_seen(dut, log))
    landing = {(tap, fine) for state, tap, fine in log if state == S_LAND}
    assert landing == {(late_tap, 0)}, f"landing vote at {sorted(landing)}"
    search = {(tap, fine) for state, tap, fine in log if state == S_FINE}
    assert search and all(tap == late_tap - 1 and fine > WALK_FINE for tap, fine in search), \
        f"search visited {sorted(search)}"
    record = check_lock(model, trajectory, "late branch")
    assert record["tap"] == late_tap - 1


@cocotb.test()
async def tracking_steady(dut):
    # Long tracking from the crossing code, also the activity of the flow's power figure
    model = make_model(800)
    lock_tap = lock_tap_of(model)
    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, lock_tap),
        (3, A_FINE, crossing_code(model, lock_tap)),
        (4, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 2000)
    start = first_locked(trajectory)
    check_lock(model, trajectory, "steady tracking")
    assert lock_rises(trajectory) == 1
    check_two_code_dither(trajectory, "steady tracking", records=len(trajectory) - start)


# Slave code

def ss_model(rate_mhz):
    """Model on the slow corner's tables, measured at tap 0 alone."""
    tables = json.loads(SS_TABLES.read_text())
    fine_ps = {int(tap): curve for tap, curve in tables["fine_ps"].items()}
    return LoopModel(tables["tap_ps"], fine_ps, 1e6 / rate_mhz, offset_ps=tables["offset_ps"], required_taps=(0,))


def check_slave_close(records, label):
    for r in records:
        assert abs(r["slave_fine"] - r["fine"]) <= 1, \
            f"{label}: slave at {r['slave_fine']} with the master at {r['fine']}, input cycle {r['input_cycle']}"


def tracking_records(dut, log):
    """Word override that logs the state with each record and leaves the word alone."""
    def watch(cycle, tap, fine, word):
        log.append(int(dut.state.value))
        return None
    return watch


@cocotb.test()
async def slave_at_lock_ss_800(dut):
    # From reset on the slow corner's tables, where the lock sits near code 52 and
    # a slave left at its reset code would put the strobe about 100 ps early
    model = ss_model(800)
    trajectory = await run_closed_loop(dut, model, 2400)
    record = check_lock(model, trajectory, "ss tables, 800 MHz")
    assert record["input_cycle"] <= LOCK_LIMIT_CYCLES, f"lock took {record['input_cycle']} input cycles"
    assert record["fine"] > 20, f"lock at code {record['fine']} is too near the reset code to test the slave"
    check_slave_close(trajectory[first_locked(trajectory):], "ss tables, 800 MHz")
    record_figure("lock_cycles_800_ss", record["input_cycle"])
    dut._log.info("ss tables, 800 MHz: locked at input cycle %d, tap %d fine %d, slave %d",
                  record["input_cycle"], record["tap"], record["fine"], record["slave_fine"])


@cocotb.test()
async def slave_still_under_three_code_dither(dut):
    model = make_model(800)
    lock_tap = lock_tap_of(model)
    centre = crossing_code(model, lock_tap)
    going_up = [True]

    # The master is driven over centre - 1, centre and centre + 1
    def dither(cycle, tap, fine, word):
        if int(dut.state.value) != S_TRACK:
            return None
        if fine >= centre + 1:
            going_up[0] = False
        elif fine <= centre - 1:
            going_up[0] = True
        return 0x00 if going_up[0] else 0xFF

    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, lock_tap),
        (3, A_FINE, centre),
        (4, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 120, word_override=dither)
    loaded = [index for index, r in enumerate(trajectory) if r["fine"] == centre and r["slave_fine"] == centre]
    assert loaded, "force did not load both codes"
    tracked = trajectory[loaded[0]:]
    codes = [r["fine"] for r in tracked]
    for code in (centre - 1, centre + 1):
        visits = sum(1 for before, after in zip(codes, codes[1:]) if after == code and before != code)
        assert visits >= 3, f"the master reached {code} {visits} times"
    assert set(codes) == {centre - 1, centre, centre + 1}, f"the master visited {sorted(set(codes))}"
    assert {r["slave_fine"] for r in tracked} == {centre}, \
        f"the slave moved to {sorted({r['slave_fine'] for r in tracked})}"
    assert lock_rises(tracked) == 1 and tracked[-1]["locked"], "locked did not rise once and hold"


@cocotb.test()
async def slave_follows_drift(dut):
    # The votes take the master six codes up and then twelve down
    model = make_model(800)
    start = 30
    targets = [start + 6, start - 6]

    def drift(cycle, tap, fine, word):
        if int(dut.state.value) != S_TRACK:
            return None
        if len(targets) > 1 and fine == targets[0]:
            targets.pop(0)
        return 0x00 if fine < targets[0] else 0xFF

    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, 1),
        (3, A_FINE, start),
        (4, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 120, word_override=drift)
    loaded = [index for index, r in enumerate(trajectory) if r["fine"] == start and r["slave_fine"] == start]
    assert loaded, "force did not load both codes"
    tracked = trajectory[loaded[0]:]
    check_slave_close(tracked, "drift")
    slave = [r["slave_fine"] for r in tracked]
    assert all(abs(after - before) <= 1 for before, after in zip(slave, slave[1:])), "the slave jumped"
    assert max(slave) >= start + 5 and min(slave) <= start - 5, f"the slave spanned {min(slave)} to {max(slave)}"
    assert abs(slave[-1] - (start - 6)) <= 1, f"the slave ended at {slave[-1]}"


@cocotb.test()
async def slave_on_reset_force_and_flag(dut):
    model = make_model(800)
    first, second = 20, 44

    # Force, climb four codes, force again, then climb to the end of the range
    def climb(cycle, tap, fine, word):
        return 0x00 if int(dut.state.value) == S_TRACK else None

    cocotb.start_soon(bus_script(dut, [
        (2, A_TAP, 1),
        (3, A_FINE, first),
        (4, A_CTRL, RUN | FORCE),
        (20, A_FINE, second),
        (21, A_CTRL, RUN | FORCE),
    ]))
    trajectory = await run_closed_loop(dut, model, 8 * 140, word_override=climb)
    codes = [(r["fine"], r["slave_fine"]) for r in trajectory]
    assert (first, first) in codes, "the first force did not load both codes"
    climbed = [r for r in trajectory[:23] if r["fine"] > first + 2]
    assert climbed and climbed[-1]["slave_fine"] >= first + 2, "the slave did not follow the climb before the second force"
    forced = [index for index, r in enumerate(trajectory) if index > 20 and r["fine"] == second]
    assert forced and trajectory[forced[0]]["slave_fine"] == second, \
        f"after the second force the slave was at {trajectory[forced[0]]['slave_fine'] if forced else None}"

    # The flag rises at code 63 with the slave on the same code
    flagged = [r for r in trajectory if r["out_of_range"]]
    assert flagged, "out_of_range did not rise at the end of the range"
    assert (flagged[0]["fine"], flagged[0]["slave_fine"]) == (63, 63), \
        f"flag rose with the master at {flagged[0]['fine']} and the slave at {flagged[0]['slave_fine']}"
    assert (trajectory[-1]["fine"], trajectory[-1]["slave_fine"]) == (63, 63)
    assert not any(r["locked"] for r in trajectory), "locked rose while climbing"

    slave = await read_register(dut, model, A_SLAVE)
    assert slave == int(dut.slave_fine.value) == 63, f"SLAVE reads {slave}"

    # Reset takes both codes back to their reset values
    await pulse_reset(dut, round(2 * model.period_ps))


# Stale decisions after a code change

def first_move(trajectory, index):
    """First fine code after trajectory[index] that differs from it."""
    code = trajectory[index]["fine"]
    return next((r["fine"] for r in trajectory[index:] if r["fine"] != code), None)


async def forced_step(dut, model, writes, forced_fine, override=None, cycles=8 * 60):
    cocotb.start_soon(bus_script(dut, writes))
    trajectory = await run_closed_loop(dut, model, cycles, word_override=override)
    last_write = max(cycle for cycle, _, _ in writes)
    loaded = [index for index, r in enumerate(trajectory) if index > last_write and r["fine"] == forced_fine]
    assert loaded, f"force did not load code {forced_fine}"
    return trajectory, loaded[0]


@cocotb.test()
async def first_update_after_force_towards_lock(dut):
    # Above the lock, the decisions before the force are those of the reset
    # codes, whose short master reads early. Below it, the loop was first forced
    # six codes above the lock, where every decision reads late.
    model = make_model(800)
    lock_tap = lock_tap_of(model)
    lock = crossing_code(model, lock_tap)
    above, below = lock + 5, lock - 5
    assert not model.decision(0, 0) and model.decision(lock_tap, lock + 6)
    assert model.decision(lock_tap, above) and not model.decision(lock_tap, below)

    trajectory, index = await forced_step(dut, model, [
        (2, A_TAP, lock_tap), (3, A_FINE, above), (4, A_CTRL, RUN | FORCE),
    ], above)
    assert first_move(trajectory, index) == above - 1, \
        f"forced to {above} above the lock at {lock}, the first update went to {first_move(trajectory, index)}"

    trajectory, index = await forced_step(dut, model, [
        (2, A_TAP, lock_tap), (3, A_FINE, lock + 6), (4, A_CTRL, RUN | FORCE),
        (12, A_FINE, below), (13, A_CTRL, RUN | FORCE),
    ], below)
    assert trajectory[index - 1]["fine"] >= lock + 4, "the codes before the second force read early"
    assert first_move(trajectory, index) == below + 1, \
        f"forced to {below} below the lock at {lock}, the first update went to {first_move(trajectory, index)}"


@cocotb.test()
async def skipped_words_hold_the_old_sign(dut):
    # Every word that holds a decision made before the code registers took the
    # forced code is replaced by one of the old codes' sign. Those are the words
    # loaded with the change and one logic cycle later (word latency run at tt).
    model = make_model(800)
    lock_tap = lock_tap_of(model)
    lock = crossing_code(model, lock_tap)
    for start, stale, expected in ((lock + 5, 0x00, lock + 4), (lock - 5, 0xFF, lock - 4)):
        seen = []

        def stale_words(cycle, tap, fine, word):
            if int(dut.state.value) != S_TRACK:
                return None
            seen.append(fine)
            return stale if len(seen) <= 2 else None

        trajectory, index = await forced_step(dut, model, [
            (2, A_TAP, lock_tap), (3, A_FINE, start), (4, A_CTRL, RUN | FORCE),
        ], start, override=stale_words)
        assert seen[:2] == [start, start], f"the stale words were loaded at codes {seen[:2]}"
        assert first_move(trajectory, index) == expected, \
            f"forced to {start}, the first update went to {first_move(trajectory, index)}, not {expected}"
