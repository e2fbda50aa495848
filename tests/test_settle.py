# ============================================================================
# test_settle.py - settling-time extractor known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 1e-6
ENABLE = 1e-6
EDGE   = 1.5e-6      # the square wave's first edge
START  = 1.75e-6     # cycles run from plateau to plateau


def square_run(path, swing_until, balance_until, los_until, end=40e-6, final_swing=0.6,
               final_balance=0.0):
    """Square wave whose swing is half, balance off by 0.3 V and LOS high before the given times."""
    time = np.arange(0, end, 2e-9)
    phase = np.mod(time - EDGE, PERIOD) < PERIOD / 2
    swing = np.where(time < swing_until, 0.5 * final_swing, final_swing)
    balance = np.where(time < balance_until, final_balance + 0.3, final_balance)
    output = balance + np.where(phase, 0.5, -0.5) * swing
    flag = np.where(time < los_until, 2.5, 0.0)
    with open(path, "w") as stream:
        stream.write(" time vd flag\n")
        for row in zip(time, output, flag):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run_settle(path, *extra):
    arguments = ["--enable", ENABLE, "--start", START, "--period", PERIOD, "--threshold", 1.25, *extra]
    return subprocess.run([sys.executable, "-m", "easylight.settle", str(path), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in values.items()}


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("swing_until, los_until, expected_us", [
    (10.6e-6, 20.6e-6, 19.75),    # LOS last: settled from the cycle at 20.75 us
    (20.6e-6, 10.6e-6, 19.75),    # swing last
    (5.6e-6, 5.6e-6, 4.75),
])
def test_last_of_swing_and_los(tmp_path, swing_until, los_until, expected_us):
    path = square_run(tmp_path / "run.txt", swing_until, 0, los_until)
    values = figures(run_settle(path))
    assert values["settle_us"] == pytest.approx(expected_us, abs=1e-6)
    assert values["final_swing_mvpp"] == pytest.approx(600, abs=1)


def test_balance_counts(tmp_path):
    path = square_run(tmp_path / "run.txt", 0, 30.6e-6, 0, final_balance=0.05)
    values = figures(run_settle(path))
    assert values["settle_us"] == pytest.approx(29.75, abs=1e-6)
    assert values["final_balance_mv"] == pytest.approx(50, abs=2)


def test_tolerance_is_a_share_of_the_swing(tmp_path):
    # half the final swing is inside a 60 % band but outside 10 %
    path = square_run(tmp_path / "run.txt", 12.6e-6, 0, 0)
    assert figures(run_settle(path))["settle_us"] == pytest.approx(11.75, abs=1e-6)
    assert figures(run_settle(path, "--tolerance", 0.6))["settle_us"] == pytest.approx(0.75, abs=1e-6)


def test_dead_output_never_settles(tmp_path):
    path = square_run(tmp_path / "run.txt", 0, 0, 0, final_swing=0.01)
    assert figures(run_settle(path))["settle_us"] == pytest.approx(39.0, abs=0.01)


def test_los_high_at_the_end_never_settles(tmp_path):
    path = square_run(tmp_path / "run.txt", 0, 0, 50e-6)
    assert figures(run_settle(path))["settle_us"] == pytest.approx(39.0, abs=0.01)


# ---------------------------------------------------------------- bad input

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run_settle(tmp_path / "none.txt"), "no such file")


def test_two_columns_fail():
    assert_fails(run_settle(CASES / "eye_single_column.txt"), "need time, output and LOS")


def test_garbled_fails():
    assert_fails(run_settle(CASES / "eye_garbled.txt"), "garbled")


def test_time_backwards_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time vd flag\n0 0 0\n2e-6 0 0\n1e-6 0 0\n")
    assert_fails(run_settle(path), "time does not increase")


def test_short_run_fails(tmp_path):
    path = square_run(tmp_path / "run.txt", 0, 0, 0, end=3e-6)
    assert_fails(run_settle(path), "whole cycles")
