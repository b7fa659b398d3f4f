import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "set_mult.py"
sys.path.insert(0, str(SCRIPT.parent))
from set_mult import set_mult  # noqa: E402


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done, target


def test_merged_device_gets_its_multiplier():
    lines = [
        "X0 a b c d sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=2 ps=2 w=2 l=4 M=32\n",
        "X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=2 ps=2 w=1 l=0.15\n",
        "X2 a b c d sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 M=2\n",
    ]
    out, merged = set_mult(lines)
    assert merged == 2
    assert out[0].rstrip().endswith("M=32 mult=32")
    assert out[1] == lines[1]
    assert out[2].rstrip().endswith("M=2 mult=2")


def test_lines_other_than_kit_devices_are_kept():
    lines = ["C0 a b 1.5f M=3\n", "* X0 a b c d sky130_fd_pr__pfet_01v8 M=4\n", ".subckt seg a b\n"]
    out, merged = set_mult(lines)
    assert merged == 0
    assert out == lines


def test_two_multipliers_fail():
    with pytest.raises(ValueError):
        set_mult(["X0 a b c d sky130_fd_pr__pfet_01v8 w=2 l=4 M=2 m=3\n"])


def test_existing_mult_fails():
    with pytest.raises(ValueError):
        set_mult(["X0 a b c d sky130_fd_pr__pfet_01v8 w=2 l=4 M=2 mult=2\n"])


def test_whole_file(tmp_path):
    done, target = run(tmp_path, ".subckt seg in out\nX0 a b c d sky130_fd_pr__pfet_01v8 w=2 l=4 M=5\n.ends\n")
    assert done.returncode == 0
    text = target.read_text()
    assert "M=5 mult=5" in text
    assert text.startswith("* written by layout/set_mult.py")


def test_netlist_without_subcircuit_fails(tmp_path):
    done, target = run(tmp_path, "garbled\nX0 a b\n")
    assert done.returncode != 0
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
