#!/usr/bin/env python3
"""Model and loop benches of macrostrobe: python3 model/macrostrobe.py model|loop."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import measure_bias, measure_carried, measure_offset, measure_settled, measure_tables  # noqa: E402
from driver import run_closed_loop, run_model_cases  # noqa: E402
from loop_model import (CODES, MEASURED_FINE_TAPS, TAPS, WALK_FINE, WALK_FINE_LOW, WALK_STEP_LIMIT, LoopModel,  # noqa: E402
                        MeasureError, above_range_holds, above_range_mhz, below_range_holds, below_range_mhz,
                        dither_span, fine_monotonic, fine_step_at_lock_ps, guess_lock_code, lock_record, period_ps,
                        plan_tables, room_below_lock_ps, room_below_lock_share, walk_crossing, walk_points,
                        tightest_bracket, walk_step_max_frac, worst_fine_step_ps)
from spice import kit_cells  # noqa: E402

__all__ = ["WALK_FINE", "WALK_FINE_LOW", "LoopModel", "plan_tables", "run_closed_loop", "main"]

RATES_MHZ = (533, 800)
DUTIES = (0.46, 0.54)
RESET_CYCLES = 3000


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(message):
    print(f"missed: {message}", file=sys.stderr, flush=True)


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def start_run(run_dir, vdd):
    (run_dir / "kit_cells.sp").write_text(kit_cells())
    bias = measure_bias(run_dir, vdd)
    emit("trim_i_code", bias["trim_i_code"])
    emit("trim_tc_code", bias["trim_tc_code"])
    emit("ib_ua", bias["ib_ua"])
    return bias


def duty_name(duty):
    return f"duty{round(100 * duty)}"


def model_cases(below_mhz, above_mhz):
    cases = [{"name": str(rate), "rate_mhz": rate} for rate in RATES_MHZ]
    cases += [{"name": f"800_{duty_name(duty)}", "rate_mhz": 800, "duty": duty} for duty in DUTIES]
    cases.append({"name": "below", "rate_mhz": below_mhz})
    cases.append({"name": "above", "rate_mhz": above_mhz})
    cases += [{"name": f"above_{duty_name(duty)}", "rate_mhz": above_mhz, "duty": duty} for duty in DUTIES]
    for case in cases:
        case["cycles"] = RESET_CYCLES
    return cases


def model_bench(run_dir):
    vdd = corner_vdd()
    bias = start_run(run_dir, vdd)
    tap_ps, fine_ps = measure_tables(run_dir, vdd, bias)
    emit("tap0_fine0_ps", fine_ps[0][0])
    emit("coarse_step_ps", (tap_ps[-1] - tap_ps[0]) / (TAPS - 1))
    rising = fine_monotonic(fine_ps)
    emit("fine_monotonic", rising)
    tables = {"tap_ps": tap_ps, "fine_ps": fine_ps, **bias}
    if not rising:
        # The logic's fine search halves on a table that rises with the code, so
        # a model of the loop on any other table says nothing. The bench ends
        # here, and every row on its later figures fails for want of them.
        (run_dir / "tables.json").write_text(json.dumps(tables, indent=1))
        note("the fine table does not rise with every code, so no model case runs")
        return []
    offset = measure_offset(run_dir, vdd)
    (run_dir / "tables.json").write_text(json.dumps({**tables, "offset_ps": offset}, indent=1))
    emit("detector_offset_ps", offset)

    def model(case):
        return LoopModel(tap_ps, fine_ps, period_ps(case["rate_mhz"]), offset, duty=case.get("duty", 0.5),
                         required_taps=MEASURED_FINE_TAPS)

    # A missed row is left to its limit, so the bench still prints every other figure.
    walk = max(walk_step_max_frac(model({"rate_mhz": rate})) for rate in RATES_MHZ)
    emit("walk_step_max_frac", walk)
    if walk >= WALK_STEP_LIMIT:
        note(f"a walk step moves the master by {walk:.2f} T")

    reference = model({"rate_mhz": 800})
    below_mhz, above_mhz = below_range_mhz(reference), above_range_mhz(reference)
    emit("below_range_mhz", below_mhz)
    emit("above_range_mhz", above_mhz)
    cases = model_cases(below_mhz, above_mhz)
    results = run_model_cases(run_dir, tap_ps, fine_ps, offset, cases)
    models = {case["name"]: model(case) for case in cases}

    # lock from reset
    steps = []
    holds = {}
    for name in [str(rate) for rate in RATES_MHZ] + [f"800_{duty_name(duty)}" for duty in DUTIES]:
        lock = lock_record(models[name], results[name])
        if name not in map(str, RATES_MHZ):
            holds[name] = lock is not None and not any(r["out_of_range"] for r in results[name])
        if lock is None:
            note(f"no lock at {name.replace('_', ' MHz, ')}")
            continue
        emit(f"lock_cycles_{name}", lock["input_cycle"])
        if name not in map(str, RATES_MHZ):
            continue
        emit(f"lock_tap_{name}", lock["tap"])
        emit(f"lock_fine_{name}", lock["fine"])
        emit(f"fine_step_at_lock_{name}_ps", fine_step_at_lock_ps(models[name], lock))
        emit(f"room_below_lock_{name}_ps", room_below_lock_ps(models[name], lock))
        emit(f"room_below_lock_{name}_pct", 100 * room_below_lock_share(models[name], lock))
        emit(f"dither_codes_{name}", dither_span(results[name]))
        emit(f"slave_codes_{name}", dither_span(results[name], "slave_fine"))
        steps.append(worst_fine_step_ps(models[name], lock["tap"], lock["fine"]))
    if steps:
        emit("worst_fine_step_ps", max(steps))

    # The in-range cases at 46% and 54% duty must lock with the flag low, and the
    # cases outside the range must end flagged or locked at T.
    holds["below"] = below_range_holds(results["below"])
    for name in ["above"] + [f"above_{duty_name(duty)}" for duty in DUTIES]:
        holds[name] = above_range_holds(models[name], results[name])
    for name, held in holds.items():
        emit(f"range_{name}", int(held))
    emit("range_flag", int(all(holds.values())))
    return []


def lock_search(run_dir, vdd, bias, period, offset, below=0, above=1):
    """Walk points, the tap of the lock and the model's lock code at that tap.

    The tap follows the walk and its landing vote as the logic takes them, and
    the lock code (the first code that reads late above one that reads early)
    is found by halving the fine codes between an early and a late point. The
    codes that the model visits later (`below` codes under the lock code up to
    `above` codes over it) are run settled first, in one deck around a guess of
    the lock code, and the halving starts from the closest early and late codes
    among them. Returns the tap table, every measured point, the tap and the
    lock code.
    """
    # The walk points from their first edges, carried to the settled state by the
    # settling measured at their codes; every later point is run settled.
    walk_codes = sorted({fine for _, fine in walk_points()})
    points = measure_carried(run_dir, vdd, walk_points(), walk_codes, "walk", bias)
    tap_ps = [points[tap, WALK_FINE] for tap in range(TAPS)]

    def model():
        return LoopModel(tap_ps, {}, period, offset, required_taps=(), points=points)

    settled = set()

    def settle(keys, name):
        keys = [key for key in dict.fromkeys(keys) if key not in settled]
        if keys:
            points.update(measure_settled(run_dir, vdd, keys, name, bias))
            settled.update(keys)

    def late(tap, fine):
        settle([(tap, fine)], f"point_{tap}_{fine}")
        return model().decision(tap, fine)

    def window(tap, fine):
        return [(tap, code) for code in range(max(fine - below, 0), min(fine + above, CODES))]

    crossing = walk_crossing(model())
    if crossing is None:
        raise MeasureError("the walk finds no crossing at 800 MHz")
    early, late_point = walk_points()[crossing - 1], walk_points()[crossing]
    if early[0] == late_point[0]:
        tap, low, high = early[0], early[1], late_point[1]
    elif not late(late_point[0], 0):
        tap, low, high = late_point[0], 0, late_point[1]
    else:
        # As in the logic, a high bound of 64 stands for a code above the range.
        # Code 63 itself may put the master past 1.5 T, where it reads early.
        tap, low, high = early[0], early[1], CODES

    settle(window(tap, guess_lock_code(model(), tap, low, high)), "window")
    low, high = tightest_bracket(model(), tap, low, high, [fine for at, fine in settled if at == tap])
    while high - low > 1:
        middle = (low + high) // 2
        if late(tap, middle):
            high = middle
        else:
            low = middle
    if high == CODES:
        raise MeasureError(f"the fine search at tap {tap} ends above code {CODES - 1}")
    settle(window(tap, high), "window_rest")
    return tap_ps, points, tap, high


def print_codes(name, records, count):
    for key, label in (("fine", "master"), ("slave", "slave")):
        print(f"{name} {label} codes: {' '.join(str(record[key]) for record in records[:count])}", flush=True)


def loop_bench(run_dir):
    """The transistor loop from a preset five codes above the model's lock code, and the model from the same preset."""
    from transistor_loop import (FORCE_CYCLES, LOGIC_VCD, MODEL_WINDOW, SEGMENTS, STEP_OFFSET, agreement,
                                 bias_settle_ns, block_power_mw, counts_between, cycle_trajectory, dither_codes,
                                 edge_error_range_ps, edge_times, every_interval_holds, held_lock, logic_power_mw,
                                 most_stop_ns, quarter_error_ps, run_model_preset, run_transistor_loop, slave_delays,
                                 step_problems, supply_currents)
    from driver import LOGIC_DIVIDE

    vdd = corner_vdd()
    period = period_ps(800)
    cycle_ns = LOGIC_DIVIDE * period / 1000
    bias = start_run(run_dir, vdd)
    offset = measure_offset(run_dir, vdd)
    emit("detector_offset_ps", offset)
    tap_ps, points, tap, lock_fine = lock_search(run_dir, vdd, bias, period, offset, MODEL_WINDOW,
                                                 STEP_OFFSET + MODEL_WINDOW)
    start = lock_fine + STEP_OFFSET
    if start >= CODES:
        raise MeasureError(f"lock code {lock_fine} leaves no room for a {STEP_OFFSET}-code step above it")
    emit("lock_tap_800", tap)
    emit("lock_fine_800", lock_fine)
    emit("step_start_fine", start)
    emit("step_offset_codes", STEP_OFFSET)
    (run_dir / "tables.json").write_text(json.dumps({"tap_ps": tap_ps, "offset_ps": offset, **bias,
                                                     "points": [[*key, value] for key, value in points.items()]}))

    transistor = run_transistor_loop(run_dir, vdd, tap, start, period, bias)
    records, wave = transistor["records"], transistor["wave"]
    emit("loop_cpu_min", transistor["cpu_min"])
    emit("stop_ns", transistor["stop_ns"])
    emit("logic_cycles", len(records))
    model_cycles = round(most_stop_ns(period) / cycle_ns)
    model_records = run_model_preset(run_dir, tap_ps, points, offset, 800, tap, start, max(model_cycles, len(records)))
    (run_dir / "step_run.json").write_text(json.dumps({"model": model_records, "transistor": records}))
    print_codes("model", model_records, len(records))
    print_codes("transistor", records, len(records))

    problems = []

    # the run's own timing
    # the force acts on the ctl_clk rise half a cycle before this record
    force_ns = records[FORCE_CYCLES - 1]["time_ns"] - cycle_ns / 2
    settled = bias_settle_ns(wave)
    emit("force_ns", force_ns)
    emit("bias_settle_ns", settled)
    if settled > force_ns:
        problems.append("the bias lines settled only after the force")
    per_logic_cycle = counts_between(edge_times(wave, "v(pad)", vdd), edge_times(wave, "v(ctl_clk)", vdd))
    if not every_interval_holds(per_logic_cycle, LOGIC_DIVIDE, len(records) - 2):
        problems.append(f"ctl_clk did not come once every {LOGIC_DIVIDE} input cycles: {per_logic_cycle}")
    per_word = counts_between(edge_times(wave, "v(xdut.xpd.dck)", vdd), edge_times(wave, "v(xdut.load)", vdd))
    if not every_interval_holds(per_word, LOGIC_DIVIDE, len(records) - 2):
        problems.append(f"a word did not carry {LOGIC_DIVIDE} decisions: {per_word}")

    # approach from the step
    model_traj = cycle_trajectory(model_records[:len(records)], "fine", period)
    transistor_traj = cycle_trajectory(records, "fine", period)
    problems += step_problems(model_traj, transistor_traj, start, lock_fine)
    try:
        share, lock_difference = agreement(model_traj, transistor_traj, STEP_OFFSET)
        emit("agreement_pct", share)
        emit("lock_code_difference", lock_difference)
    except MeasureError as error:
        problems.append(str(error))

    # lock and the locked window
    since = held_lock(records)
    model_since = held_lock(model_records)
    emit("locked", int(since is not None and transistor["stopped_early"]))
    if model_since is None:
        note("the model did not declare and hold lock from the preset")
    else:
        emit("model_locked_ns", model_since)
        emit("dither_model_codes", dither_codes(model_records, model_since))
        emit("dither_model_slave_codes", dither_codes(model_records, model_since, "slave"))
    if since is None:
        note("the logic did not declare and hold lock on transistors")
        return problems
    emit("locked_ns", since)
    emit("dither_transistor_codes", dither_codes(records, since))
    emit("dither_transistor_slave_codes", dither_codes(records, since, "slave"))

    delays = slave_delays(wave, vdd)
    emit("quarter_error_ps", quarter_error_ps(delays, period, since))
    for rising, name in ((True, "rise"), (False, "fall")):
        low, high = edge_error_range_ps(delays, period, since, rising)
        emit(f"quarter_{name}_min_ps", low)
        emit(f"quarter_{name}_max_ps", high)

    # power by block over the locked window
    blocks = block_power_mw(supply_currents(wave), vdd, since)
    for block, value in blocks.items():
        emit(f"power_{block}_mw", value)
    emit("power_segments_mw", sum(blocks[block] for block in SEGMENTS))
    analog = sum(blocks.values())
    emit("power_analog_mw", analog)
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        logic = logic_power_mw(run_dir, run_dir / LOGIC_VCD)
        emit("power_logic_mw", logic)
        emit("power_mw", analog + logic)
    else:
        emit("power_mw", analog)
    return problems


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: macrostrobe.py model|loop", file=sys.stderr)
        return 2
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        problems = model_bench(run_dir) if argv[1] == "model" else loop_bench(run_dir)
    except (MeasureError, ValueError) as error:
        problems = [f"{type(error).__name__}: {error}"]
    for problem in problems:
        print(f"failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
