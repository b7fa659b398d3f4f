import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "startup.inc"
FIGURE = re.compile(r"^startup_us = (\S+)\s*$", re.M)


def startup(tmp_path, tau_us, level=1.0, signal="v(out)"):
    """Run the start-up include on an RC driven by a 100 ns ramp from 0 V to level, 10 us long."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = [
        "* start-up include on an RC",
        f"vin in 0 dc 0 pwl(0 0 100n {level})",
        "rrc in out 1k",
        f"crc out 0 {tau_us * 1e-9}",
        ".control",
        "tran 1n 10u 0 5n",
    ]
    if signal is not None:
        lines.append(f"let startup_signal = {signal}")
    lines += ["let startup_from = 100n", ".endc", f".include {INCLUDE}", ".end", ""]
    deck = tmp_path / "startup.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = FIGURE.findall(done.stdout)
    value = float(found[0]) if found and found[0] else None
    return value, done.stdout + done.stderr


def expected_us(tau_us, ramp_us=0.1):
    # after a ramp of length T, an RC lags its final value by (tau/T)(1 - exp(-T/tau)) exp(-t/tau)
    lag = tau_us / ramp_us * (1 - math.exp(-ramp_us / tau_us))
    return tau_us * math.log(100 * lag)


def test_rc_settles_at_its_known_time(tmp_path):
    value, output = startup(tmp_path, 1.0)
    assert "note:" not in output
    assert value == pytest.approx(expected_us(1.0), abs=0.02)


def test_falling_signal_gives_the_same_time(tmp_path):
    value, output = startup(tmp_path, 1.0, level=-1.0)
    assert "note:" not in output
    assert value == pytest.approx(expected_us(1.0), abs=0.02)


def test_slower_rc_takes_longer(tmp_path):
    value, output = startup(tmp_path, 0.5)
    assert "note:" not in output
    assert value == pytest.approx(expected_us(0.5), abs=0.02)
    assert expected_us(1.0) / value > 1.9


def test_signal_still_moving_prints_the_window(tmp_path):
    value, output = startup(tmp_path, 5.0)
    assert "did not settle" in output
    assert value == pytest.approx(9.9, abs=1e-6)


def test_signal_that_never_starts_prints_the_window(tmp_path):
    value, output = startup(tmp_path, 1.0, level=0.0)
    assert "did not settle" in output
    assert value == pytest.approx(9.9, abs=1e-6)


def test_missing_signal_gives_no_figure(tmp_path):
    value, output = startup(tmp_path, 1.0, signal=None)
    assert value is None
    assert "startup_signal" in output
