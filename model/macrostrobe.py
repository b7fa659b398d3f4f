#!/usr/bin/env python3
"""Model and loop benches of macrostrobe: python3 model/macrostrobe.py model|loop."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import measure_bias, measure_codes, measure_offset, measure_tables  # noqa: E402
from driver import FORCE_OFFSET, run_closed_loop, run_model_cases, trajectory_from_force  # noqa: E402
from loop_model import (CODES, MEASURED_FINE_TAPS, TAPS, WALK_FINE, WALK_FINE_LOW, WALK_STEP_LIMIT, LoopModel,  # noqa: E402
                        MeasureError, above_range_holds, above_range_mhz, below_range_holds, below_range_mhz,
                        dither_span, fine_monotonic, fine_search_tap, fine_step_at_lock_ps, lock_record, period_ps, plan_tables,
                        room_below_lock_ps, room_below_lock_share, tracking_lock_code, walk_crossing, walk_points,
                        walk_step_max_frac, worst_fine_step_ps)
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
    offset = measure_offset(run_dir, vdd)
    (run_dir / "tables.json").write_text(json.dumps({"tap_ps": tap_ps, "fine_ps": fine_ps, "offset_ps": offset,
                                                     **bias}, indent=1))
    emit("tap0_fine0_ps", fine_ps[0][0])
    emit("coarse_step_ps", (tap_ps[-1] - tap_ps[0]) / (TAPS - 1))
    emit("detector_offset_ps", offset)
    emit("fine_monotonic", fine_monotonic(fine_ps))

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


def lock_tap_tables(run_dir, vdd, bias, period, offset):
    """Delays at the walk points and the fine tables that decide the tap of the lock, with that tap."""
    walk = measure_codes(run_dir, vdd, walk_points(), "walk", bias)
    tap_ps = [walk[tap, WALK_FINE] for tap in range(TAPS)]

    def fine_table(tap):
        codes = measure_codes(run_dir, vdd, [(tap, fine) for fine in range(CODES)], f"fine_tap{tap}", bias)
        return [codes[tap, fine] for fine in range(CODES)]

    crossing = walk_crossing(LoopModel(tap_ps, {}, period, offset, required_taps=(), points=walk))
    if crossing is None:
        raise MeasureError("the walk finds no crossing at 800 MHz")
    late_tap = walk_points()[crossing][0]
    tables = {late_tap: fine_table(late_tap)}
    tap = fine_search_tap(LoopModel(tap_ps, tables, period, offset, required_taps=(), points=walk))
    if tap not in tables:
        tables[tap] = fine_table(tap)
    return tap_ps, tables, walk, tap


def loop_bench(run_dir):
    """Two-run form: the approach on the model, and transistors held at its lock code."""
    from transistor_loop import (HOLD_UPDATES, LOGIC_VCD, approach_holds, hold_agreement, hold_holds,
                                 hold_window_ns, locked_since_ns, logic_power_mw, power_mw, quarter_error_ps, run_transistor_loop,
                                 stop_ns)

    vdd = corner_vdd()
    period = period_ps(800)
    bias = start_run(run_dir, vdd)
    offset = measure_offset(run_dir, vdd)
    emit("detector_offset_ps", offset)
    tap_ps, tables, walk, tap = lock_tap_tables(run_dir, vdd, bias, period, offset)
    model = LoopModel(tap_ps, tables, period, offset, required_taps=(tap,), points=walk)
    lock_fine = tracking_lock_code(model, tap)
    fine_start = lock_fine - FORCE_OFFSET
    if fine_start < 0:
        raise MeasureError(f"lock code {lock_fine} leaves no room for a {FORCE_OFFSET}-code offset")
    emit("lock_tap_800", tap)
    emit("lock_fine_800", lock_fine)

    # approach on the model from 16 codes below, as long as the whole transistor run was
    approach_cycles = round(stop_ns(period, 0.0) * 1000 / period)
    cases = [{"name": "approach", "rate_mhz": 800, "cycles": approach_cycles, "force_tap": tap,
              "force_fine": fine_start}]
    transistor = run_transistor_loop(run_dir, vdd, tap, lock_fine, period, bias, updates=HOLD_UPDATES)
    emit("loop_cpu_min", transistor["cpu_min"])
    emit("bias_settle_ns", transistor["bias_settle_ns"])
    emit("force_ns", transistor["force_ns"])
    cases.append({"name": "hold", "rate_mhz": 800, "cycles": round(transistor["stop_ns"] * 1000 / period),
                  "force_tap": tap, "force_fine": lock_fine})
    results = run_model_cases(run_dir, tap_ps, tables, offset, cases, points=walk)
    approach = trajectory_from_force(results["approach"], tap, fine_start, period)
    hold = trajectory_from_force(results["hold"], tap, lock_fine, period)
    (run_dir / "model_force.json").write_text(json.dumps({"approach": approach, "hold": hold}))

    problems = []
    if transistor["force_ns"] < transistor["bias_settle_ns"]:
        problems.append("the force came before the bias lines settled")

    approach_locked = approach_holds(approach, lock_fine)
    emit("approach_locked", int(approach_locked))

    # The logic's own flag needs two reversals, which a run that starts one code
    # from the transistors' lock does not reach in 3.5 updates, so it is printed
    # and the hold is judged on the codes.
    since = locked_since_ns(transistor["locked"])
    emit("hold_lock_flag", int(since is not None))
    held = hold_holds(transistor["trajectory"], lock_fine)
    emit("hold_locked", int(held))
    emit("locked", int(approach_locked and held))
    share, lock_difference = hold_agreement(hold, transistor["trajectory"])
    emit("agreement_pct", share)
    emit("lock_code_difference", lock_difference)
    if not held:
        note("the transistors did not hold lock from the model's lock code")
        return problems

    window_ns = hold_window_ns(transistor["force_ns"], period)
    emit("quarter_error_ps", quarter_error_ps(transistor["slave_delay"], period, window_ns))
    analog = power_mw(transistor["supply_current"], vdd, window_ns)
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        logic = logic_power_mw(run_dir, run_dir / LOGIC_VCD)
        emit("power_analog_mw", analog)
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
