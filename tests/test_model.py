import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import driver  # noqa: E402
import loop_model as lm  # noqa: E402
import spice  # noqa: E402


def plan_model(rate_mhz=800, offset_ps=0.0):
    tap_ps, fine_ps = lm.plan_tables()
    return lm.LoopModel(tap_ps, fine_ps, lm.period_ps(rate_mhz), offset_ps)


def flat_tables(fine_curve):
    tap_ps = [300.0 + 40 * tap for tap in range(lm.TAPS)]
    fine_ps = {tap: list(fine_curve) for tap in lm.FINE_TAPS}
    return tap_ps, fine_ps


# Tables and segment delay

def test_plan_headline_numbers():
    model = plan_model()
    assert model.segment_ps(0, 0) == pytest.approx(190.0)
    assert model.segment_ps(1, 0) - model.segment_ps(0, 0) == pytest.approx(45.0)
    assert model.segment_ps(9, 63) == pytest.approx(190 + 9 * 45 + 175)
    assert model.master_ps(0, 0) == pytest.approx(760.0)


def test_segment_at_walk_code_is_tap_table():
    tap_ps, fine_ps = lm.plan_tables()
    tap_ps[4] += 7.0
    model = lm.LoopModel(tap_ps, fine_ps, 1250.0)
    assert model.segment_ps(4, lm.WALK_FINE) == pytest.approx(tap_ps[4])


def test_fine_curve_interpolates_between_measured_taps():
    tap_ps = [300.0] * lm.TAPS
    fine_ps = {0: [100.0 + fine for fine in range(lm.CODES)], 9: [100.0 + 10 * fine for fine in range(lm.CODES)]}
    model = lm.LoopModel(tap_ps, fine_ps, 1250.0)
    # at tap 3 the slope is 1 + (10 - 1) * 3 / 9 = 4 ps a code
    assert model.fine_step_ps(3, 10) == pytest.approx(4.0)
    assert model.segment_ps(3, lm.WALK_FINE + 1) - 300.0 == pytest.approx(4.0)


def test_drift_scales_coarse_part():
    model = plan_model()
    model.drift = lambda time_ns: 1.1 if time_ns > 100 else 1.0
    assert model.segment_ps(2, lm.WALK_FINE, 50) == pytest.approx(model.tap_ps[2])
    assert model.segment_ps(2, lm.WALK_FINE, 150) == pytest.approx(1.1 * model.tap_ps[2])


@pytest.mark.parametrize("bad", [math.nan, -5.0, "310"])
def test_bad_table_entry_raises(bad):
    tap_ps, fine_ps = lm.plan_tables()
    fine_ps[9][17] = bad
    with pytest.raises(lm.MeasureError):
        lm.LoopModel(tap_ps, fine_ps, 1250.0)


def test_short_table_raises():
    tap_ps, fine_ps = lm.plan_tables()
    with pytest.raises(lm.MeasureError):
        lm.LoopModel(tap_ps[:9], fine_ps, 1250.0)
    fine_ps[0] = fine_ps[0][:63]
    with pytest.raises(lm.MeasureError):
        lm.LoopModel(tap_ps, fine_ps, 1250.0)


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


def master_model(master_ps, duty, rate_mhz=800):
    tap_ps, fine_ps = lm.plan_tables()
    tap_ps[0] = master_ps / 4
    return lm.LoopModel(tap_ps, fine_ps, lm.period_ps(rate_mhz), duty=duty)


# h0 switches at 2 duty T and h1 at 2 (1 - duty) T, 1150 and 1350 ps at 800 MHz and 46% or 54%
@pytest.mark.parametrize("duty, master, bits", [
    (0.50, 1240.0, (1, 1)), (0.50, 1260.0, (0, 0)), (0.50, 600.0, (1, 1)), (0.50, 2400.0, (0, 0)),
    (0.46, 1140.0, (1, 1)), (0.46, 1160.0, (0, 1)), (0.46, 1340.0, (0, 1)), (0.46, 1360.0, (0, 0)),
    (0.54, 1140.0, (1, 1)), (0.54, 1160.0, (1, 0)), (0.54, 1340.0, (1, 0)), (0.54, 1360.0, (0, 0)),
])
def test_harmonic_bits_known_answers(duty, master, bits):
    model = master_model(master, duty)
    assert model.master_ps(0, lm.WALK_FINE) == pytest.approx(master)
    assert model.harmonic_bits(0, lm.WALK_FINE) == bits


def test_harmonic_bits_follow_drift():
    model = master_model(1240.0, 0.5)
    model.drift = lambda time_ns: 1.05 if time_ns > 100 else 1.0
    assert model.harmonic_bits(0, lm.WALK_FINE, 50) == (1, 1)
    assert model.harmonic_bits(0, lm.WALK_FINE, 150) == (0, 0)


def test_decision_false_point_follows_duty():
    # the master edge samples the reference level, so the early window starts at duty T
    assert master_model(600.0, 0.50).decision(0, lm.WALK_FINE) == 1
    assert master_model(600.0, 0.46).decision(0, lm.WALK_FINE) == 0
    assert master_model(660.0, 0.54).decision(0, lm.WALK_FINE) == 1
    assert master_model(660.0, 0.50).decision(0, lm.WALK_FINE) == 0


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.5])
def test_bad_duty_raises(duty):
    with pytest.raises(ValueError):
        master_model(1000.0, duty)


def test_decision_from_level():
    assert blocks.decision_from_level(1.75, 1.8) == 1
    assert blocks.decision_from_level(0.05, 1.8) == 0
    with pytest.raises(lm.MeasureError):
        blocks.decision_from_level(0.9, 1.8)


def word_wave(levels, load_rises_ns, vdd=1.8):
    time = [i * 0.1e-9 for i in range(301)]
    load = [vdd if any(r <= t * 1e9 < r + 1.25 for r in load_rises_ns) else 0.0 for t in time]
    wave = {"time": time, "v(load)": load}
    for k, level in enumerate(levels):
        wave[f"v(w{k})"] = [0.0] * 300 + [level]
    return wave


def test_word_decision():
    assert blocks.word_decision(word_wave([1.8] * 8, [5.0, 15.0, 25.0]), 1.8, 1.25) == 1
    assert blocks.word_decision(word_wave([0.0] * 8, [5.0, 15.0, 25.0]), 1.8, 1.25) == 0


@pytest.mark.parametrize("levels, loads", [([1.8] * 7 + [0.0], [25.0]), ([1.8] * 8, []),
                                           ([1.8] * 8, [5.0]), ([0.9] * 8, [25.0])])
def test_word_decision_garbled_raises(levels, loads):
    with pytest.raises(lm.MeasureError):
        blocks.word_decision(word_wave(levels, loads), 1.8, 1.25)


def test_flip_skew_known_answer():
    points = [(skew, int(skew > 5)) for skew in range(-20, 21, 2)]
    assert blocks.flip_skew_ps(points) == pytest.approx(5.0)
    assert blocks.flip_skew_ps(list(reversed(points))) == pytest.approx(5.0)


def test_flip_skew_swapped_sign_raises():
    points = [(skew, int(skew < 5)) for skew in range(-20, 21, 2)]
    with pytest.raises(lm.MeasureError):
        blocks.flip_skew_ps(points)


@pytest.mark.parametrize("points", [[], [(0, 0)], [(-4, 0), (0, 1), (4, 0), (8, 1)], [(-4, 0), (4, 0)]])
def test_flip_skew_garbled_raises(points):
    with pytest.raises(lm.MeasureError):
        blocks.flip_skew_ps(points)


# Waveforms

def test_delay_of_synthetic_edges():
    wave = spice.read_wrdata(CASES / "model_wrdata_good.txt")
    # input rises at 1.0 ns and falls at 2.0 ns, output 300 ps later
    assert spice.delay_ps(wave["time"], wave["v(in)"], wave["v(out)"], 0.9, edge=0) == pytest.approx(300.0, abs=0.5)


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
    assert spice.delay_ps(time, start, end, 0.9) == pytest.approx(300.0, abs=0.5)


def test_delay_pairs_edges_by_number():
    # each output edge comes 1.2 ns after its input edge, later than the next input edge
    time, start = pulse_train([(0.5, 1.0), (1.5, 2.0), (2.5, 3.0)])
    _, end = pulse_train([(1.7, 2.2), (2.7, 3.2), (3.7, 3.99)])
    assert spice.delay_ps(time, start, end, 0.9, edge=0) == pytest.approx(1200.0, abs=0.5)
    assert spice.delay_ps(time, start, end, 0.9, edge=1) == pytest.approx(1200.0, abs=0.5)


def test_delay_inverted_output_raises():
    time, start = pulse_train([(1.0, 2.0)])
    end = [1.8 - level for level in pulse_train([(1.3, 2.3)])[1]]
    with pytest.raises(lm.MeasureError):
        spice.delay_ps(time, start, end, 0.9)


def test_delay_missing_edges_raise():
    time = [i * 10e-12 for i in range(100)]
    flat = [0.0] * 100
    rising = [1.8 if t > 0.5e-9 else 0.0 for t in time]
    with pytest.raises(lm.MeasureError):
        spice.delay_ps(time, flat, rising, 0.9, edge=0)
    with pytest.raises(lm.MeasureError):
        spice.delay_ps(time, rising, flat, 0.9, edge=0)
    with pytest.raises(lm.MeasureError):
        spice.delay_ps(time, rising, rising, 0.9, edge=1)


def test_crossings_both_directions():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert spice.crossings(time, values, 0.25) == [pytest.approx(0.25)]
    assert spice.crossings(time, values, 0.25, rising=False) == [pytest.approx(2.75)]


@pytest.mark.parametrize("name", ["model_wrdata_empty.txt", "model_wrdata_truncated.txt",
                                  "model_wrdata_nan.txt", "model_wrdata_absent.txt"])
def test_bad_simulator_output_raises(name):
    with pytest.raises(lm.MeasureError):
        spice.read_wrdata(CASES / name)


# Walk and range case

def test_walk_step_known_answer():
    # Split at fine 38, the climb to the walk code moves the master by 4 x 25 x (72/22 - 72/34) ps,
    # so the largest step at 800 MHz is one coarse step of the master, 4 x 45 ps.
    model = plan_model(800)
    assert lm.walk_step_max_frac(model) == pytest.approx(4 * 45 / 1250)
    assert model.master_ps(0, 50) - model.master_ps(0, 38) == pytest.approx(4 * 25 * (72 / 22 - 72 / 34))
    assert model.master_ps(0, 38) - model.master_ps(0, 0) == pytest.approx(4 * 25 * (72 / 34 - 1))


def test_walk_step_large_coarse_step():
    tap_ps, fine_ps = lm.plan_tables()
    tap_ps = [tap_ps[0] + 160 * tap for tap in range(lm.TAPS)]
    model = lm.LoopModel(tap_ps, fine_ps, 1250.0)
    assert lm.walk_step_max_frac(model) == pytest.approx(640 / 1250)


def test_walk_without_crossing_raises():
    with pytest.raises(lm.MeasureError):
        lm.walk_step_max_frac(plan_model(150))


def test_range_rates_from_the_tables():
    model = plan_model(800)
    # longest master 3080 ps and shortest 760 ps
    assert lm.below_range_mhz(model) == 295
    assert 1e6 / 295 > 1.1 * 3080 > 1e6 / 296
    assert lm.above_range_mhz(model) == 1382
    assert 1e6 / 1382 < 760 / 1.05 < 1e6 / 1381


def range_record(cycle, tap, fine, locked, flag):
    return {"input_cycle": cycle, "tap": tap, "fine": fine, "locked": locked, "out_of_range": flag}


def test_below_range_needs_the_flag_and_no_lock():
    assert lm.below_range_holds([range_record(8, 0, 0, 0, 0), range_record(16, 9, 63, 0, 1)])
    assert not lm.below_range_holds([range_record(8, 0, 0, 0, 0), range_record(16, 9, 63, 0, 0)])
    assert not lm.below_range_holds([range_record(8, 2, 9, 1, 0), range_record(16, 9, 63, 0, 1)])
    with pytest.raises(lm.MeasureError):
        lm.below_range_holds([])


def test_above_range_flag_or_lock_at_t():
    model = plan_model(800)
    # tap 1 fine 55 is a master of 1263.5 ps, tap 9 fine 63 one of 3080 ps
    assert lm.above_range_holds(model, [range_record(8, 0, 0, 0, 0), range_record(16, 0, 0, 0, 1)])
    assert lm.above_range_holds(model, [range_record(8, 0, 0, 0, 0), range_record(16, 1, 55, 1, 0)])
    assert not lm.above_range_holds(model, [range_record(8, 0, 0, 0, 0), range_record(16, 0, 0, 0, 0)])
    assert not lm.above_range_holds(model, [range_record(8, 9, 63, 1, 0), range_record(16, 9, 63, 1, 1)])
    with pytest.raises(lm.MeasureError):
        lm.above_range_holds(model, [])


def steep_tables(coarse_step):
    def segment(tap, fine):
        return 165.0 + coarse_step * tap + 25.0 * 72 / (72 - fine)

    tap_ps = [segment(tap, lm.WALK_FINE) for tap in range(lm.TAPS)]
    return tap_ps, {tap: [segment(tap, fine) for fine in range(lm.CODES)] for tap in lm.FINE_TAPS}


def test_fine_search_tap_three_ways():
    # early at (1, 50), late at (2, 50), and (2, 0) is 1120 ps, early: the upper tap
    assert lm.fine_search_tap(plan_model(800)) == 2
    # with 135 ps coarse steps (1, 0) is 1300 ps and late, so the search stays on tap 0
    assert lm.fine_search_tap(lm.LoopModel(*steep_tables(135.0), 1250.0)) == 0
    # at a 2700 ps period the crossing lies between (9, 50) and (9, 57)
    assert lm.fine_search_tap(lm.LoopModel(*lm.plan_tables(), 2700.0)) == 9
    with pytest.raises(lm.MeasureError):
        lm.fine_search_tap(plan_model(150))


def test_tracking_lock_code():
    # tap 2: code 40 gives 1245 ps and code 41 1252.1 ps
    assert lm.tracking_lock_code(plan_model(800), 2) == 41
    with pytest.raises(lm.MeasureError):
        lm.tracking_lock_code(plan_model(150), 0)


def test_figures_at_the_lock():
    model = plan_model(800)
    record = {"tap": 1, "fine": 55}
    # codes 54, 55 and 56 give 310, 315.88 and 322.5 ps
    assert lm.fine_step_at_lock_ps(model, record) == pytest.approx(1800 / 16 - 1800 / 17)
    assert lm.room_below_lock_ps(model, record) == pytest.approx(1800 / 17 - 25.0)
    assert lm.room_below_lock_share(model, record) == pytest.approx((1800 / 17 - 25.0) / 235.0)
    assert lm.room_below_lock_ps(model, {"tap": 1, "fine": 10}) == pytest.approx(1800 / 62 - 25.0)


def test_points_stand_for_missing_tables():
    tap_ps, fine_ps = lm.plan_tables()
    points = {(0, 0): 190.0, (3, 7): 333.0}
    model = lm.LoopModel(tap_ps, {2: fine_ps[0]}, 1250.0, required_taps=(), points=points)
    assert model.segment_ps(0, 0) == pytest.approx(190.0)
    assert model.segment_ps(3, 7) == pytest.approx(333.0)
    assert model.segment_ps(2, 0) == pytest.approx(tap_ps[2] - fine_ps[0][50] + fine_ps[0][0])
    # a tap with no table of its own takes the nearest measured one
    assert model.segment_ps(3, 8) == pytest.approx(tap_ps[3] - fine_ps[0][50] + fine_ps[0][8])
    with pytest.raises(ValueError):
        lm.LoopModel(tap_ps, {}, 1250.0, required_taps=(), points=points).segment_ps(3, 8)
    with pytest.raises(lm.MeasureError):
        lm.LoopModel(tap_ps, {}, 1250.0, required_taps=(), points={(0, 0): math.nan})


# Lock rule and lock window

def test_lock_time_at_one_period():
    model = plan_model(800)
    trajectory = [
        {"input_cycle": 100, "tap": 1, "fine": 54, "locked": 0, "out_of_range": 0},
        {"input_cycle": 108, "tap": 1, "fine": 55, "locked": 1, "out_of_range": 0},
    ]
    assert lm.lock_cycles(model, trajectory) == 108


def test_harmonic_gives_no_lock_time():
    model = plan_model(800)
    model.period_ps = model.master_ps(9, 63) / 2 - 5
    trajectory = [{"input_cycle": 900, "tap": 9, "fine": 63, "locked": 1, "out_of_range": 0}]
    assert model.decision(9, 62) == 0 and model.decision(9, 63) == 1
    assert lm.lock_cycles(model, trajectory) is None


def test_locked_flag_alone_gives_no_lock_time():
    trajectory = [{"input_cycle": 500, "tap": 0, "fine": 0, "locked": 1, "out_of_range": 0}]
    assert lm.lock_cycles(plan_model(800), trajectory) is None


def dither_records(fines, slaves, locked_from=2):
    return [{"input_cycle": 8 * k, "tap": 1, "fine": fine, "slave_fine": slave, "locked": int(k >= locked_from),
             "out_of_range": 0} for k, (fine, slave) in enumerate(zip(fines, slaves))]


def test_dither_span_from_the_lock_on():
    # the climb to 40 comes before the lock and does not count
    records = dither_records([30, 35, 40, 41, 42, 41, 40], [30, 35, 41, 41, 41, 41, 41])
    assert lm.dither_span(records) == 3
    assert lm.dither_span(records, "slave_fine") == 1
    assert lm.dither_span(dither_records([42, 41, 40, 41], [40, 40, 41, 41], locked_from=0), "slave_fine") == 2
    assert lm.dither_span(dither_records([40, 41, 42], [41] * 3, locked_from=0)) == 3


@pytest.mark.parametrize("records", [
    dither_records([40, 41], [40, 41], locked_from=5),
    [],
    dither_records([40, 41], [40, None], locked_from=0),
    dither_records([40, 41], [40, 64], locked_from=0),
    [{"fine": 40, "locked": 1}],
])
def test_dither_span_bad_input_raises(records):
    with pytest.raises(lm.MeasureError):
        lm.dither_span(records, "slave_fine")


def test_worst_fine_step_both_orders():
    curve = [200.0 + 2 * fine for fine in range(lm.CODES)]
    low = list(curve)
    for fine in range(45, lm.CODES):
        low[fine] += 9.0
    high = list(curve)
    for fine in range(53, lm.CODES):
        high[fine] += 9.0
    # lock below the walk code sees the step at 44 to 45, lock above it the step at 52 to 53
    assert lm.worst_fine_step_ps(lm.LoopModel(*flat_tables(low), 1250.0), 3, 40) == pytest.approx(11.0)
    assert lm.worst_fine_step_ps(lm.LoopModel(*flat_tables(high), 1250.0), 3, 60) == pytest.approx(11.0)
    assert lm.worst_fine_step_ps(lm.LoopModel(*flat_tables(low), 1250.0), 3, 60) == pytest.approx(2.0)


# Closed-loop helpers

def test_word_packs_newest_in_bit_zero():
    assert driver.pack_word([0, 0, 0, 0, 0, 0, 0, 1]) == 0x01
    assert driver.pack_word([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 0x00
    assert driver.pack_word([1, 1, 0, 0, 0, 0, 0, 0]) == 0xC0


def test_tap_from_onehot():
    assert driver.tap_from_onehot(0b100) == 2
    with pytest.raises(lm.MeasureError):
        driver.tap_from_onehot(0b110)
    with pytest.raises(lm.MeasureError):
        driver.tap_from_onehot(0)


# Reference trims

def test_bias_echo_known_answer():
    bias = blocks.parse_bias((CASES / "model_bias_good.txt").read_text())
    assert bias == {"trim_i_code": 19, "trim_tc_code": 7, "ib_ua": pytest.approx(10.035)}


@pytest.mark.parametrize("name", ["model_bias_missing.txt", "model_bias_garbled.txt"])
def test_bias_echo_bad_file_raises(name):
    with pytest.raises(lm.MeasureError):
        blocks.parse_bias((CASES / name).read_text())


@pytest.mark.parametrize("text", [
    "", "trim_i_code = 32\ntrim_tc_code = 7\nib_ua = 10\n", "trim_i_code = 3\ntrim_tc_code = 16\nib_ua = 10\n",
    "trim_i_code = 3\ntrim_tc_code = 7\nib_ua = -2.1\n", "trim_i_code = 3\ntrim_tc_code = 7\nib_ua = nan\n",
    "trim_i_code = 3.5\ntrim_tc_code = 7\nib_ua = 10\n",
    "trim_i_code = 3\ntrim_i_code = 4\ntrim_tc_code = 7\nib_ua = 10\n",
])
def test_bias_echo_out_of_range_raises(text):
    with pytest.raises(lm.MeasureError):
        blocks.parse_bias(text)


# Words as the detector and divider form them

def constant_master_model(master_ps, duty=0.5):
    model = master_model(master_ps, duty)
    return driver.WordPipeline(model, 0, lm.WALK_FINE)


def test_word_holds_decisions_two_to_nine_cycles_old():
    # Every edge reads late and edge 0 arrives at 1300 ps, after the fall of
    # cycle 0 and before that of cycle 1.
    pipeline = constant_master_model(1300.0)
    assert pipeline.word(3) == 0x01
    assert pipeline.word(4) == 0x03
    assert pipeline.word(10) == 0xFF
    assert constant_master_model(1200.0).word(10) == 0x00


def test_word_follows_the_duty_of_the_receiver_clock():
    # Edge 0 arrives at 580 ps, after the retiming fall of cycle 0 at 46% duty
    # (575 ps) and before it at 54% (675 ps); the latch reads late at both.
    assert constant_master_model(580.0, 0.46).word(2) == 0x00
    assert constant_master_model(580.0, 0.54).word(2) == 0x01


def test_word_after_a_code_change():
    # tap 1: fine 54 is a 1240 ps master (early), fine 55 1263.5 ps (late)
    model = plan_model(800)
    pipeline = driver.WordPipeline(model, 1, 54, fine_settle_ps=0)
    pipeline.set_codes(20 * 1250.0, 1, 55)
    assert [pipeline.word(cycle) for cycle in (22, 23, 24, 31)] == [0x00, 0x01, 0x03, 0xFF]


def test_word_with_a_change_inside_an_edge():
    # Edge 20 crosses segments 1 and 2 on fine 54 and segments 3 and 4 on fine 55,
    # a 1251.75 ps master, which reads early against a 3 ps detector offset.
    model = plan_model(800, offset_ps=3.0)
    pipeline = driver.WordPipeline(model, 1, 54, fine_settle_ps=0)
    pipeline.set_codes(20 * 1250.0 + 400.0, 1, 55)
    assert pipeline.arrival_ps(20) - 20 * 1250.0 == pytest.approx(2 * 310.0 + 2 * (210 + 1800 / 17))
    assert pipeline.word(25) == 0x03
    assert pipeline.word(26) == 0x07
    with pytest.raises(ValueError):
        pipeline.set_codes(100.0, 1, 54)


def stepped_pipeline(old, new, load=20, code_delay_ps=driver.CODE_DELAY_PS, fine_settle_ps=driver.FINE_SETTLE_PS):
    """tap 1 stepped from fine old to new by the code registers, which switch on edge load"""
    pipeline = driver.WordPipeline(plan_model(800), 1, old, code_delay_ps, fine_settle_ps)
    pipeline.set_fine(load * 1250.0 + code_delay_ps, new)
    return pipeline


@pytest.mark.parametrize("old, new, stale, mixed, fresh", [(54, 55, 0x00, 0x01, 0xFF), (55, 54, 0xFF, 0xFE, 0x00)])
def test_first_voted_word_after_a_change_is_all_new(old, new, stale, mixed, fresh):
    # fine 54 reads early and 55 late, 5.9 ps a segment apart. The code
    # registers switch on edge 20, the ctl_clk fall, three edges after a load.
    # The next word, loaded on edge 25, holds one decision of the new code (the
    # newest) and seven of the old; the one after, on edge 33, is all new, and
    # it is the word that the logic votes on.
    pipeline = stepped_pipeline(old, new)
    change = 20
    first = change - driver.CODE_PHASE + driver.LOAD_PHASE + driver.LOGIC_DIVIDE * (driver.UPDATE_CYCLES - 1)
    assert first == 33
    assert pipeline.word(first - 2 * driver.LOGIC_DIVIDE) == stale
    assert pipeline.word(first - driver.LOGIC_DIVIDE) == mixed
    assert pipeline.word(first) == fresh


@pytest.mark.parametrize("delay_ps, word", [(0.0, 0x3F), (920.0, 0x1F), (2000.0, 0x0F)])
def test_code_delay_moves_the_first_new_decision(delay_ps, word):
    # Edge 20 enters the segments 0, 310, 620 and 930 ps after its receiver
    # edge, so a 920 ps delay puts segment 4 alone on the new code (1245.9 ps,
    # early), and 2000 ps leaves edge 21 the same way.
    assert stepped_pipeline(54, 55, code_delay_ps=delay_ps, fine_settle_ps=0).word(28) == word


def test_segment_settles_to_the_new_code():
    # tap 1: fine 0 is 235 ps and fine 63 is 410 ps, and one time constant after
    # the change 1/e of the step is left
    pipeline = driver.WordPipeline(plan_model(800), 1, 0, fine_settle_ps=1500.0)
    pipeline.set_fine(10000.0, 63)
    assert pipeline.segment_at_ps(9999.0) == pytest.approx(235.0)
    assert pipeline.segment_at_ps(10000.0) == pytest.approx(235.0)
    assert pipeline.segment_at_ps(11500.0) == pytest.approx(410.0 - 175.0 / math.e)
    assert pipeline.segment_at_ps(40000.0) == pytest.approx(410.0, abs=0.01)
    pipeline.set_fine(50000.0, 0)
    assert pipeline.segment_at_ps(51500.0) == pytest.approx(235.0 + 175.0 / math.e)


@pytest.mark.parametrize("delay_ps", [-1.0, math.nan, math.inf])
def test_bad_code_delay_raises(delay_ps):
    with pytest.raises(ValueError):
        driver.WordPipeline(plan_model(800), 1, 54, delay_ps)
    with pytest.raises(ValueError):
        driver.WordPipeline(plan_model(800), 1, 54, fine_settle_ps=delay_ps)


def test_update_cycles_follow_the_skipped_words():
    text = (ROOT / "rtl" / "dll_ctrl.sv").read_text()
    found = re.findall(r"localparam logic \[1:0\] SKIP_WORDS = 2'd(\d);", text)
    assert len(found) == 1
    assert driver.UPDATE_CYCLES == int(found[0]) + 1


def test_tap_and_fine_change_on_their_own_clocks():
    # the fine code lands after the tap set in the next input cycle
    pipeline = driver.WordPipeline(plan_model(800), 1, 54)
    pipeline.set_tap(1000.0, 2)
    pipeline.set_fine(900.0, 40)
    assert pipeline.codes_at(950.0) == (1, 40)
    assert pipeline.codes_at(1000.0) == (2, 40)
    assert pipeline.codes_at(899.0) == (1, 54)
    with pytest.raises(ValueError):
        pipeline.set_fine(800.0, 41)
    with pytest.raises(ValueError):
        pipeline.set_tap(999.0, 3)


def test_harm_input_packs_h0_in_bit_zero():
    pipeline = constant_master_model(1160.0, 0.46)
    assert pipeline.harm(5) == 0b10
    assert constant_master_model(1160.0, 0.54).harm(5) == 0b01


def test_fixed_bias_sets_the_trim_bits_and_echoes_them():
    text = blocks.fixed_bias({"trim_i_code": 27, "trim_tc_code": 6, "ib_ua": 9.8})
    levels = dict(line.split()[1:5:3] for line in text.splitlines() if line.startswith(("vti", "vtt")))
    assert levels == {"ti0": "{vdd*1}", "ti1": "{vdd*1}", "ti2": "{vdd*0}", "ti3": "{vdd*1}", "ti4": "{vdd*1}",
                      "tt0": "{vdd*0}", "tt1": "{vdd*1}", "tt2": "{vdd*1}", "tt3": "{vdd*0}"}
    echoed = blocks.parse_bias(text.replace("$&bias_ib_ua", "9.8").replace('echo "', "").replace('"', ""))
    assert (echoed["trim_i_code"], echoed["trim_tc_code"]) == (27, 6)


def test_fine_monotonic_catches_a_fall_at_the_carry():
    rising = [100.0 + 3 * fine for fine in range(lm.CODES)]
    fallen = list(rising)
    fallen[32] = fallen[31] - 50.0
    assert lm.fine_monotonic({0: rising}) == 1
    assert lm.fine_monotonic({0: fallen}) == 0
    assert lm.fine_monotonic({0: rising, 9: fallen}) == 0
    assert lm.fine_monotonic({9: fallen, 0: rising}) == 0
    flat = list(rising)
    flat[10] = flat[9]
    assert lm.fine_monotonic({0: flat}) == 0


# Settled segment delay

def test_settled_delay_carries_a_geometric_approach_to_its_limit():
    # 500 ps less 40 ps halving each edge: the limit is 500, not the last edge
    delays = [500.0 - 40.0 * 0.5 ** k for k in range(8)]
    assert blocks.settled_delay_ps(delays) == pytest.approx(500.0, abs=1e-6)
    # falling towards 300 ps at a ratio of 0.7
    delays = [300.0 + 20.0 * 0.7 ** k for k in range(8)]
    assert blocks.settled_delay_ps(delays) == pytest.approx(300.0, abs=1e-6)


def test_settled_delay_of_a_steady_line_is_its_last_edge():
    assert blocks.settled_delay_ps([316.0, 316.0, 316.0, 316.0]) == 316.0
    # a small alternation is no approach, and is read as it ends
    assert blocks.settled_delay_ps([316.0, 316.2, 316.0, 316.2]) == 316.2


def test_settled_delay_fails_on_too_few_edges_or_a_line_that_keeps_moving():
    with pytest.raises(lm.MeasureError):
        blocks.settled_delay_ps([316.0, 317.0])
    with pytest.raises(lm.MeasureError):
        blocks.settled_delay_ps([300.0, 310.0, 320.0, 330.0])
    with pytest.raises(lm.MeasureError):
        blocks.settled_delay_ps([300.0, 310.0, 300.0, 310.0])


def test_rising_delays_pair_each_input_edge_with_its_output_edge():
    # 1 ps a sample; the output rises 300 ps and falls 200 ps after its input
    time = [k * 1e-12 for k in range(4000)]
    period = 1250

    def high(k):
        return (k % period) >= period // 2

    start = [1.8 if high(k) else 0.0 for k in range(4000)]
    end = [1.8 if (k >= 300 and high(k - 300) and (k < 200 or high(k - 200))) else 0.0 for k in range(4000)]
    delays = blocks.rising_delays_ps(time, start, end, 0.9)
    assert len(delays) == 3
    assert all(value == pytest.approx(300.0, abs=1.01) for value in delays)
    with pytest.raises(lm.MeasureError):
        blocks.rising_delays_ps(time, start, [0.0] * 4000, 0.9)
    with pytest.raises(lm.MeasureError):
        blocks.rising_delays_ps(time, start, [1.8] * 4000, 0.9)
    # an output that leads its input is no delay
    with pytest.raises(lm.MeasureError):
        blocks.rising_delays_ps(time, end, start, 0.9)


def test_drift_is_added_between_the_codes_where_it_was_measured():
    drift = {0: 1.0, 8: 5.0, 63: 60.0}
    carried = blocks.add_drift({(0, 0): 100.0, (3, 4): 200.0, (1, 63): 300.0}, drift)
    assert carried == {(0, 0): 101.0, (3, 4): pytest.approx(203.0), (1, 63): 360.0}
    with pytest.raises(lm.MeasureError):
        blocks.add_drift({(0, 5): 100.0}, {8: 1.0, 63: 2.0})
    with pytest.raises(lm.MeasureError):
        blocks.add_drift({(0, 5): 100.0}, {})


def test_carried_runs_take_the_first_edge_of_a_settled_run_on_the_same_code(monkeypatch):
    asked = {}

    def segment_runs(run_dir, vdd, name, bias, first=(), settled=()):
        asked.update(first=list(first), settled=list(settled))
        edges = {key: [100.0 + key[1]] for key in first}
        # settled runs that approach 8 ps above their first edge
        edges.update({key: [100.0 + key[1] + 8.0 * (1 - 0.5 ** k) for k in range(10)] for key in settled})
        return edges

    monkeypatch.setattr(blocks, "segment_runs", segment_runs)
    carried = blocks.measure_carried(None, 1.8, [(0, 0), (0, 8), (0, 4), (3, 8)], (0, 8), "seg", {})
    assert asked == {"first": [(0, 4), (3, 8)], "settled": [(0, 0), (0, 8)]}
    assert carried == {key: pytest.approx(108.0 + key[1]) for key in [(0, 0), (0, 8), (0, 4), (3, 8)]}


# Segment and detector decks

@pytest.fixture
def deck_paths(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def control_lines(deck):
    return deck.split(".control\nset num_threads=1\nset wr_singlescale")[1].splitlines()


def test_segment_deck_stops_first_edge_runs_on_their_edge(deck_paths):
    deck = blocks.segment_deck([(3, 50)], [(0, 8)], 1.8, "seg", trims={"trim_i_code": 16, "trim_tc_code": 8})
    lines = control_lines(deck)
    first = lines[lines.index("alter vsel3 dc=1.8"):lines.index("wrdata seg_3_50.txt v(in) v(out)")]
    assert [line for line in first if not line.startswith("alter")] == [
        "stop when v(out) < 0.18", "tran 5p 3.0n", "delete all", "stop when v(out) > 0.9", "resume", "delete all"]
    settled = lines[lines.index("wrdata seg_3_50.txt v(in) v(out)") + 1:lines.index("wrdata seg_0_8.txt v(in) v(out)")]
    assert [line for line in settled if not line.startswith("alter")] == ["destroy all", "tran 5p 12.6n"]
    assert "option klu" in lines and "save v(in) v(out)" in lines
    with pytest.raises(ValueError):
        blocks.segment_runs(None, 1.8, "seg", {}, first=[(0, 8)], settled=[(0, 8)])


STOP_REPORTS = """Note: Dynamic gmin stepping completed
1 : condition met: stop  when v(out) < 0.18
doAnalyses: Too many iterations without convergence

tran simulation interrupted
2 : condition met: stop  when v(out) > 1.62
doAnalyses: pause requested

simulation interrupted
"""


def test_a_pause_reported_with_the_operating_points_message_is_no_failure():
    assert spice.log_failure(STOP_REPORTS, may_stop=True) is None
    assert spice.log_failure(STOP_REPORTS) is not None
    # the same message away from a met condition is a failed run
    assert spice.log_failure(STOP_REPORTS + "doAnalyses: Too many iterations without convergence\n",
                             may_stop=True) is not None
    assert spice.log_failure(STOP_REPORTS + "tran simulation(s) aborted\n", may_stop=True) is not None


def skews_in_run_order(deck):
    return [float(re.search(r"\[ 0 1\.8 (\S+)n", line).group(1)) * 1000 - 500
            for line in control_lines(deck) if line.startswith("alter @vclk")]


def test_detector_deck_holds_the_ends_and_every_halving(deck_paths):
    deck = blocks.detector_deck("detector", 1.8)
    skews = skews_in_run_order(deck)
    assert skews[:3] == pytest.approx([-40.0, 40.0, 0.0])
    # late at 0 ps goes down to -20 ps first, depth first
    assert skews[3:8] == pytest.approx([-20.0, -30.0, -35.0, -37.5, -38.75])
    assert len(skews) == 2 + 63 and len(set(skews)) == 65
    assert sorted(skews) == pytest.approx([-40.0 + 1.25 * step for step in range(65)])
    # a bare '>' in a control line is a redirection
    assert not [line for line in control_lines(deck) if ">" in line and not line.startswith("stop")]
    assert "let decision = v(w0)[length(v(w0)) - 1] gt 0.9" in control_lines(deck)


def test_detector_run_ends_on_its_first_load_after_the_fill(deck_paths):
    deck = blocks.detector_deck("detector", 1.8)
    lines = control_lines(deck)
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata detector_")]
    assert len(writes) == 65
    for index in writes:
        assert lines[index - 12:index] == ["stop when v(elapsed) > 12.5", "tran 8p 30.5000n", "delete all",
                                           "stop when v(load) < 0.9", "resume", "delete all",
                                           "stop when v(load) > 0.9", "resume", "delete all",
                                           "stop when v(load) < 0.9", "resume", "delete all"]
    assert "velapsed elapsed 0 pwl(0 0 1u 1000)" in deck.splitlines()


def write_word(path, late, vdd=1.8):
    wave = word_wave([vdd if late else 0.0] * 8, [5.0, 15.0, 25.0], vdd)
    names = ["time", "v(load)"] + [f"v(w{k})" for k in range(8)]
    rows = [" ".join(f"{wave[name][i]:.6e}" for name in names) for i in range(len(wave["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def fake_offset_deck(monkeypatch, flip_ps, wrong_step=None, extra=False):
    def run_ngspice(run_dir, name, text, may_stop=False):
        def run(step):
            late = blocks.offset_skew_ps(step) > flip_ps
            write_word(run_dir / f"{name}_{step}.txt", late)
            return late != (step == wrong_step)

        run(0)
        run(blocks.OFFSET_POINTS)
        low, high = 0, blocks.OFFSET_POINTS
        for _ in range(blocks.OFFSET_STEPS):
            middle = (low + high) // 2
            low, high = (low, middle) if run(middle) else (middle, high)
        if extra:
            write_word(run_dir / f"{name}_1.txt", False)
        return ""

    monkeypatch.setattr(blocks, "run_ngspice", run_ngspice)


def test_offset_from_one_deck_known_answer(monkeypatch, tmp_path, deck_paths):
    fake_offset_deck(monkeypatch, 1.9)
    # the flip lies between 1.25 and 2.5 ps
    assert blocks.measure_offset(tmp_path, 1.8) == pytest.approx(1.875)
    fake_offset_deck(monkeypatch, -13.0)
    assert blocks.measure_offset(tmp_path, 1.8) == pytest.approx(-13.125)


@pytest.mark.parametrize("wrong_step, extra", [(32, False), (None, True)])
def test_offset_deck_that_left_the_search_fails(monkeypatch, tmp_path, deck_paths, wrong_step, extra):
    # the deck branched on a decision that the word then contradicts, or ran a point the search never reads
    fake_offset_deck(monkeypatch, 1.9, wrong_step, extra)
    with pytest.raises(lm.MeasureError):
        blocks.measure_offset(tmp_path, 1.8)
