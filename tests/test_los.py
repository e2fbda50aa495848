# ============================================================================
# test_los.py - LOS level extractor known answers
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# The case's rectifier mean is 1.3 V + 2 mV per mVpp, so the trips at
# 1.316 V and 1.32226 V read as 8 and 11.13 mVpp.
ASSERT   = 8.0
DEASSERT = 11.13


def run_los(path):
    return subprocess.run([sys.executable, "-m", "easylight.los", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in values.items()}


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def write(tmp_path, lines):
    path = tmp_path / "levels.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- known answers

def test_linear_case():
    values = figures(run_los(CASES / "los_linear.txt"))
    assert values["assert_mvpp"] == pytest.approx(ASSERT, abs=0.01)
    assert values["deassert_mvpp"] == pytest.approx(DEASSERT, abs=0.01)
    assert values["hysteresis_db"] == pytest.approx(20 * math.log10(DEASSERT / ASSERT), abs=0.01)
    assert "dc_agreement_db" not in values


def test_points_in_any_order(tmp_path):
    lines = (CASES / "los_linear.txt").read_text().splitlines()
    values = figures(run_los(write(tmp_path, lines[2::-1] + lines[3:])))
    assert values["assert_mvpp"] == pytest.approx(ASSERT, abs=0.01)


def test_bent_curve_is_read_piecewise(tmp_path):
    # 2 mV/mVpp up to 9 mVpp, 1 mV/mVpp above: 1.322 V is 11 mVpp, not 10
    path = write(tmp_path, ["point 5 1.310", "point 9 1.318", "point 14 1.323",
                            "assert_trip 1.316", "deassert_trip 1.320"])
    values = figures(run_los(path))
    assert values["assert_mvpp"] == pytest.approx(8.0, abs=0.01)
    assert values["deassert_mvpp"] == pytest.approx(11.0, abs=0.01)


def test_trip_below_the_points_extends_the_first_segment(tmp_path):
    path = write(tmp_path, ["point 5 1.310", "point 9 1.318", "point 14 1.328",
                            "assert_trip 1.306", "deassert_trip 1.312"])
    values = figures(run_los(path))
    assert values["assert_mvpp"] == pytest.approx(3.0, abs=0.01)
    assert values["deassert_mvpp"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("dc, sign", [(9.0, 1), (7.0, -1)])
def test_dc_agreement_in_both_directions(tmp_path, dc, sign):
    lines = (CASES / "los_linear.txt").read_text().splitlines() + [f"dc_assert_mvpp {dc}"]
    values = figures(run_los(write(tmp_path, lines)))
    assert values["dc_agreement_db"] == pytest.approx(20 * math.log10(dc / ASSERT), abs=0.01)
    assert math.copysign(1, values["dc_agreement_db"]) == sign


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    assert_fails(run_los(tmp_path / "none.txt"), "cannot be read")


def test_garbled_fails():
    assert_fails(run_los(CASES / "los_garbled.txt"), "line 2 is not numeric")


def test_missing_trip_fails():
    assert_fails(run_los(CASES / "los_no_deassert.txt"), "no deassert_trip line")


def test_two_points_fail(tmp_path):
    path = write(tmp_path, ["point 5 1.310", "point 9 1.318", "assert_trip 1.316", "deassert_trip 1.317"])
    assert_fails(run_los(path), "2 rectifier points")


def test_swapped_trips_fail(tmp_path):
    path = write(tmp_path, ["point 5 1.310", "point 9 1.318", "point 14 1.328",
                            "assert_trip 1.322", "deassert_trip 1.316"])
    assert_fails(run_los(path), "not above the assert trip")


def test_falling_mean_fails(tmp_path):
    path = write(tmp_path, ["point 5 1.310", "point 9 1.308", "point 14 1.328",
                            "assert_trip 1.316", "deassert_trip 1.320"])
    assert_fails(run_los(path), "does not rise")


def test_trip_far_outside_fails(tmp_path):
    path = write(tmp_path, ["point 5 1.310", "point 9 1.318", "point 14 1.328",
                            "assert_trip 1.316", "deassert_trip 1.400"])
    assert_fails(run_los(path), "far outside")


def test_unknown_line_fails(tmp_path):
    lines = (CASES / "los_linear.txt").read_text().splitlines() + ["hold 1.0"]
    assert_fails(run_los(write(tmp_path, lines)), "not understood")


def test_nan_fails(tmp_path):
    lines = (CASES / "los_linear.txt").read_text().splitlines() + ["dc_assert_mvpp nan"]
    assert_fails(run_los(write(tmp_path, lines)), "not finite")
