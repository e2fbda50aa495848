# ============================================================================
# test_fingers.py - merging of parallel MOS fingers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from easylight.fingers import FingerError, merge, spice_number

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def merged_devices(name):
    lines, fingers, devices = merge((CASES / name).read_text().splitlines(keepends=True))
    table = {}
    for line in lines:
        tokens = line.split()
        if tokens and "=" in line and tokens[0].startswith("X"):
            table[tokens[0]] = (tokens[1:6] if "sg13" in line else tokens[1:],
                                dict(t.split("=") for t in tokens if "=" in t))
    return table, fingers, devices


# ---------------------------------------------------------------- known answers

def test_numbers():
    assert spice_number("3.8p") == pytest.approx(3.8e-12)
    assert spice_number("20.38u") == pytest.approx(20.38e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(FingerError):
        spice_number("3.8q")


def test_three_fingers_one_reversed():
    table, fingers, devices = merged_devices("fingers_array.spice")
    assert (fingers, devices) == (6, 4)
    nets, parameters = table["X0"]
    assert nets == ["a", "g", "vss", "vss", "sg13_hv_nmos"]
    assert parameters["m"] == "3"

    # X1 is drawn with drain and source swapped, so its as belongs to a
    assert spice_number(parameters["ad"]) == pytest.approx((2 + 4 + 2) / 3 * 1e-12)
    assert spice_number(parameters["as"]) == pytest.approx((1 + 3 + 1) / 3 * 1e-12)
    assert spice_number(parameters["pd"]) == pytest.approx((10 + 14 + 10) / 3 * 1e-6)
    assert spice_number(parameters["ps"]) == pytest.approx((5 + 12 + 5) / 3 * 1e-6)


def test_other_gate_width_or_model_stays_apart():
    table, _, _ = merged_devices("fingers_array.spice")
    assert table["X3"][1]["m"] == "1"
    assert table["X4"][1]["m"] == "1" and table["X4"][1]["w"] == "2u"
    assert table["X5"][0][-1] == "sg13_hv_pmos"
    assert "X1" not in table and "X2" not in table


def test_other_devices_kept():
    lines = (CASES / "fingers_array.spice").read_text().splitlines(keepends=True)
    merged, _, _ = merge(lines)
    for line in lines:
        if "sg13_hv" not in line:
            assert line in merged


# ---------------------------------------------------------------- inputs that must fail

def run(*args):
    return subprocess.run([sys.executable, "-m", "easylight.fingers", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_length_fails(tmp_path):
    result = run(CASES / "fingers_no_length.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and "without l" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("name", ["empty.txt", "eye_garbled.txt", "absent.spice"])
def test_no_netlist_fails(tmp_path, name):
    result = run(CASES / name, tmp_path / "out.spice")
    assert result.returncode != 0 and result.stderr.startswith("Error")


def test_command_writes_count(tmp_path):
    result = run(CASES / "fingers_array.spice", tmp_path / "out.spice")
    assert result.returncode == 0
    text = (tmp_path / "out.spice").read_text()
    assert "6 MOS fingers merged into 4 devices" in text
    assert text.count("sg13_hv_nmos") == 3
