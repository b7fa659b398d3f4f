import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402
import macrostrobe  # noqa: E402
import spice  # noqa: E402
import transistor_loop as tl  # noqa: E402


def per_cycle(codes, start=0.0, cycle=10.0):
    return [(start + index * cycle, code) for index, code in enumerate(codes)]


def step_codes(start, lock, update=3, tail=4):
    """Codes once a logic cycle from a preset above the lock: down one code an
    update to one below the lock, then a dither between it and the lock."""
    codes = [start] * update
    for code in range(start - 1, lock - 2, -1):
        codes += [code] * update
    for index in range(tail):
        codes += [lock if index % 2 == 0 else lock - 1] * update
    return codes


def lagged(codes, cycles):
    return codes[:1] * cycles + codes[:-cycles]


# Agreement over the approach from the step

def test_agreement_identical_runs():
    run = per_cycle(step_codes(46, 41))
    assert tl.agreement(run, run, 5) == (0.0, 0)


def test_one_code_lag_at_offset_five_is_twenty_percent():
    model = step_codes(46, 41)
    late = per_cycle(lagged(model, 3))
    assert tl.agreement(per_cycle(model), late, 5) == (pytest.approx(20.0), 0)
    assert tl.agreement(late, per_cycle(model), 5) == (pytest.approx(20.0), 0)
    assert tl.step_problems(per_cycle(model), late, 46, 41) == []


def test_two_code_lag_is_forty_percent():
    model = step_codes(46, 41)
    late = per_cycle(lagged(model, 6))
    assert tl.agreement(per_cycle(model), late, 5)[0] == pytest.approx(40.0)
    assert tl.agreement(late, per_cycle(model), 5)[0] == pytest.approx(40.0)


def test_agreement_divides_by_the_offset_applied():
    model = step_codes(46, 41)
    late = per_cycle(lagged(model, 3))
    assert tl.agreement(per_cycle(model), late, 10)[0] == pytest.approx(10.0)
    for bad in (0, -5, 5.0, True):
        with pytest.raises(tl.MeasureError):
            tl.agreement(per_cycle(model), late, bad)


def test_lock_codes_two_apart():
    model = per_cycle(step_codes(46, 41))
    lower = per_cycle(step_codes(46, 39))
    share, difference = tl.agreement(model, lower, 5)
    assert difference == 2
    assert tl.agreement(lower, model, 5)[1] == 2
    assert share == pytest.approx(0.0)


def test_runs_moving_apart_in_opposite_directions_fail():
    model = per_cycle(step_codes(46, 41))
    away = per_cycle([46] * 3 + [47] * 3 + [48] * 3 + [47] * 3 + [46] * 3)
    problems = tl.step_problems(model, away, 46, 41)
    assert len(problems) == 1 and "transistor" in problems[0] and "away" in problems[0]
    assert tl.agreement(model, away, 5)[0] >= 40.0
    assert "model" in tl.step_problems(away, model, 46, 41)[0]
    # both away, and one that never moves
    assert len(tl.step_problems(away, away, 46, 41)) == 2
    assert "never moved" in tl.step_problems(model, per_cycle([46] * 12), 46, 41)[0]


def test_a_run_from_below_must_first_move_up():
    rising = per_cycle([36] * 3 + [37] * 3 + [38] * 3)
    assert tl.step_problems(rising, rising, 36, 41) == []
    falling = per_cycle([36] * 3 + [35] * 3 + [36] * 3)
    assert tl.step_problems(rising, falling, 36, 41)


def test_a_run_that_never_reverses_fails():
    model = per_cycle(step_codes(46, 41))
    with pytest.raises(tl.MeasureError):
        tl.agreement(model, per_cycle(list(range(46, 30, -1))), 5)


@pytest.mark.parametrize("garble", ["empty", "nan", "code", "text", "order", "flag"])
def test_agreement_garbled_raises(garble):
    trajectory = per_cycle(step_codes(46, 41))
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
        bad[5] = (bad[5][0], True)
    with pytest.raises(tl.MeasureError):
        tl.agreement(trajectory, bad, 5)
    with pytest.raises(tl.MeasureError):
        tl.step_problems(trajectory, bad, 46, 41)


# Checks on the saved waveform

def square(period, count, start=0.0, high=1.8, points=8):
    """(times, levels) of count square pulses, rising at start + k * period."""
    times, levels = [], []
    for k in range(count):
        for index in range(points):
            moment = start + k * period + index * period / points
            times.append(moment)
            levels.append(high if index < points // 2 else 0.0)
    return times, levels


def test_counts_between_known_answer():
    ticks = [float(k) for k in range(40)]
    marks = [0.5, 8.5, 16.5, 24.5]
    assert tl.counts_between(ticks, marks) == [8, 8, 8]
    assert tl.counts_between(ticks, list(reversed(marks))) == [8, 8, 8]
    assert tl.every_interval_holds([8, 8, 8], 8, 3)
    assert not tl.every_interval_holds([8, 8], 8, 3)
    assert not tl.every_interval_holds([8, 16, 8], 8, 3)


def test_a_missing_ctl_clk_fails():
    input_times, input_levels = square(1.25, 64)
    control_times, control_levels = square(10.0, 8, start=0.3)
    # the fourth ctl_clk pulse never comes
    control_levels = [0.0 if 30.3 <= t < 40.3 else level for t, level in zip(control_times, control_levels)]
    wave = {"time": [t * 1e-9 for t in input_times], "v(pad)": input_levels,
            "v(ctl_clk)": [control_levels[min(range(len(control_times)), key=lambda i: abs(control_times[i] - t))]
                           for t in input_times]}
    counts = tl.counts_between(tl.edge_times(wave, "v(pad)", 1.8), tl.edge_times(wave, "v(ctl_clk)", 1.8))
    assert 16 in counts and not tl.every_interval_holds(counts, 8, 3)


def test_a_short_word_fails():
    ticks = [0.6 + k * 1.25 for k in range(48)]
    ticks.remove(ticks[20])
    loads = [0.1 + k * 10.0 for k in range(6)]
    counts = tl.counts_between(ticks, loads)
    assert counts == [8, 8, 7, 8, 8]
    assert not tl.every_interval_holds(counts, 8, 4)


def test_edge_times_needs_the_saved_signal():
    with pytest.raises(tl.MeasureError):
        tl.edge_times({"time": [0.0, 1.0]}, "v(ctl_clk)", 1.8)


# Code trace of the logic

TRACE = """TRACE 0 noise
CYCLE 0 10730 tap_sel=0000000010 fine=46 slave=46 locked=0 range=0
CYCLE 1 20730 tap_sel=0000000010 fine=46 slave=46 locked=0 range=0
CYCLE 2 30730 tap_sel=0000000010 fine=45 slave=46 locked=1 range=0
"""


def test_parse_cycles_known_answer():
    records = tl.parse_cycles(TRACE)
    assert [r["fine"] for r in records] == [46, 46, 45]
    assert [r["slave"] for r in records] == [46, 46, 46]
    assert records[0]["tap"] == 1 and records[2]["locked"] == 1
    assert records[1]["time_ns"] == pytest.approx(20.73)
    assert tl.cycle_trajectory(records, "fine", 1250.0) == [(0.0, 46), (10.0, 46), (20.0, 45)]


@pytest.mark.parametrize("change", [
    ("CYCLE 1 20730", "CYCLE 3 20730"),
    ("tap_sel=0000000010 fine=45", "tap_sel=0000000110 fine=45"),
    ("fine=45", "fine=64"),
])
def test_parse_cycles_garbled_fails(change):
    with pytest.raises(tl.MeasureError):
        tl.parse_cycles(TRACE.replace(*change))


def test_parse_cycles_without_trace_fails():
    with pytest.raises(tl.MeasureError):
        tl.parse_cycles("TRACE 0 tap_sel=0000000001 fine=0 locked=0 range=0\n")


def records_of(locked, fine=None, cycle_ns=10.0):
    fine = fine or [41] * len(locked)
    return [{"cycle": k, "time_ns": k * cycle_ns, "fine": code, "slave": code, "locked": flag}
            for k, (flag, code) in enumerate(zip(locked, fine))]


def test_held_lock_needs_one_update_after_the_rise():
    assert tl.held_lock(records_of([0, 0, 1, 1, 1, 1]), 3) == pytest.approx(20.0)
    assert tl.held_lock(records_of([0, 0, 0, 1, 1, 1]), 3) is None
    assert tl.held_lock(records_of([0, 1, 1, 1, 1, 0]), 3) is None
    assert tl.held_lock(records_of([0, 1, 0, 1, 1, 1, 1]), 3) == pytest.approx(30.0)
    assert tl.held_lock(records_of([0] * 6), 3) is None


def test_locked_since_garbled_fails():
    with pytest.raises(tl.MeasureError):
        tl.locked_since_ns([(0.0, "x")])


def test_dither_known_answer():
    records = records_of([0, 0, 1, 1, 1, 1], fine=[46, 44, 41, 40, 41, 42])
    assert tl.dither_codes(records, 20.0) == 2
    assert tl.dither_codes(records, 30.0, "slave") == 2
    assert tl.dither_codes(records, 50.0) == 0
    with pytest.raises(tl.MeasureError):
        tl.dither_codes(records, 60.0)


# Quarter error and power

def test_quarter_error_both_orders():
    period = 1250.0
    samples = [(100.0, 310.0, True), (110.0, 330.0, False)]
    assert tl.quarter_error_ps(samples, period, 0.0) == pytest.approx(17.5)
    reordered = [(100.0, 330.0, True), (110.0, 310.0, False)]
    assert tl.quarter_error_ps(reordered, period, 0.0) == pytest.approx(17.5)
    # a short delay counts by its magnitude
    assert tl.quarter_error_ps([(100.0, 290.0, False), (110.0, 313.0, True)], period, 0.0) == pytest.approx(22.5)


def test_quarter_error_needs_both_edges():
    with pytest.raises(tl.MeasureError):
        tl.quarter_error_ps([(100.0, 313.0, True), (110.0, 313.0, True)], 1250.0, 0.0)
    # the falling edge lies before the window
    with pytest.raises(tl.MeasureError):
        tl.quarter_error_ps([(50.0, 350.0, False), (100.0, 313.0, True)], 1250.0, 80.0)


def test_quarter_error_window_and_garble():
    samples = [(50.0, 400.0, True), (100.0, 314.0, True), (101.0, 311.0, False)]
    assert tl.quarter_error_ps(samples, 1250.0, 80.0) == pytest.approx(1.5)
    with pytest.raises(tl.MeasureError):
        tl.quarter_error_ps(samples, 1250.0, 200.0)
    for bad in ([(100.0, math.nan, True)], [(100.0, 313.0)], [(100.0, 313.0, "rising")]):
        with pytest.raises(tl.MeasureError):
            tl.quarter_error_ps(bad + [(101.0, 311.0, False)], 1250.0, 0.0)


def test_edge_error_range_per_edge():
    samples = [(100.0, 310.0, True), (101.0, 330.0, False), (102.0, 316.0, True), (103.0, 325.0, False)]
    assert tl.edge_error_range_ps(samples, 1250.0, 0.0, True) == (pytest.approx(-2.5), pytest.approx(3.5))
    assert tl.edge_error_range_ps(samples, 1250.0, 0.0, False) == (pytest.approx(12.5), pytest.approx(17.5))
    with pytest.raises(tl.MeasureError):
        tl.edge_error_range_ps(samples, 1250.0, 200.0, True)


def test_power_known_answer_and_sign():
    current = [(t, 3e-3) for t in (100.0, 200.0, 300.0)]
    assert tl.power_mw(current, 1.8, 0.0) == pytest.approx(5.4)
    ramp = [(100.0, 0.0), (200.0, 4e-3)]
    assert tl.power_mw(ramp, 1.8, 0.0) == pytest.approx(3.6)
    with pytest.raises(tl.MeasureError):
        tl.power_mw([(t, -3e-3) for t in (100.0, 200.0)], 1.8, 0.0)
    with pytest.raises(tl.MeasureError):
        tl.power_mw(current, 1.8, 250.0)


def supply_wave(amps):
    """Saved currents of the block supplies, each block drawing its own steady current after 10 ns."""
    times = [k * 1e-9 for k in range(21)]
    wave = {"time": times}
    for block, net in tl.SUPPLIES.items():
        # ngspice gives a source's current into its positive node, so a drawn current reads negative
        wave[f"i(v{net})"] = [-(5 * amps[block] if t < 10e-9 else amps[block]) for t in times]
    return wave


def test_block_power_known_answer():
    amps = {block: (index + 1) * 1e-4 for index, block in enumerate(tl.SUPPLIES)}
    powers = tl.block_power_mw(tl.supply_currents(supply_wave(amps)), 1.8, 10.0)
    assert list(powers) == list(tl.SUPPLIES)
    assert powers["rx"] == pytest.approx(0.18)
    assert powers["drivers"] == pytest.approx(1.8 * len(tl.SUPPLIES) * 1e-4 * 1e3)
    assert sum(powers.values()) == pytest.approx(1.8 * sum(amps.values()) * 1e3)
    # the window leaves out the first 10 ns, which draw five times as much
    assert tl.block_power_mw(tl.supply_currents(supply_wave(amps)), 1.8, 0.0)["rx"] > 0.18


def test_block_power_missing_or_reversed_supply_fails():
    amps = {block: 1e-4 for block in tl.SUPPLIES}
    wave = supply_wave(amps)
    del wave["i(vvdd_pd)"]
    with pytest.raises(tl.MeasureError):
        tl.supply_currents(wave)
    currents = tl.supply_currents(supply_wave(amps))
    del currents["iref"]
    with pytest.raises(tl.MeasureError):
        tl.block_power_mw(currents, 1.8, 0.0)
    wave = supply_wave(amps)
    wave["i(vvdd_harm)"] = [-value for value in wave["i(vvdd_harm)"]]
    with pytest.raises(tl.MeasureError):
        tl.block_power_mw(tl.supply_currents(wave), 1.8, 0.0)


def level_wave(levels_by_node, step_ns=1.0):
    length = len(next(iter(levels_by_node.values())))
    wave = {"time": [k * step_ns * 1e-9 for k in range(length)]}
    wave.update(levels_by_node)
    return wave


def test_bias_settle_known_answer():
    steady = [0.55] * 10
    # ib3 reaches 0.5478 V (within 1% of 0.55 V) at 4 ns, ib5 comes within 1% only at 7 ns
    slow = {f"v(xdut.ib{k})": list(steady) for k in range(1, 6)}
    slow["v(xdut.ib3)"] = [0.40, 0.45, 0.50, 0.54, 0.5478] + [0.55] * 5
    assert tl.bias_settle_ns(level_wave(slow)) == pytest.approx(4.0)
    slow["v(xdut.ib5)"] = [0.60] * 6 + [0.556, 0.55, 0.55, 0.55]
    assert tl.bias_settle_ns(level_wave(slow)) == pytest.approx(7.0)
    slow["v(xdut.ib1)"], slow["v(xdut.ib5)"] = slow["v(xdut.ib5)"], slow["v(xdut.ib1)"]
    assert tl.bias_settle_ns(level_wave(slow)) == pytest.approx(7.0)
    assert tl.bias_settle_ns(level_wave({f"v(xdut.ib{k})": list(steady) for k in range(1, 6)})) == 0.0


def test_bias_settle_bad_input_raises():
    lines = {f"v(xdut.ib{k})": [0.55] * 10 for k in range(1, 5)}
    with pytest.raises(tl.MeasureError):
        tl.bias_settle_ns(level_wave(lines))
    lines["v(xdut.ib5)"] = [0.0] * 10
    with pytest.raises(tl.MeasureError):
        tl.bias_settle_ns(level_wave(lines))
    lines["v(xdut.ib5)"] = [0.55] * 9 + [0.60]
    with pytest.raises(tl.MeasureError):
        tl.bias_settle_ns(level_wave(lines))


def test_slave_delays_from_the_slave_input():
    time = [k * 10e-12 for k in range(400)]
    start = [1.8 if 50 <= k < 200 else 0.0 for k in range(400)]
    end = [1.8 if 81 <= k < 235 else 0.0 for k in range(400)]
    delays = tl.slave_delays({"time": time, "v(xdut.slave_in)": start, "v(xdut.slave)": end}, 1.8)
    assert delays == [(pytest.approx(0.495), pytest.approx(310.0), True),
                      (pytest.approx(1.995), pytest.approx(350.0), False)]
    with pytest.raises(tl.MeasureError):
        tl.slave_delays({"time": time, "v(xdut.clk)": start, "v(xdut.slave)": end}, 1.8)


def test_logic_power_parse():
    assert tl.parse_logic_power("cells = 512\nlogic_power_mw = 0.8123\n") == pytest.approx(0.8123)
    for text in ("", "logic_power_mw = x\n", "logic_power_mw = 1\nlogic_power_mw = 2\n", "logic_power_mw = -1\n",
                 "logic_power_mw = nan\n"):
        with pytest.raises(tl.MeasureError):
            tl.parse_logic_power(text)


# Deck and harness

HARNESS_HEAD = """module loop_harness #(parameter int PRESET_TAP = 0) (
    input  logic       ctl_clk,
    input  logic [7:0] word,
    input  logic [1:0] harm,
    output logic [9:0] tap_sel,
    output logic [5:0] fine,
    output logic [5:0] slave_fine,
    output logic       iref_en,
    output logic [4:0] trim_i,
    output logic [3:0] trim_tc,
    output logic       locked,
    output logic       out_of_range,
    output logic       done
);
"""


def test_harness_ports_in_declared_order():
    inputs, outputs = tl.harness_ports(HARNESS_HEAD)
    assert inputs == ["dctl"] + [f"dw{k}" for k in range(7, -1, -1)] + ["dh1", "dh0"]
    assert outputs[:3] == ["dtap9", "dtap8", "dtap7"] and outputs[-3:] == ["dlocked", "drange", "ddone"]
    assert outputs[16:22] == [f"dscode{k}" for k in range(5, -1, -1)]
    swapped = HARNESS_HEAD.replace("input  logic [7:0] word,\n    input  logic [1:0] harm,",
                                   "input  logic [1:0] harm,\n    input  logic [7:0] word,")
    assert tl.harness_ports(swapped)[0][:3] == ["dctl", "dh1", "dh0"]


def test_the_committed_harness_matches_the_bridges():
    tl.harness_ports(tl.HARNESS.read_text())


@pytest.mark.parametrize("change", [
    ("input  logic [1:0] harm,\n", ""),
    ("input  logic [1:0] harm", "input  logic [2:0] harm"),
    ("output logic       locked", "output logic       lock_flag"),
    ("    output logic [5:0] slave_fine,\n", ""),
])
def test_harness_ports_mismatch_raises(change):
    with pytest.raises(tl.MeasureError):
        tl.harness_ports(HARNESS_HEAD.replace(*change))


def test_reset_levels_hold_the_preset_codes():
    lines = tl.reset_levels(1.8, 19, 7, 2, 45).splitlines()
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert levels["xdut.enb"] == "1.8" and levels["xdut.sel2"] == "1.8" and levels["xdut.sel0"] == "0"
    # 45 is 101101, bit 0 first, on the master's and the slave's lines and in every register
    for prefix in ("xdut.d", "xdut.sd", "xdut.fa", "xdut.fe"):
        assert [levels[f"{prefix}{k}"] for k in range(6)] == ["1.8", "0", "1.8", "1.8", "0", "1.8"]
    # trim 19 is 10011 and 7 is 0111, bit 0 first
    assert [levels[f"xdut.tib{k}"] for k in range(5)] == ["1.8", "1.8", "0", "0", "1.8"]
    assert [levels[f"xdut.ttb{k}"] for k in range(4)] == ["1.8", "1.8", "1.8", "0"]
    assert all(node.startswith("xdut.") for node in levels)
    assert len(levels) == 1 + 10 + 6 + 6 + 30 + 5 + 4
    with pytest.raises(tl.MeasureError):
        tl.reset_levels(1.8, 19, 7, 10, 45)


def deck_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    return {"trim_i_code": 19, "trim_tc_code": 7, "ib_ua": 10.0}


def test_loop_deck_supplies_and_bridges(monkeypatch):
    bias = deck_env(monkeypatch)
    deck = tl.loop_deck(1.8, 1250.0, 700.0, bias, HARNESS_HEAD, 1, 46)
    bridge = next(line for line in deck.splitlines() if line.startswith("ain "))
    assert bridge.split("] [")[0].endswith("w0 harm1 harm0")
    out = next(line for line in deck.splitlines() if line.startswith("aout "))
    assert "dscode0" in out and "scode0" in out.split("] [")[1] and out.endswith("done] to_analog")
    assert "dlocked" not in out
    for net in tl.SUPPLIES.values():
        assert f"\nv{net} {net} 0 1.8\n" in deck
    assert "xnear near vdd_obuf 0 sampler_clk_load" in deck and "macrostrobe_core" in deck
    assert ".ic v(xdut.tib0)=1.8" in deck and ".ic v(xdut.tib2)=0" in deck
    assert ".ic v(xdut.sel1)=1.8" in deck and ".ic v(xdut.sd1)=1.8" in deck and ".ic v(xdut.sd0)=0" in deck
    assert ".ic v(ti" not in deck and ".ic v(tap" not in deck


def test_loop_deck_operating_point_pass_has_no_bypass(monkeypatch):
    bias = deck_env(monkeypatch)
    first = tl.loop_deck(1.8, 1250.0, 700.0, bias, HARNESS_HEAD, 1, 46)
    assert "bypass" not in first and "tran 10p 10p 0 10p" in first and ".ic v(a)" not in first
    assert "stop when" not in first
    second = tl.loop_deck(1.8, 1250.0, 700.0, bias, HARNESS_HEAD, 1, 46, {"xdut.ib1": 0.5907, "a": 1.25})
    assert "bypass=1" in second and "tran 10p 700.000n" in second
    assert "stop when v(done) > 0.9\ntran" in second
    assert ".ic v(xdut.ib1)=0.5907" in second and ".ic v(a)=1.25" in second
    assert "i(vvdd_iref)" in second and "v(xdut.xpd.dck)" in second


def test_most_stop_time():
    # the release and the force, then thirteen updates of three logic cycles of 10 ns
    assert tl.UPDATE_CYCLES == 3
    assert tl.most_stop_ns(1250.0) == pytest.approx((4 + 13 * 3) * 10.0)


STOPPED_LOG = """ 1 : condition met: stop  when v(done) > 0.9
doAnalyses: pause requested

tran simulation interrupted
"""


def test_a_run_stopped_on_its_condition_is_no_failure():
    assert spice.log_failure(STOPPED_LOG, may_stop=True) is None
    # ngspice closes up the count's space from the tenth check on
    assert spice.log_failure(STOPPED_LOG.replace(" 1 :", "27:"), may_stop=True) is None
    assert spice.log_failure(STOPPED_LOG) is not None
    interrupted = STOPPED_LOG.replace(" 1 : condition met: stop  when v(done) > 0.9\n", "")
    assert spice.log_failure(interrupted, may_stop=True) is not None
    assert spice.log_failure(STOPPED_LOG + "Error: no such vector\n", may_stop=True) is not None


OP_RAW = """Title: * op
Plotname: Transient Analysis
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xdut.ib1)\tvoltage
\t3\tv(xdut.enb)\tvoltage
\t4\tv(xdut.xm1#dbody)\tvoltage
\t5\tv(na)\tvoltage
\t6\ti(vdd)\tcurrent
Values:
 0\t0.0e+00
\t1.8e+00
\t5.9e-01
\t1.8e+00
\t3.0e-01
\t1.2e+00
\t-9.0e-03
 1\t1.0e-12
\t1.8e+00
\t5.0e-01
\t1.8e+00
\t3.0e-01
\t1.1e+00
\t-9.0e-03
"""


def test_read_operating_point_known_values(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(OP_RAW)
    found = spice.read_operating_point(path, held=["xdut.enb"])
    assert found == {"xdut.ib1": pytest.approx(0.59), "na": pytest.approx(1.2)}


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t5.9e-01\n", "\tx\n"),
    ("\t1.2e+00\n", ""),
    ("\t5.9e-01\n", "\tnan\n"),
    ("Variables:\n", "Vars:\n"),
])
def test_read_operating_point_garbled_fails(tmp_path, change):
    path = tmp_path / "op.raw"
    path.write_text(OP_RAW.replace(*change))
    with pytest.raises(tl.MeasureError):
        spice.read_operating_point(path)


def test_read_operating_point_missing_fails(tmp_path):
    with pytest.raises(tl.MeasureError):
        spice.read_operating_point(tmp_path / "op.raw")


# Lock search of the loop bench

def fake_segment(tap, fine):
    return 190.0 + 45.0 * tap + 25.0 * 72 / (72 - fine)


def fake_runs(monkeypatch, segment, settled_runs=None):
    """Segment runs replaced by a delay curve, with no settling, recording the settled runs."""
    def measure_carried(run_dir, vdd, runs, codes, name, bias):
        return {key: segment(*key) for key in runs}

    def measure_settled(run_dir, vdd, runs, name, bias):
        if settled_runs is not None:
            settled_runs.append(list(runs))
        return {key: segment(*key) for key in runs}

    monkeypatch.setattr(macrostrobe, "measure_carried", measure_carried)
    monkeypatch.setattr(macrostrobe, "measure_settled", measure_settled)


def whole_table_lock(segment, period, offset):
    tables = {t: [segment(t, fine) for fine in range(loop_model.CODES)] for t in range(loop_model.TAPS)}
    whole = loop_model.LoopModel([segment(t, loop_model.WALK_FINE) for t in range(loop_model.TAPS)],
                                 tables, period, offset, required_taps=())
    tap = loop_model.fine_search_tap(whole)
    return tap, loop_model.tracking_lock_code(whole, tap)


@pytest.mark.parametrize("rate_mhz, offset", [(800, 0.0), (800, 30.0), (700, 0.0), (900, -20.0)])
def test_lock_search_finds_the_lock_code_of_the_whole_table(monkeypatch, rate_mhz, offset):
    decks = []
    fake_runs(monkeypatch, fake_segment, decks)
    period = loop_model.period_ps(rate_mhz)
    tap_ps, points, tap, lock = macrostrobe.lock_search(None, 1.8, {}, period, offset, 3, 8)

    assert (tap, lock) == whole_table_lock(fake_segment, period, offset)
    assert tap_ps == [fake_segment(t, loop_model.WALK_FINE) for t in range(loop_model.TAPS)]
    assert all(points[key] == fake_segment(*key) for key in points)
    # a landing point at most, then the window about an exact guess, with no halving left
    window = {(tap, fine) for fine in range(max(lock - 3, 0), min(lock + 8, loop_model.CODES))}
    assert window <= set(points)
    assert len(decks) <= 2 and sum(map(len, decks)) <= 1 + len(window)


@pytest.mark.parametrize("rate_mhz", [533, 650, 800, 950])
def test_lock_search_after_a_poor_guess_still_finds_the_lock_code(monkeypatch, rate_mhz):
    # a curve far from the starved stage's hyperbola, so the guess misses and the halving has work to do
    def segment(tap, fine):
        return 180.0 + 60.0 * tap + 0.05 * fine ** 2 + (12.0 if fine > 40 else 0.0)

    decks = []
    fake_runs(monkeypatch, segment, decks)
    period = loop_model.period_ps(rate_mhz)
    tap_ps, points, tap, lock = macrostrobe.lock_search(None, 1.8, {}, period, 0.0, 3, 8)
    assert (tap, lock) == whole_table_lock(segment, period, 0.0)
    assert {(tap, fine) for fine in range(max(lock - 3, 0), min(lock + 8, loop_model.CODES))} <= set(points)


def test_lock_search_on_the_lower_tap_past_one_and_a_half_periods(monkeypatch):
    # a coarse step larger than the walk code's fine part: (tap 1, fine 0) reads
    # late, so the codes above the walk code at tap 0 are searched, and code 63
    # puts the master past 1.5 T, where it reads early
    def segment(tap, fine):
        return 230.0 + 100.0 * tap + 25.2 * fine / (68 - fine)

    fake_runs(monkeypatch, segment)
    tap_ps, points, tap, lock = macrostrobe.lock_search(None, 1.8, {}, 1250.0, 0.0)
    model = loop_model.LoopModel(tap_ps, {0: [segment(0, fine) for fine in range(64)]}, 1250.0, 0.0,
                                 required_taps=())
    assert not model.decision(0, 63) and model.decision(1, 0)
    assert tap == 0 and lock == loop_model.tracking_lock_code(model, 0) == 53
    assert (0, 63) not in points or points[0, 63] == segment(0, 63)


def test_lock_search_without_crossing_fails(monkeypatch):
    fake_runs(monkeypatch, lambda tap, fine: 100.0)
    with pytest.raises(loop_model.MeasureError):
        macrostrobe.lock_search(None, 1.8, {}, 1250.0, 0.0)


def test_hyperbola_through_three_points_known_answer():
    curve = loop_model.hyperbola_through([(code, fake_segment(0, code)) for code in (0, 25, 50)])
    assert curve(37) == pytest.approx(fake_segment(0, 37))
    assert curve(10) == pytest.approx(fake_segment(0, 10))
    # straight, falling or bending the wrong way: no curve of that kind
    assert loop_model.hyperbola_through([(0, 1.0), (1, 2.0), (2, 3.0)]) is None
    assert loop_model.hyperbola_through([(0, 3.0), (1, 2.0), (2, 1.0)]) is None
    assert loop_model.hyperbola_through([(0, 1.0), (1, 3.0), (2, 4.0)]) is None


def test_guess_from_the_walk_points_of_a_starved_stage_is_exact():
    points = {key: fake_segment(*key) for key in loop_model.walk_points()}
    tap_ps = [fake_segment(t, loop_model.WALK_FINE) for t in range(loop_model.TAPS)]
    model = loop_model.LoopModel(tap_ps, {}, 1250.0, 0.0, required_taps=(), points=points)
    for tap, fine in [(0, 10), (1, 34), (4, 50), (6, 60)]:
        assert loop_model.guessed_segment_ps(model, tap, fine) == pytest.approx(fake_segment(tap, fine))
    tables = {t: [fake_segment(t, fine) for fine in range(64)] for t in range(loop_model.TAPS)}
    whole = loop_model.LoopModel(tap_ps, tables, 1250.0, 0.0, required_taps=())
    assert loop_model.guess_lock_code(model, 1, 0, 50) == loop_model.tracking_lock_code(whole, 1)
    # no late code inside the bracket gives its high end
    assert loop_model.guess_lock_code(model, 0, 0, 5) == 5


def bracket_model(change=None):
    values = {(2, fine): fake_segment(2, fine) for fine in range(64)}
    values.update(change or {})
    return loop_model.LoopModel([fake_segment(t, 50) for t in range(10)], {}, 1250.0, 0.0, required_taps=(),
                                points=values)


def test_tightest_bracket_from_measured_codes():
    model = bracket_model()
    lock = next(fine for fine in range(1, 64) if model.decision(2, fine))
    assert lock == 17
    assert loop_model.tightest_bracket(model, 2, 0, 50, range(lock - 3, lock + 8)) == (lock - 1, lock)
    assert loop_model.tightest_bracket(model, 2, 0, 50, [lock + 2, lock + 5]) == (0, lock + 2)
    assert loop_model.tightest_bracket(model, 2, 0, 50, [lock - 4]) == (lock - 4, 50)
    # codes outside the bracket are not read, and no codes leave it as it was
    assert loop_model.tightest_bracket(model, 2, lock, 50, [lock - 1, lock + 1]) == (lock, lock + 1)
    assert loop_model.tightest_bracket(model, 2, 0, 50, []) == (0, 50)


def test_tightest_bracket_keeps_the_whole_bracket_where_decisions_fall_back():
    model = bracket_model({(2, 19): fake_segment(2, 10)})
    assert loop_model.tightest_bracket(model, 2, 0, 50, range(14, 25)) == (0, 50)


# The model from the preset, in Icarus

def test_model_from_the_preset_steps_down_to_the_lock(tmp_path):
    pytest.importorskip("cocotb_tools")
    tap, start = 1, 46
    points = {(t, fine): fake_segment(t, fine) for t, fine in loop_model.walk_points()}
    points.update({(tap, fine): fake_segment(tap, fine) for fine in range(30, 64)})
    tap_ps = [fake_segment(t, loop_model.WALK_FINE) for t in range(loop_model.TAPS)]
    model = loop_model.LoopModel(tap_ps, {}, 1250.0, 0.0, required_taps=(), points=points)
    lock = next(fine for fine in range(31, 58) if model.decision(tap, fine) and not model.decision(tap, fine - 1))
    start = lock + tl.STEP_OFFSET
    records = tl.run_model_preset(tmp_path, tap_ps, points, 0.0, 800, tap, start, 40)
    assert len(records) == 40 and records[0]["fine"] == start and records[0]["tap"] == tap
    assert [record["cycle"] for record in records] == list(range(40))
    codes = [record["fine"] for record in records]
    assert tl.first_move(codes) == -1 and min(codes) >= lock - 1
    assert all(record["slave"] in range(64) for record in records)
    assert tl.held_lock(records) is not None


def model_bench_on(monkeypatch, tmp_path, fine_ps, tap_ps):
    """Runs the model bench on given tables, with the offset search and the
    model cases replaced by records of their calls."""
    calls = []
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(macrostrobe, "start_run", lambda run_dir, vdd: {"trim_i_code": 16, "trim_tc_code": 8,
                                                                         "ib_ua": 9.8})
    monkeypatch.setattr(macrostrobe, "measure_tables", lambda run_dir, vdd, bias: (tap_ps, fine_ps))

    def offset(run_dir, vdd):
        calls.append("offset")
        raise RuntimeError("the offset search ran")

    monkeypatch.setattr(macrostrobe, "measure_offset", offset)
    return calls


def test_model_bench_stops_after_a_fine_table_that_does_not_rise(monkeypatch, tmp_path, capsys):
    tap_ps = [300.0 + 70 * tap for tap in range(loop_model.TAPS)]
    fine_ps = {tap: [tap_ps[tap] + 5.0 * code for code in range(loop_model.CODES)]
               for tap in loop_model.MEASURED_FINE_TAPS}
    first = loop_model.MEASURED_FINE_TAPS[0]
    fine_ps[first][32] = fine_ps[first][31] - 1.0
    calls = model_bench_on(monkeypatch, tmp_path, fine_ps, tap_ps)
    assert macrostrobe.model_bench(tmp_path) == []
    printed = capsys.readouterr()
    assert "fine_monotonic = 0" in printed.out
    assert "coarse_step_ps = 70" in printed.out
    assert "walk_step_max_frac" not in printed.out and "detector_offset_ps" not in printed.out
    assert "fine table does not rise" in printed.err
    assert calls == []


def test_model_bench_goes_on_after_a_rising_fine_table(monkeypatch, tmp_path, capsys):
    tap_ps = [300.0 + 70 * tap for tap in range(loop_model.TAPS)]
    fine_ps = {tap: [tap_ps[tap] + 5.0 * code for code in range(loop_model.CODES)]
               for tap in loop_model.MEASURED_FINE_TAPS}
    calls = model_bench_on(monkeypatch, tmp_path, fine_ps, tap_ps)
    with pytest.raises(RuntimeError, match="offset search ran"):
        macrostrobe.model_bench(tmp_path)
    assert "fine_monotonic = 1" in capsys.readouterr().out
    assert calls == ["offset"]
