import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402
import transistor_loop as tl  # noqa: E402


def force_case():
    case = json.loads((CASES / "model_force_800.json").read_text())
    return [tuple(entry) for entry in case["trajectory"]]


# Transistor loop figures

def test_agreement_identical_runs():
    trajectory = force_case()
    assert tl.agreement_pct(trajectory, trajectory) == 0.0


@pytest.mark.parametrize("updates, expected", [(1, 6.25), (2, 12.5)])
def test_agreement_shifted_runs(updates, expected):
    trajectory = force_case()
    codes = [fine for _, fine in trajectory]
    late = codes[:1] * (2 * updates) + codes[:-2 * updates]
    shifted = [(time_ns, fine) for (time_ns, _), fine in zip(trajectory, late)]
    assert tl.agreement_pct(trajectory, shifted) == pytest.approx(expected)
    assert tl.agreement_pct(shifted, trajectory) == pytest.approx(expected)


def test_agreement_one_code_above():
    trajectory = force_case()
    above = [(time_ns, fine + 1) for time_ns, fine in trajectory]
    assert tl.agreement_pct(trajectory, above) == pytest.approx(6.25)


def test_agreement_lock_codes_two_apart():
    trajectory = force_case()
    above = [(time_ns, fine + 2) for time_ns, fine in trajectory]
    assert tl.agreement(trajectory, above) == (pytest.approx(12.5), 2)
    assert tl.agreement(above, trajectory) == (pytest.approx(12.5), 2)
    assert tl.agreement(trajectory, trajectory)[1] == 0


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
    with pytest.raises(tl.MeasureError):
        tl.agreement_pct(trajectory, bad)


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


def test_power_known_answer_and_sign():
    current = [(t, 3e-3) for t in (100.0, 200.0, 300.0)]
    assert tl.power_mw(current, 1.8, 0.0) == pytest.approx(5.4)
    ramp = [(100.0, 0.0), (200.0, 4e-3)]
    assert tl.power_mw(ramp, 1.8, 0.0) == pytest.approx(3.6)
    with pytest.raises(tl.MeasureError):
        tl.power_mw([(t, -3e-3) for t in (100.0, 200.0)], 1.8, 0.0)
    with pytest.raises(tl.MeasureError):
        tl.power_mw(current, 1.8, 250.0)


def test_locked_window():
    assert tl.locked_since_ns([(0.0, 0), (10.0, 1), (20.0, 1)]) == 10.0
    assert tl.locked_since_ns([(0.0, 0), (10.0, 1), (20.0, 0), (30.0, 1)]) is None
    assert tl.locked_since_ns([(0.0, 0), (10.0, 0)]) is None
    with pytest.raises(tl.MeasureError):
        tl.locked_since_ns([(0.0, "x")])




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


HARNESS_HEAD = """module loop_harness #(parameter int PRESET_TAP = 0) (
    input  logic       ctl_clk,
    input  logic [7:0] word,
    input  logic [1:0] harm,
    output logic [9:0] tap_sel,
    output logic [5:0] fine,
    output logic       iref_en,
    output logic [4:0] trim_i,
    output logic [3:0] trim_tc,
    output logic       locked,
    output logic       out_of_range
);
"""


def test_harness_ports_in_declared_order():
    inputs, outputs = tl.harness_ports(HARNESS_HEAD)
    assert inputs == ["dctl"] + [f"dw{k}" for k in range(7, -1, -1)] + ["dh1", "dh0"]
    assert outputs[:3] == ["dtap9", "dtap8", "dtap7"] and outputs[-2:] == ["dlocked", "drange"]
    swapped = HARNESS_HEAD.replace("input  logic [7:0] word,\n    input  logic [1:0] harm,",
                                   "input  logic [1:0] harm,\n    input  logic [7:0] word,")
    assert tl.harness_ports(swapped)[0][:3] == ["dctl", "dh1", "dh0"]


@pytest.mark.parametrize("change", [
    ("input  logic [1:0] harm,\n", ""),
    ("input  logic [1:0] harm", "input  logic [2:0] harm"),
    ("output logic       locked", "output logic       lock_flag"),
])
def test_harness_ports_mismatch_raises(change):
    with pytest.raises(tl.MeasureError):
        tl.harness_ports(HARNESS_HEAD.replace(*change))


def test_reset_levels_hold_the_buffered_lines():
    lines = tl.reset_levels(1.8, 19, 7).splitlines()
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert levels["xdut.enb"] == "1.8" and levels["xdut.sel0"] == "1.8" and levels["xdut.sel1"] == "0"
    # trim 19 is 10011 and 7 is 0111, bit 0 first
    assert [levels[f"xdut.tib{k}"] for k in range(5)] == ["1.8", "1.8", "0", "0", "1.8"]
    assert [levels[f"xdut.ttb{k}"] for k in range(4)] == ["1.8", "1.8", "1.8", "0"]
    assert all(node.startswith("xdut.") for node in levels)
    assert len(levels) == 1 + 10 + 6 + 30 + 5 + 4


def test_stop_time_from_the_three_cycle_update():
    # 16 + 4 + 3 updates of three logic cycles of eight 1.25 ns input cycles
    assert tl.stop_ns(1250.0, 40.0) == pytest.approx(40.0 + 23 * 30.0)


def test_trace_and_force_time():
    text = ("TRACE 0 tap_sel=0000000001 fine=0 locked=0 range=0\n"
            "TRACE 40700 tap_sel=0000000010 fine=0 locked=0 range=0\n"
            "TRACE 50700 tap_sel=0000000010 fine=26 locked=0 range=0\n")
    records = tl.parse_trace(text)
    assert [r["tap"] for r in records] == [0, 1, 1]
    assert tl.force_time_ns(records, 1, 26) == pytest.approx(50.7)
    with pytest.raises(tl.MeasureError):
        tl.force_time_ns(records, 0, 26)
    with pytest.raises(tl.MeasureError):
        tl.parse_trace("no trace here\n")


def test_logic_power_parse():
    assert tl.parse_logic_power("cells = 512\nlogic_power_mw = 0.8123\n") == pytest.approx(0.8123)
    for text in ("", "logic_power_mw = x\n", "logic_power_mw = 1\nlogic_power_mw = 2\n", "logic_power_mw = -1\n",
                 "logic_power_mw = nan\n"):
        with pytest.raises(tl.MeasureError):
            tl.parse_logic_power(text)


def test_loop_deck_bridges_harm_to_the_core(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = tl.loop_deck(1.8, 1250.0, 700.0, {"trim_i_code": 19, "trim_tc_code": 7, "ib_ua": 10.0}, HARNESS_HEAD)
    bridge = next(line for line in deck.splitlines() if line.startswith("ain "))
    assert bridge.split("] [")[0].endswith("w0 harm1 harm0")
    assert "harm0 harm1 en" in deck
    assert ".ic v(xdut.tib0)=1.8" in deck and ".ic v(xdut.tib2)=0" in deck
    assert ".ic v(ti" not in deck and ".ic v(tap" not in deck


def test_loop_deck_operating_point_pass_has_no_bypass(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    bias = {"trim_i_code": 19, "trim_tc_code": 7, "ib_ua": 10.0}
    first = tl.loop_deck(1.8, 1250.0, 700.0, bias, HARNESS_HEAD)
    assert "bypass" not in first and "tran 10p 10p 0 10p" in first and ".ic v(a)" not in first
    second = tl.loop_deck(1.8, 1250.0, 700.0, bias, HARNESS_HEAD, {"xdut.ib1": 0.5907, "a": 1.25})
    assert "bypass=1" in second and "tran 10p 700.000n" in second
    assert ".ic v(xdut.ib1)=0.5907" in second and ".ic v(a)=1.25" in second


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


# Two-run form

def per_cycle(codes, start=0.0, cycle=10.0):
    return [(start + index * cycle, code) for index, code in enumerate(codes)]


def test_hold_agreement_identical_runs():
    run = per_cycle([47, 47, 47, 46, 46, 46, 47, 47])
    assert tl.hold_agreement(run, run) == (0.0, 0)


def test_hold_agreement_one_code_apart_both_orders():
    model = per_cycle([47, 47, 46, 46, 47, 47])
    transistor = per_cycle([47, 47, 47, 47, 48, 48])
    assert tl.hold_agreement(model, transistor) == (pytest.approx(6.25), 1)
    assert tl.hold_agreement(transistor, model) == (pytest.approx(6.25), 1)


def test_hold_agreement_takes_the_shorter_run_and_its_last_samples():
    model = per_cycle([47, 46, 47, 46])
    transistor = per_cycle([47, 44, 47, 45, 40, 40])
    assert tl.hold_agreement(model, transistor) == (pytest.approx(12.5), 1)


@pytest.mark.parametrize("bad", [[(0.0, 47)], [(0.0, 47), (10.0, "x")], [(0.0, 47), (0.0, 46)]])
def test_hold_agreement_garbled_raises(bad):
    with pytest.raises(tl.MeasureError):
        tl.hold_agreement(per_cycle([47, 46, 47]), bad)


def test_approach_holds_after_its_turn():
    codes = list(range(31, 48)) + [47, 46, 46, 47, 46]
    assert tl.approach_holds(per_cycle(codes), 47)
    assert not tl.approach_holds(per_cycle(codes), 44)


def test_approach_without_turn_or_drifting_away_fails():
    assert not tl.approach_holds(per_cycle(list(range(31, 48))), 47)
    assert not tl.approach_holds(per_cycle(list(range(31, 48)) + [46, 47, 50]), 47)


def test_hold_window_one_update_after_force():
    assert tl.hold_window_ns(40.0, 1250.0) == pytest.approx(70.0)


def test_hold_holds_with_a_correction_within_one_code():
    assert tl.hold_holds(per_cycle([35, 35, 35, 36, 36, 36, 35, 35, 35, 34]), 35)
    assert tl.hold_holds(per_cycle([35, 34, 34, 35]), 35)


def test_hold_fails_without_correction_or_two_codes_away():
    assert not tl.hold_holds(per_cycle([35, 36, 37, 36]), 35)
    assert not tl.hold_holds(per_cycle([35, 36, 36, 36]), 35)
    assert not tl.hold_holds(per_cycle([35, 34, 33, 32]), 35)
