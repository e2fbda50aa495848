# ============================================================================
# test_prbs.py - PRBS generator and PWL stimulus file
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from easylight.eye import measure
from easylight.prbs import PERIOD, prbs_bits, pwl_points, write_pwl

ROOT = Path(__file__).resolve().parents[1]


def text(bits):
    return "".join(str(int(b)) for b in bits)


def serial_register(length, tap, count):
    """Textbook bit-serial Fibonacci register, kept apart from the product code."""
    stages = [1] * length
    out = []
    for _ in range(count):
        out.append(stages[-1])
        feedback = stages[length - 1] ^ stages[tap - 1]
        stages = [feedback] + stages[:-1]
    return np.array(out, dtype=np.uint8)


def run_prbs(*args):
    return subprocess.run([sys.executable, "-m", "easylight.prbs", *args],
                          cwd=ROOT, capture_output=True, text=True)


def read_pwl(path):
    """Points of the single PWL source in a generated include file."""
    body = Path(path).read_text()
    inside = body[body.index("PWL(") + 4:body.index(")", body.index("PWL("))]
    numbers = [float(x) for x in inside.replace("+", " ").split()]
    return np.array(numbers).reshape(-1, 2)


# ---------------------------------------------------------------- PRBS7

def test_prbs7_first_bits():
    assert text(prbs_bits("prbs7", 35)) == "1111111" "0000001" "0000011" "0000101" "0001111"


def test_prbs7_period_and_balance():
    bits = prbs_bits("prbs7", 3 * 127)
    assert PERIOD["prbs7"] == 127
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # 127 is prime, so a non-constant sequence cannot repeat sooner
    assert 0 < bits[:127].sum() < 127
    assert int(bits[:127].sum()) == 64


def test_prbs7_longest_runs():
    runs = re.findall(r"1+|0+", text(prbs_bits("prbs7", 127)) * 2)
    assert max(len(r) for r in runs if r[0] == "1") == 7
    assert max(len(r) for r in runs if r[0] == "0") == 6


def test_prbs7_matches_serial_register():
    assert np.array_equal(prbs_bits("prbs7", 1000), serial_register(7, 6, 1000))


# ---------------------------------------------------------------- PRBS31

def test_prbs31_first_bits():
    assert text(prbs_bits("prbs31", 63)) == "1" * 31 + "0" * 28 + "111" + "0"


def test_prbs31_matches_serial_register():
    assert np.array_equal(prbs_bits("prbs31", 3000), serial_register(31, 28, 3000))


def test_prefix_does_not_depend_on_count():
    assert np.array_equal(prbs_bits("prbs31", 100), prbs_bits("prbs31", 5000)[:100])
    assert prbs_bits("prbs7", 0).size == 0
    assert text(prbs_bits("prbs7", 3)) == "111"


def test_unknown_pattern():
    with pytest.raises(ValueError):
        prbs_bits("prbs9", 10)


# ---------------------------------------------------------------- PWL file

def level_at(points, t):
    return np.interp(t, points[:, 0], points[:, 1])


@pytest.mark.parametrize("delay", [0.0, 37e-12])
def test_pwl_levels_and_edges(tmp_path, delay):
    ui, edge = 100e-12, 25e-12
    out = tmp_path / "prbs7.inc"
    result = run_prbs("pwl", "--pattern", "prbs7", "--bits", "254", "--ui", "100e-12",
                      "--edge", "25e-12", "--delay", repr(delay), "--out", str(out))
    assert result.returncode == 0, result.stderr
    points = read_pwl(out)
    bits = prbs_bits("prbs7", 254)
    expected = np.where(bits > 0, 0.5, -0.5)

    # starts at the first bit, then changes only at boundaries
    assert points[0, 0] == 0.0 and points[0, 1] == expected[0]
    assert np.all(np.diff(points[:, 0]) > 0)
    assert set(points[:, 1]) == {-0.5, 0.5}

    centres = delay + (np.arange(254) + 0.5) * ui
    assert np.array_equal(level_at(points, centres), expected)
    before = delay + np.arange(1, 254) * ui - edge / 2
    after = delay + np.arange(1, 254) * ui + edge / 2
    assert np.allclose(level_at(points, before), expected[:-1], atol=1e-9)
    assert np.allclose(level_at(points, after), expected[1:], atol=1e-9)

    # each edge is centred on its boundary
    changes = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    boundaries = delay + changes * ui
    middles = level_at(points, boundaries)
    assert np.allclose(middles, 0.0, atol=1e-9)
    assert len(points) == 1 + 2 * changes.size


def test_pwl_file_layout(tmp_path):
    out = tmp_path / "pattern.inc"
    args = ["pwl", "--pattern", "prbs7", "--bits", "127", "--ui", "100e-12",
            "--edge", "25e-12", "--out", str(out)]
    assert run_prbs(*args).returncode == 0
    lines = out.read_text().splitlines()

    head = " ".join(lines[:3]).lower()
    assert "generated" in head and "do not edit" in head
    assert "python3 -m easylight.prbs pwl --pattern prbs7 --bits 127" in lines[1]
    assert all(line.startswith("*") for line in lines[:4])

    assert ".subckt prbs7_pattern pat" in lines
    assert lines[-1] == ".ends prbs7_pattern"
    source = [line for line in lines if line.startswith("Vpat")]
    assert source == ["Vpat pat 0 PWL("]
    continued = [line for line in lines if line.startswith("+")]
    assert all(len(line[1:].split()) <= 8 for line in continued)


def test_pwl_round_trip_through_eye(tmp_path):
    ui, delay = 100e-12, 2.5e-9
    out = tmp_path / "p.inc"
    write_pwl(out, "prbs7", 254, ui, 25e-12, delay)
    points = read_pwl(out)
    time = np.linspace(0, 254 * ui + delay, 27901)
    eye = measure(time, level_at(points, time), ui=ui, start=127 * ui + delay)
    assert eye.height == pytest.approx(1.0, abs=1e-9)
    assert eye.jitter == pytest.approx(0.0, abs=1e-15)
    assert eye.latency == pytest.approx(delay, abs=1e-15)


def test_pwl_rejects_bad_edges(tmp_path):
    out = tmp_path / "bad.inc"
    for edge in ("100e-12", "0", "-1e-12"):
        result = run_prbs("pwl", "--edge", edge, "--out", str(out))
        assert result.returncode != 0
        assert "edge" in result.stderr
    assert not out.exists()
    with pytest.raises(ValueError):
        pwl_points([1, 0], 100e-12, 25e-12, delay=-1e-12)
