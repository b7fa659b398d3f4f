import re
import shutil
import subprocess
from pathlib import Path

import pytest

INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "carry_dnl.inc"
FIGURE = re.compile(r"^(carry_\w+) = (\S+)\s*$", re.M)


def carry_figures(tmp_path, rise=None, fall=None):
    """Run the carry include on given delays (codes 30 to 33, ps) in a deck with no segment."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = ["* carry include on set delays", "r1 a 0 1k", "v1 a 0 1", ".control", "op"]
    for name, values in (("rise", rise), ("fall", fall)):
        if values is not None:
            lines.append(f"compose {name} values " + " ".join(str(v) for v in values))
    lines += [".endc", f".include {INCLUDE}", ".end", ""]
    deck = tmp_path / "carry.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures


def test_even_steps_give_zero(tmp_path):
    status, figures = carry_figures(tmp_path, [100, 103, 106, 109], [200, 204, 208, 212])
    assert status == 0
    assert figures["carry_lsb_rise_ps"] == pytest.approx(3)
    assert figures["carry_lsb_fall_ps"] == pytest.approx(4)
    assert figures["carry_dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_edge_further_from_zero_is_taken_in_both_orders(tmp_path):
    # rising carry step half an LSB short, falling one twice an LSB
    half_short = [100, 103, 104.5, 107.5]
    double = [200, 204, 212, 216]
    status, figures = carry_figures(tmp_path, half_short, double)
    assert status == 0
    assert figures["carry_dnl_rise_lsb"] == pytest.approx(-0.5)
    assert figures["carry_dnl_fall_lsb"] == pytest.approx(1.0)
    assert figures["carry_dnl_lsb"] == pytest.approx(1.0)

    status, figures = carry_figures(tmp_path, double, half_short)
    assert status == 0
    assert figures["carry_dnl_rise_lsb"] == pytest.approx(1.0)
    assert figures["carry_dnl_fall_lsb"] == pytest.approx(-0.5)
    assert figures["carry_dnl_lsb"] == pytest.approx(1.0)


def test_carry_that_falls_misses_the_row(tmp_path):
    # the MSB leg at unit width: the delay drops across the carry
    status, figures = carry_figures(tmp_path, [250, 253, 200, 203], [250, 253, 200, 203])
    assert status == 0
    assert figures["carry_dnl_lsb"] == pytest.approx(-53 / 3 - 1, rel=1e-4)
    assert figures["carry_dnl_lsb"] < -0.5


def test_steps_beside_the_carry_must_rise(tmp_path):
    status, figures = carry_figures(tmp_path, [100, 99, 102, 101], [200, 204, 208, 212])
    assert status != 0
    assert "carry_dnl_lsb" not in figures


def test_missing_delays_print_no_figure(tmp_path):
    _, figures = carry_figures(tmp_path, [100, 103, 106, 109], None)
    assert "carry_dnl_lsb" not in figures
