# ============================================================================
# test_noise.py - integrated noise known answers
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from easylight import ExtractionError
from easylight.noise import integrate_power, integrated_rms, rms_file

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

F_FROM = 1e6
F_TO   = 7.77e9


# pytest.approx adds 1e-12 of absolute slack unless told otherwise, which
# would pass any rms current in amperes, so abs=0 is given with rel.


def run_noise(*args):
    return subprocess.run([sys.executable, "-m", "easylight.noise", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def printed_ua(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("in_rms_ua = ")
    return float(lines[0].split("=")[1])


# ---------------------------------------------------------------- known spectra

def test_white_density():
    expected = 2e-12 * math.sqrt(F_TO - F_FROM)
    assert rms_file(CASES / "noise_white.txt") == pytest.approx(expected, rel=1e-9, abs=0)


def test_density_rising_as_f():
    # 1e-21 * f A/sqrt(Hz) integrates to 1e-42 * (f2^3 - f1^3) / 3
    expected = 1e-21 * math.sqrt((F_TO ** 3 - F_FROM ** 3) / 3)
    assert rms_file(CASES / "noise_rising.txt") == pytest.approx(expected, rel=1e-9, abs=0)


def test_power_falling_as_one_over_f():
    # 1e-20 / f A^2/Hz integrates to 1e-20 * ln(f2 / f1)
    expected = math.sqrt(1e-20 * math.log(F_TO / F_FROM))
    assert rms_file(CASES / "noise_flicker.txt") == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_edges_between_points():
    expected = 2e-12 * math.sqrt(4.4e9 - 2.5e6)
    assert rms_file(CASES / "noise_white.txt", 2.5e6, 4.4e9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_edges_on_data_limits():
    expected = 2e-12 * math.sqrt(1e10 - 1e5)
    assert rms_file(CASES / "noise_white.txt", 1e5, 1e10) == pytest.approx(expected, rel=1e-9, abs=0)


def test_zero_density_segment_is_linear():
    power = integrate_power([1e6, 1e7], [0.0, 1e-12], 1e6, 1e7)
    assert power == pytest.approx(0.5 * 1e-24 * 9e6, rel=1e-12, abs=0)


def test_output_column():
    expected = 4e-9 * math.sqrt(F_TO - F_FROM)
    assert rms_file(CASES / "noise_white.txt", column="onoise_spectrum") == pytest.approx(expected, rel=1e-9, abs=0)


def test_api_returns_float():
    value = integrated_rms(np.array([1e5, 1e10]), np.array([2e-12, 2e-12]))
    assert type(value) is float


# ---------------------------------------------------------------- command line

def test_cli_default_band():
    assert printed_ua(run_noise(CASES / "noise_white.txt")) == pytest.approx(0.17628, rel=1e-3)


def test_cli_band_and_column():
    result = run_noise(CASES / "noise_rising.txt", "--from", "1e7", "--to", "1e9",
                       "--column", "onoise_spectrum")
    expected = 2e-18 * math.sqrt((1e27 - 1e21) / 3) * 1e6
    assert printed_ua(result) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("args, message", [
    (["missing.txt"],                            "no such file"),
    (["empty.txt"],                              "empty"),
    (["noise_garbled.txt"],                      "garbled"),
    (["noise_negative.txt"],                     "negative"),
    (["noise_nan.txt"],                          "non-finite"),
    (["noise_onoise_only.txt"],                  "no column 'inoise_spectrum'"),
    (["noise_white.txt", "--column", "inoise"],  "no column 'inoise'"),
    (["noise_time_scale.txt"],                   "not frequency"),
    (["eye_single_column.txt"],                  "not frequency"),
    (["noise_white.txt", "--from", "1e4"],       "outside the data"),
    (["noise_white.txt", "--to", "2e10"],        "outside the data"),
    (["noise_white.txt", "--from", "1e9", "--to", "1e8"], "is empty"),
])
def test_cli_bad_input_fails(args, message):
    result = run_noise(CASES / args[0], *args[1:])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_frequency_must_increase():
    with pytest.raises(ExtractionError, match="increasing"):
        integrated_rms([1e5, 1e7, 1e6, 1e10], [1e-12] * 4)
