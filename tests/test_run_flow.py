"""Short tests of the flow report parsing."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import activity  # noqa: E402
import run_flow  # noqa: E402


POWER_REPORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.39e-04   1.77e-05   7.57e-07   1.58e-04  38.1%
----------------------------------------------------------------
Total                  2.75e-04   1.36e-04   2.33e-06   4.14e-04 100.0%
                          66.5%      33.0%       0.6%
"""


def test_figure_known_value():
    text = "read_spef done\nsetup_slack_ns = -0.2500\nhold_slack_ns = 0.1250\n"
    assert run_flow.parse_figure(text, "setup_slack_ns") == -0.25
    assert run_flow.parse_figure(text, "hold_slack_ns") == 0.125


def test_figure_missing_or_garbled():
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_figure("hold_slack_ns = 0.1\n", "setup_slack_ns")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_figure("setup_slack_ns = INF\n", "setup_slack_ns")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_figure("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n", "setup_slack_ns")


def test_power_total_not_a_group():
    # The total is 4.14e-04 W, while the sequential group alone is 1.58e-04 W
    assert run_flow.parse_power_w(POWER_REPORT) == pytest.approx(4.14e-4)
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_power_w(POWER_REPORT.replace("Total ", "Sum "))


def test_worst_slack_both_orders():
    assert run_flow.worst_slack({"slow": -0.3, "fast": 0.2}) == -0.3
    assert run_flow.worst_slack({"slow": 0.2, "fast": -0.3}) == -0.3
    assert run_flow.worst_slack({"slow": 0.4, "fast": 0.1}) == 0.1
    assert run_flow.worst_slack({"slow": 0.1, "fast": 0.4}) == 0.1


def test_worst_slack_rejects_unconstrained_corner():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack({"slow": 0.2, "fast": 1e30})
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack({})


def test_route_violations_counts_both():
    counts = run_flow.route_violations({
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 2,
    })
    assert sum(counts.values()) == 5


def test_route_violations_missing_or_garbled():
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations({
            "detailedroute__route__drc_errors": "0",
            "detailedroute__antenna__violating__nets": 0,
        })


ANNOTATION_REPORT = """\
Annotated 60 pin activities.
vcd            60
unannotated  3145
"""


def test_activity_annotation_counts():
    assert run_flow.parse_activity(ANNOTATION_REPORT) == (60, 3205)


def test_activity_annotation_missing_or_empty():
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_activity("unannotated  3145\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.parse_activity(ANNOTATION_REPORT.replace("vcd            60", "vcd            0"))


def test_clock_period_from_constraints():
    assert run_flow.clock_period_s("current_design x\nset period 10.0\n") == pytest.approx(10e-9)
    with pytest.raises(run_flow.ReportError):
        run_flow.clock_period_s("create_clock -period 10 [get_ports clk]\n")


def test_scope_path_both_forms():
    assert run_flow.scope_path("loop_harness.control") == ["loop_harness", "control"]
    assert run_flow.scope_path("loop_harness/control") == ["loop_harness", "control"]
    with pytest.raises(run_flow.ReportError):
        run_flow.scope_path("/")


# Value dumps for the activity reader, written by the tests themselves
ACTIVITY_DUMPS = {
    "known": '$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! clk $end\n$scope module dut $end\n$var reg 3 " count [2:0] $end\n$var wire 1 # flag $end\n$var wire 1 # flag_alias $end\n$var parameter 4 $ LIMIT $end\n$scope function next_count $end\n$var reg 3 % result [2:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n$comment Show the parameter values. $end\n$dumpall\nb1010 $\n$end\n#0\n$dumpvars\n0!\nb000 "\n0#\nbx %\n$end\n#10\n1!\n1#\nb1 "\nb111 %\n#40\n0#\nb10 "\n#100\nb11 "\n',
    "garbled": '$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! clk $end\n$scope module dut $end\n$var reg 3 " count [2:0] $end\n$var wire 1 # flag $end\n$var wire 1 # flag_alias $end\n$var parameter 4 $ LIMIT $end\n$scope function next_count $end\n$var reg 3 % result [2:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n$comment Show the parameter values. $end\n$dumpall\nb1010 $\n$end\n#0\n$dumpvars\n0!\nb000 "\n0#\nbx %\n$end\n#10\n1!\n1#\nb1y "\nb111 %\n#40\n0#\nb10 "\n#100\nb11 "\n',
    "truncated": '$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! clk $end\n$scope module dut $end\n$var reg 3 " count [2:0] $end\n$var wire 1 # flag $end\n$var wire 1 # flag_alias $end\n$var parameter 4 $ LIMIT $end\n$scope function next_count $end\n$var reg 3 % result [2:0] $end\n$upscope $end\n$upscope $end\n$upscope $end\n',
}


@pytest.fixture
def dumps(tmp_path):
    for name, text in ACTIVITY_DUMPS.items():
        (tmp_path / f"{name}.vcd").write_text(text)
    return tmp_path


def test_activity_known_answer(dumps):
    # count[0] rises at 10 ns, falls at 40 and rises at 100; count[1] rises at 40
    nets, seconds = activity.read_activity(dumps / "known.vcd", ["top", "dut"])
    assert seconds == pytest.approx(100e-9)
    assert nets["count[0]"] == (3, pytest.approx(30e-9))
    assert nets["count[1]"] == (1, pytest.approx(60e-9))
    assert nets["count[2]"] == (0, 0.0)
    assert nets["flag"] == nets["flag_alias"] == (2, pytest.approx(30e-9))

    # The clock above the scope, the parameter and the function's own variable are left out
    assert set(nets) == {"count[0]", "count[1]", "count[2]", "flag", "flag_alias"}


def test_activity_rate_per_clock_period(dumps):
    nets, seconds = activity.read_activity(dumps / "known.vcd", ["top", "dut"])
    lines = activity.annotation_tcl(nets, seconds, 10e-9).splitlines()
    assert "annotate_net {count[0]} 0.3 0.3" in lines
    assert "annotate_net {count[1]} 0.1 0.6" in lines


def test_activity_missing_or_garbled(dumps):
    for name in ("garbled.vcd", "truncated.vcd", "absent.vcd"):
        with pytest.raises(activity.ActivityError):
            activity.read_activity(dumps / name, ["top", "dut"])
    with pytest.raises(activity.ActivityError):
        activity.read_activity(dumps / "known.vcd", ["top", "other"])


# The annotation's walk behind buffers, run in tclsh against a small netlist of stubs
NETLIST_STUBS = r"""
set driver_of {fine[1] output24/X n1 place7/X n2 fine_reg/Q early nand3/Y n3 hold9/X n4 late_reg/Q}
set cell_of {output24/X output24 output24/A output24 place7/X place7 place7/A place7
             fine_reg/Q fine_reg nand3/Y nand3 hold9/X hold9 hold9/A hold9 late_reg/Q late_reg}
set net_of {output24/A n1 place7/A n2 hold9/A n4}
set ref_of {output24 sky130_fd_sc_hd__clkdlybuf4s15_1 place7 sky130_fd_sc_hd__buf_4 fine_reg sky130_fd_sc_hd__dfrtp_1
            nand3 sky130_fd_sc_hd__nand2_1 hold9 sky130_fd_sc_hd__dlygate4sd3_1 late_reg sky130_fd_sc_hd__dfrtp_1}
proc get_nets {args} {
  set objects [lindex $args end]
  if {[lsearch $args -of_objects] < 0} {return $objects}
  return [dict get $::net_of $objects]
}
proc get_pins {args} {
  set object [lindex $args [expr {[lsearch $args -of_objects] + 1}]]
  if {[string match "*input*" [lindex $args end]]} {return "$object/A"}
  if {[dict exists $::driver_of $object]} {return [dict get $::driver_of $object]}
  return {}
}
proc get_cells {flag pin} {return [dict get $::cell_of $pin]}
proc get_property {cell name} {return [dict get $::ref_of $cell]}
proc set_power_activity {-pins pins -activity activity -duty duty} {lappend ::annotated "$pins $activity $duty"}
set annotated {}
"""


def run_annotation(tmp_path, nets):
    script = tmp_path / "annotation.tcl"
    script.write_text(NETLIST_STUBS + activity.annotation_tcl(nets, 100e-9, 10e-9)
                      + 'foreach line $annotated {puts "set $line"}\n')
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_annotation_follows_buffers_to_the_register(tmp_path):
    # 5 toggles and 40 ns at 1 in 100 ns, at a 10 ns clock
    lines = run_annotation(tmp_path, {"fine[1]": (5, 40e-9)})
    assert [line for line in lines if line.startswith("set ")] == \
        ["set output24/X 0.5 0.4", "set place7/X 0.5 0.4", "set fine_reg/Q 0.5 0.4"]
    assert "activity_nets = 1" in lines and "activity_buffered_pins = 2" in lines


def test_annotation_stops_at_logic_and_takes_delay_cells(tmp_path):
    lines = run_annotation(tmp_path, {"early": (1, 50e-9), "n3": (2, 0.0), "absent": (3, 0.0)})
    assert "set nand3/Y 0.1 0.5" in lines and "set hold9/X 0.2 0" in lines and "set late_reg/Q 0.2 0" in lines
    assert not any(line.startswith("set ") and "absent" in line for line in lines)
    assert "activity_nets = 2" in lines and "activity_buffered_pins = 1" in lines


def bench_folder(root, digest, files=run_flow.BENCH_FILES):
    for name in files:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"contents of {name.name}")
    (root / run_flow.STAMP).write_text(digest + "\n")


def test_layout_copied_on_equal_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BENCH_WORK", tmp_path / "bench")
    bench_folder(tmp_path / "bench", "a" * 64)
    work = tmp_path / "power"
    assert run_flow.copy_bench_layout(work, "a" * 64)
    for name in run_flow.BENCH_FILES:
        assert (work / name).read_text() == f"contents of {name.name}"


def test_layout_not_copied_on_other_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BENCH_WORK", tmp_path / "bench")
    bench_folder(tmp_path / "bench", "a" * 64)
    work = tmp_path / "power"
    assert not run_flow.copy_bench_layout(work, "b" * 64)
    assert not any((work / name).exists() for name in run_flow.BENCH_FILES)


def test_layout_not_copied_without_stamp_or_file(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BENCH_WORK", tmp_path / "bench")
    work = tmp_path / "power"
    assert not run_flow.copy_bench_layout(work, "a" * 64)
    # a stamp with a file missing, as in a bench folder being rebuilt
    bench_folder(tmp_path / "bench", "a" * 64, files=run_flow.BENCH_FILES[:2])
    assert not run_flow.copy_bench_layout(work, "a" * 64)
    assert not any((work / name).exists() for name in run_flow.BENCH_FILES)


def test_layout_not_copied_when_stamp_changes(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "BENCH_WORK", tmp_path / "bench")
    bench_folder(tmp_path / "bench", "a" * 64)
    copy = run_flow.shutil.copyfile

    def copy_then_restamp(source, target):
        copy(source, target)
        (tmp_path / "bench" / run_flow.STAMP).write_text("c" * 64 + "\n")

    monkeypatch.setattr(run_flow.shutil, "copyfile", copy_then_restamp)
    work = tmp_path / "power"
    assert not run_flow.copy_bench_layout(work, "a" * 64)
    assert not any((work / name).exists() for name in run_flow.BENCH_FILES)


def test_digest_follows_configuration(tmp_path, monkeypatch):
    config = tmp_path / "config.mk"
    config.write_text("export CORE_UTILIZATION = 45\n")
    monkeypatch.setattr(run_flow, "FLOW_DIR", tmp_path)
    sdc = tmp_path / "dll_ctrl.sdc"
    sdc.write_text("set period 10\n")
    monkeypatch.setattr(run_flow, "SDC", sdc)
    first = run_flow.inputs_digest()
    assert first == run_flow.inputs_digest()
    config.write_text("export CORE_UTILIZATION = 35\n")
    assert run_flow.inputs_digest() != first
    sdc.unlink()
    with pytest.raises(SystemExit):
        run_flow.inputs_digest()
