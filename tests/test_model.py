import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import macrostrobe as ms  # noqa: E402


def plan_model(rate_mhz=800, offset_ps=0.0):
    tap_ps, fine_ps = ms.plan_tables()
    return ms.LoopModel(tap_ps, fine_ps, ms.period_ps(rate_mhz), offset_ps)


def flat_tables(fine_curve):
    tap_ps = [300.0 + 40 * tap for tap in range(ms.TAPS)]
    fine_ps = {tap: list(fine_curve) for tap in ms.FINE_TAPS}
    return tap_ps, fine_ps


def force_case():
    case = json.loads((CASES / "model_force_800.json").read_text())
    return [tuple(entry) for entry in case["trajectory"]]


# Tables and segment delay

def test_plan_headline_numbers():
    model = plan_model()
    assert model.segment_ps(0, 0) == pytest.approx(190.0)
    assert model.segment_ps(1, 0) - model.segment_ps(0, 0) == pytest.approx(45.0)
    assert model.segment_ps(9, 63) == pytest.approx(190 + 9 * 45 + 175)
    assert model.master_ps(0, 0) == pytest.approx(760.0)


def test_segment_at_walk_code_is_tap_table():
    tap_ps, fine_ps = ms.plan_tables()
    tap_ps[4] += 7.0
    model = ms.LoopModel(tap_ps, fine_ps, 1250.0)
    assert model.segment_ps(4, ms.WALK_FINE) == pytest.approx(tap_ps[4])


def test_fine_curve_interpolates_between_measured_taps():
    tap_ps = [300.0] * ms.TAPS
    fine_ps = {0: [100.0 + fine for fine in range(ms.CODES)], 9: [100.0 + 10 * fine for fine in range(ms.CODES)]}
    model = ms.LoopModel(tap_ps, fine_ps, 1250.0)
    # at tap 3 the slope is 1 + (10 - 1) * 3 / 9 = 4 ps a code
    assert model.fine_step_ps(3, 10) == pytest.approx(4.0)
    assert model.segment_ps(3, ms.WALK_FINE + 1) - 300.0 == pytest.approx(4.0)


def test_drift_scales_coarse_part():
    model = plan_model()
    model.drift = lambda time_ns: 1.1 if time_ns > 100 else 1.0
    assert model.segment_ps(2, ms.WALK_FINE, 50) == pytest.approx(model.tap_ps[2])
    assert model.segment_ps(2, ms.WALK_FINE, 150) == pytest.approx(1.1 * model.tap_ps[2])


@pytest.mark.parametrize("bad", [math.nan, -5.0, "310"])
def test_bad_table_entry_raises(bad):
    tap_ps, fine_ps = ms.plan_tables()
    fine_ps[9][17] = bad
    with pytest.raises(ms.MeasureError):
        ms.LoopModel(tap_ps, fine_ps, 1250.0)


def test_short_table_raises():
    tap_ps, fine_ps = ms.plan_tables()
    with pytest.raises(ms.MeasureError):
        ms.LoopModel(tap_ps[:9], fine_ps, 1250.0)
    fine_ps[0] = fine_ps[0][:63]
    with pytest.raises(ms.MeasureError):
        ms.LoopModel(tap_ps, fine_ps, 1250.0)


# Detector

def test_decision_sign_around_one_period():
    model = plan_model(800)
    # tap 1: fine 54 gives a 1240 ps master (early), fine 55 gives 1263.5 ps (late)
    assert model.master_ps(1, 54) == pytest.approx(1240.0)
    assert model.decision(1, 54) == 0
    assert model.decision(1, 55) == 1


def test_decision_false_point_at_half_period():
    model = plan_model(800)
    # 760 ps is past T/2 at 800 MHz and reads early, but below T/2 of a 1600 ps period it reads late
    assert model.decision(0, 0) == 0
    model.period_ps = 1600.0
    assert model.decision(0, 0) == 1


def test_decision_offset_moves_the_flip():
    assert plan_model(800, offset_ps=20.0).decision(1, 55) == 0
    assert plan_model(800, offset_ps=-20.0).decision(1, 54) == 1


def test_decision_from_level():
    assert ms.decision_from_level(1.75, 1.8) == 1
    assert ms.decision_from_level(0.05, 1.8) == 0
    with pytest.raises(ms.MeasureError):
        ms.decision_from_level(0.9, 1.8)


def word_wave(levels, load_rises_ns, vdd=1.8):
    time = [i * 0.1e-9 for i in range(301)]
    load = [vdd if any(r <= t * 1e9 < r + 1.25 for r in load_rises_ns) else 0.0 for t in time]
    wave = {"time": time, "v(load)": load}
    for k, level in enumerate(levels):
        wave[f"v(w{k})"] = [0.0] * 300 + [level]
    return wave


def test_word_decision():
    assert ms.word_decision(word_wave([1.8] * 8, [5.0, 15.0, 25.0]), 1.8, 1.25) == 1
    assert ms.word_decision(word_wave([0.0] * 8, [5.0, 15.0, 25.0]), 1.8, 1.25) == 0


@pytest.mark.parametrize("levels, loads", [([1.8] * 7 + [0.0], [25.0]), ([1.8] * 8, []),
                                           ([1.8] * 8, [5.0]), ([0.9] * 8, [25.0])])
def test_word_decision_garbled_raises(levels, loads):
    with pytest.raises(ms.MeasureError):
        ms.word_decision(word_wave(levels, loads), 1.8, 1.25)


def test_flip_skew_known_answer():
    points = [(skew, int(skew > 5)) for skew in range(-20, 21, 2)]
    assert ms.flip_skew_ps(points) == pytest.approx(5.0)
    assert ms.flip_skew_ps(list(reversed(points))) == pytest.approx(5.0)


def test_flip_skew_swapped_sign_raises():
    points = [(skew, int(skew < 5)) for skew in range(-20, 21, 2)]
    with pytest.raises(ms.MeasureError):
        ms.flip_skew_ps(points)


@pytest.mark.parametrize("points", [[], [(0, 0)], [(-4, 0), (0, 1), (4, 0), (8, 1)], [(-4, 0), (4, 0)]])
def test_flip_skew_garbled_raises(points):
    with pytest.raises(ms.MeasureError):
        ms.flip_skew_ps(points)


# Waveforms

def test_delay_of_synthetic_edges():
    wave = ms.read_wrdata(CASES / "model_wrdata_good.txt")
    # input rises at 1.0 ns and falls at 2.0 ns, output 300 ps later
    assert ms.delay_ps(wave["time"], wave["v(in)"], wave["v(out)"], 0.9, edge=0) == pytest.approx(300.0, abs=0.5)


def pulse_train(pulses_ns, high=1.8, points=400, step_ns=0.01):
    def ramp(t, edge):
        return min(max((t - edge) / 0.04 + 0.5, 0.0), 1.0)

    time = [i * step_ns for i in range(points)]
    levels = [high * max([min(ramp(t, rise), 1 - ramp(t, fall)) for rise, fall in pulses_ns] + [0.0]) for t in time]
    return [t * 1e-9 for t in time], levels


def test_delay_is_rise_to_rise():
    time, start = pulse_train([(1.0, 2.0)])
    # output rises 300 ps after the input and falls only 100 ps after it
    _, end = pulse_train([(1.3, 2.1)])
    assert ms.delay_ps(time, start, end, 0.9) == pytest.approx(300.0, abs=0.5)


def test_delay_pairs_edges_by_number():
    # each output edge comes 1.2 ns after its input edge, later than the next input edge
    time, start = pulse_train([(0.5, 1.0), (1.5, 2.0), (2.5, 3.0)])
    _, end = pulse_train([(1.7, 2.2), (2.7, 3.2), (3.7, 3.99)])
    assert ms.delay_ps(time, start, end, 0.9, edge=0) == pytest.approx(1200.0, abs=0.5)
    assert ms.delay_ps(time, start, end, 0.9, edge=1) == pytest.approx(1200.0, abs=0.5)


def test_delay_inverted_output_raises():
    time, start = pulse_train([(1.0, 2.0)])
    end = [1.8 - level for level in pulse_train([(1.3, 2.3)])[1]]
    with pytest.raises(ms.MeasureError):
        ms.delay_ps(time, start, end, 0.9)


def test_delay_missing_edges_raise():
    time = [i * 10e-12 for i in range(100)]
    flat = [0.0] * 100
    rising = [1.8 if t > 0.5e-9 else 0.0 for t in time]
    with pytest.raises(ms.MeasureError):
        ms.delay_ps(time, flat, rising, 0.9, edge=0)
    with pytest.raises(ms.MeasureError):
        ms.delay_ps(time, rising, flat, 0.9, edge=0)
    with pytest.raises(ms.MeasureError):
        ms.delay_ps(time, rising, rising, 0.9, edge=1)


def test_crossings_both_directions():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert ms.crossings(time, values, 0.25) == [pytest.approx(0.25)]
    assert ms.crossings(time, values, 0.25, rising=False) == [pytest.approx(2.75)]


@pytest.mark.parametrize("name", ["model_wrdata_empty.txt", "model_wrdata_truncated.txt",
                                  "model_wrdata_nan.txt", "model_wrdata_absent.txt"])
def test_bad_simulator_output_raises(name):
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(CASES / name)


# Walk and range case

def test_walk_step_known_answer():
    # Split at fine 25, the climb to the walk code moves the master by 4 x 25 x (72/22 - 72/47) ps,
    # so the largest step at 800 MHz is one coarse step of the master, 4 x 45 ps.
    model = plan_model(800)
    assert ms.walk_step_max_frac(model) == pytest.approx(4 * 45 / 1250)
    assert model.master_ps(0, 50) - model.master_ps(0, 25) == pytest.approx(4 * 25 * (72 / 22 - 72 / 47))


def test_walk_step_large_coarse_step():
    tap_ps, fine_ps = ms.plan_tables()
    tap_ps = [tap_ps[0] + 160 * tap for tap in range(ms.TAPS)]
    model = ms.LoopModel(tap_ps, fine_ps, 1250.0)
    assert ms.walk_step_max_frac(model) == pytest.approx(640 / 1250)


def test_walk_without_crossing_raises():
    with pytest.raises(ms.MeasureError):
        ms.walk_step_max_frac(plan_model(150))


def test_range_case_margin():
    assert ms.range_case_allowed(plan_model(150))
    # longest master 3080 ps, so 1.1 x 3080 reaches a 3300 ps period
    model = plan_model(150)
    model.period_ps = 3300.0
    assert not ms.range_case_allowed(model)


# Lock rule and lock window

def test_lock_time_at_one_period():
    model = plan_model(800)
    trajectory = [
        {"input_cycle": 100, "tap": 1, "fine": 54, "locked": 0, "out_of_range": 0},
        {"input_cycle": 108, "tap": 1, "fine": 55, "locked": 1, "out_of_range": 0},
    ]
    assert ms.lock_cycles(model, trajectory) == 108


def test_harmonic_gives_no_lock_time():
    model = plan_model(800)
    model.period_ps = model.master_ps(9, 63) / 2 - 5
    trajectory = [{"input_cycle": 900, "tap": 9, "fine": 63, "locked": 1, "out_of_range": 0}]
    assert model.decision(9, 62) == 0 and model.decision(9, 63) == 1
    assert ms.lock_cycles(model, trajectory) is None


def test_locked_flag_alone_gives_no_lock_time():
    trajectory = [{"input_cycle": 500, "tap": 0, "fine": 0, "locked": 1, "out_of_range": 0}]
    assert ms.lock_cycles(plan_model(800), trajectory) is None


def test_worst_fine_step_both_orders():
    curve = [200.0 + 2 * fine for fine in range(ms.CODES)]
    low = list(curve)
    for fine in range(45, ms.CODES):
        low[fine] += 9.0
    high = list(curve)
    for fine in range(53, ms.CODES):
        high[fine] += 9.0
    # lock below the walk code sees the step at 44 to 45, lock above it the step at 52 to 53
    assert ms.worst_fine_step_ps(ms.LoopModel(*flat_tables(low), 1250.0), 3, 40) == pytest.approx(11.0)
    assert ms.worst_fine_step_ps(ms.LoopModel(*flat_tables(high), 1250.0), 3, 60) == pytest.approx(11.0)
    assert ms.worst_fine_step_ps(ms.LoopModel(*flat_tables(low), 1250.0), 3, 60) == pytest.approx(2.0)


# Transistor loop figures

def test_agreement_identical_runs():
    trajectory = force_case()
    assert ms.agreement_pct(trajectory, trajectory) == 0.0


@pytest.mark.parametrize("updates, expected", [(1, 6.25), (2, 12.5)])
def test_agreement_shifted_runs(updates, expected):
    trajectory = force_case()
    codes = [fine for _, fine in trajectory]
    late = codes[:1] * (2 * updates) + codes[:-2 * updates]
    shifted = [(time_ns, fine) for (time_ns, _), fine in zip(trajectory, late)]
    assert ms.agreement_pct(trajectory, shifted) == pytest.approx(expected)
    assert ms.agreement_pct(shifted, trajectory) == pytest.approx(expected)


def test_agreement_one_code_above():
    trajectory = force_case()
    above = [(time_ns, fine + 1) for time_ns, fine in trajectory]
    assert ms.agreement_pct(trajectory, above) == pytest.approx(6.25)


def test_agreement_lock_codes_two_apart():
    trajectory = force_case()
    above = [(time_ns, fine + 2) for time_ns, fine in trajectory]
    assert ms.agreement(trajectory, above) == (pytest.approx(12.5), 2)
    assert ms.agreement(above, trajectory) == (pytest.approx(12.5), 2)
    assert ms.agreement(trajectory, trajectory)[1] == 0


@pytest.mark.parametrize("garble", ["empty", "nan", "code", "text", "order", "flat"])
def test_agreement_garbled_raises(garble):
    trajectory = force_case()
    bad = list(trajectory)
    if garble == "empty":
        bad = []
    elif garble == "nan":
        bad[5] = (math.nan, bad[5][1])
    elif garble == "code":
        bad[5] = (bad[5][0], 64)
    elif garble == "text":
        bad[5] = (bad[5][0], "45")
    elif garble == "order":
        bad[5], bad[6] = bad[6], bad[5]
    else:
        bad = [(time_ns, 38) for time_ns, _ in trajectory]
    with pytest.raises(ms.MeasureError):
        ms.agreement_pct(trajectory, bad)


def test_quarter_error_both_orders():
    period = 1250.0
    samples = [(100.0, 310.0), (110.0, 330.0)]
    assert ms.quarter_error_ps(samples, period, 0.0) == pytest.approx(17.5)
    reordered = [(100.0, 330.0), (110.0, 310.0)]
    assert ms.quarter_error_ps(reordered, period, 0.0) == pytest.approx(17.5)
    # a short delay counts by its magnitude
    assert ms.quarter_error_ps([(100.0, 290.0), (110.0, 313.0)], period, 0.0) == pytest.approx(22.5)


def test_quarter_error_window_and_garble():
    samples = [(50.0, 400.0), (100.0, 314.0)]
    assert ms.quarter_error_ps(samples, 1250.0, 80.0) == pytest.approx(1.5)
    with pytest.raises(ms.MeasureError):
        ms.quarter_error_ps(samples, 1250.0, 200.0)
    with pytest.raises(ms.MeasureError):
        ms.quarter_error_ps([(100.0, math.nan)], 1250.0, 0.0)


def test_power_known_answer_and_sign():
    current = [(t, 3e-3) for t in (100.0, 200.0, 300.0)]
    assert ms.power_mw(current, 1.8, 0.0) == pytest.approx(5.4)
    ramp = [(100.0, 0.0), (200.0, 4e-3)]
    assert ms.power_mw(ramp, 1.8, 0.0) == pytest.approx(3.6)
    with pytest.raises(ms.MeasureError):
        ms.power_mw([(t, -3e-3) for t in (100.0, 200.0)], 1.8, 0.0)
    with pytest.raises(ms.MeasureError):
        ms.power_mw(current, 1.8, 250.0)


def test_locked_window():
    assert ms.locked_since_ns([(0.0, 0), (10.0, 1), (20.0, 1)]) == 10.0
    assert ms.locked_since_ns([(0.0, 0), (10.0, 1), (20.0, 0), (30.0, 1)]) is None
    assert ms.locked_since_ns([(0.0, 0), (10.0, 0)]) is None
    with pytest.raises(ms.MeasureError):
        ms.locked_since_ns([(0.0, "x")])


# Closed-loop helpers

def test_word_packs_newest_in_bit_zero():
    assert ms.pack_word([0, 0, 0, 0, 0, 0, 0, 1]) == 0x01
    assert ms.pack_word([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 0x00
    assert ms.pack_word([1, 1, 0, 0, 0, 0, 0, 0]) == 0xC0


def test_tap_from_onehot():
    assert ms.tap_from_onehot(0b100) == 2
    with pytest.raises(ms.MeasureError):
        ms.tap_from_onehot(0b110)
    with pytest.raises(ms.MeasureError):
        ms.tap_from_onehot(0)


def test_force_start_needs_room():
    assert ms.force_start({"tap": 1, "fine": 54}) == (1, 38)
    with pytest.raises(ms.MeasureError):
        ms.force_start({"tap": 0, "fine": 10})
