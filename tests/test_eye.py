# ============================================================================
# test_eye.py - eye height and jitter known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from easylight import ExtractionError
from easylight.eye import deterministic_jitter, eye_height, measure
from easylight.prbs import prbs_bits

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

UI     = 100e-12
EDGE   = 25e-12
STEP   = 1e-12
PERIOD = 127 * UI


# ---------------------------------------------------------------- waveform generators

def sample_times(span, corners=()):
    """A 1 ps grid joined with the corner times, as ngspice would place them."""
    grid = np.arange(0, span + STEP / 2, STEP)
    corners = np.asarray(corners, dtype=float)
    corners = corners[(corners > 0) & (corners < span)]
    return np.unique(np.round(np.concatenate((grid, corners)), 18))


def nrz(bits, latency, span, high=0.05, low=-0.05, rise_delay=0.0, cyclic=True):
    """Linear-edge NRZ of a bit pattern delayed by latency.

    Edges take EDGE from 0 to 100 % and are centred on the bit boundaries,
    rising ones rise_delay later. A cyclic pattern repeats, otherwise the
    first and last levels are held outside the record.
    """
    bits = np.asarray(bits)
    n = bits.size
    first = int(np.floor(-latency / UI)) - 1
    last = int(np.ceil((span - latency) / UI)) + 1
    index = np.arange(first, last + 1)
    level = bits[index % n] if cyclic else bits[np.clip(index, 0, n - 1)]
    volts = np.where(level > 0, high, low)

    corner_t, corner_v = [latency + first * UI], [volts[0]]
    for i in range(1, index.size):
        if volts[i] == volts[i - 1]:
            continue
        middle = latency + index[i] * UI + (rise_delay if volts[i] > volts[i - 1] else 0.0)
        corner_t += [middle - EDGE / 2, middle + EDGE / 2]
        corner_v += [volts[i - 1], volts[i]]

    time = sample_times(span, corner_t)
    return time, np.interp(time, corner_t, corner_v)


def write_wrdata(path, time, volts):
    np.savetxt(path, np.column_stack((time, volts)), fmt="%.12e",
               header=" time            v(out)", comments="")
    return path


def run_eye(*args):
    return subprocess.run([sys.executable, "-m", "easylight.eye", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


PRBS7 = prbs_bits("prbs7", 127)


# ---------------------------------------------------------------- ideal pattern

@pytest.mark.parametrize("latency_ui", [0.0, 0.37, 61.5, 126.8])
def test_ideal_eye_any_latency(latency_ui):
    latency = latency_ui * UI
    time, volts = nrz(PRBS7, latency, 2 * PERIOD)
    eye = measure(time, volts, ui=UI, start=PERIOD, stop=2 * PERIOD)
    assert eye.height == pytest.approx(0.100, abs=1e-9)
    assert eye.jitter == pytest.approx(0.0, abs=1e-15)
    assert eye.latency == pytest.approx(latency, abs=1e-15)
    assert eye.crossings == 64


# The flat top of linear edges spans 75 ps about the bit centre, and the
# middle of the tied phases is taken, also with late rising edges.
@pytest.mark.parametrize("rise_delay", [0.0, 8e-12])
def test_best_phase_is_middle_of_flat_top(rise_delay):
    time, volts = nrz(PRBS7, 21.3 * UI, 2 * PERIOD, rise_delay=rise_delay)
    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert eye.phase == pytest.approx(0.0, abs=0.5e-12)


def test_api_returns_floats():
    time, volts = nrz(PRBS7, 3.3 * UI, 2 * PERIOD)
    height = eye_height(time, volts, ui=UI, start=PERIOD)
    jitter = deterministic_jitter(time, volts, ui=UI, start=PERIOD)
    assert type(height) is float and type(jitter) is float
    assert height == pytest.approx(0.100, abs=1e-9)


# Lowest one and highest zero limit in turn, with unequal margins. The
# 0 V crossings of linear edges move by EDGE * (high + low) / (high - low).
@pytest.mark.parametrize("high, low, height, jitter", [
    (0.060, -0.040, 0.080, 5.0e-12),
    (0.035, -0.065, 0.070, 7.5e-12),
    (0.050, -0.030, 0.060, 6.25e-12),
    (0.020, -0.060, 0.040, 12.5e-12),
])
def test_offset_and_unequal_levels(high, low, height, jitter):
    time, volts = nrz(PRBS7, 17.2 * UI, 2 * PERIOD, high=high, low=low)
    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert eye.height == pytest.approx(height, abs=1e-9)
    assert eye.jitter == pytest.approx(jitter, abs=1e-15)


# The wrong bit sits at the wrong level everywhere except at a crossing,
# where it is at 0 V like every other bit next to a transition. The best
# phase is therefore the crossing itself, and the closed eye reads 0 mV.
def test_single_wrong_bit_closes_eye():
    latency = 40.4 * UI
    bits = PRBS7.copy()
    bits[90] ^= 1
    time, volts = nrz(bits, latency, 2 * PERIOD)
    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert eye.height == pytest.approx(0.0, abs=1e-9)
    assert eye.latency == pytest.approx(latency, abs=1e-15)


# ---------------------------------------------------------------- jitter

@pytest.mark.parametrize("rise_delay", [7e-12, -7e-12])
def test_late_rising_edges(rise_delay):
    time, volts = nrz(PRBS7, 9.5 * UI, 2 * PERIOD, rise_delay=rise_delay)
    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert eye.jitter == pytest.approx(7e-12, abs=1e-15)
    assert eye.height == pytest.approx(0.100, abs=1e-9)


def test_jitter_cluster_across_ui_edge():
    # falling crossings at 96.5 ps and rising ones at 3.5 ps into the UI
    time, volts = nrz(PRBS7, 5 * UI - 3.5e-12, 2 * PERIOD, rise_delay=7e-12)
    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert eye.jitter == pytest.approx(7e-12, abs=1e-15)
    assert eye.height == pytest.approx(0.100, abs=1e-9)


# ---------------------------------------------------------------- first-order ISI

def first_order_response(bits, tau, amplitude):
    """Bit-boundary values of an RC low-pass in periodic steady state.

    Element k is the output where bit k starts, element k + 1 where it
    ends, for an instantaneous NRZ input of +-amplitude.
    """
    levels = np.where(bits > 0, amplitude, -amplitude)
    n = bits.size
    decay = np.exp(-UI / tau)
    start = np.sum(levels * (1 - decay) * decay ** (n - 1 - np.arange(n))) / (1 - decay ** n)
    values = [start]
    for level in levels:
        values.append(level + (values[-1] - level) * decay)
    return levels, np.array(values)


def test_first_order_isi():
    tau, amplitude, offset, latency = 35e-12, 0.05, -0.010, 61.37 * UI
    levels, boundary = first_order_response(PRBS7, tau, amplitude)
    assert boundary[-1] == pytest.approx(boundary[0], abs=1e-12)

    # waveform from the closed form
    edges = latency + UI * np.arange(-1, 2 * 127 + 2)
    time = sample_times(2 * PERIOD, edges)
    u = np.mod(time - latency, PERIOD)
    k = np.minimum((u // UI).astype(int), 126)
    volts = levels[k] + (boundary[k] - levels[k]) * np.exp(-(u - k * UI) / tau) + offset

    # Each bit settles monotonically, so the eye is widest at the bit ends.
    # The lowest one sets the height when the highest zero leaves more room
    # and the lowest one is followed by a zero, so the height is exact.
    end = boundary[1:] + offset
    lowest = int(np.argmin(np.where(PRBS7 > 0, end, np.inf)))
    assert PRBS7[(lowest + 1) % 127] == 0
    assert -end[PRBS7 == 0].max() > end[lowest]
    expected_height = 2 * end[lowest]

    # each transition crosses 0 V once, tau * ln((y0 - a) / (-offset - a)) after it
    changes = np.nonzero(PRBS7 != np.roll(PRBS7, 1))[0]
    delays = tau * np.log((boundary[changes] - levels[changes]) / (-offset - levels[changes]))
    assert np.all((delays > 0) & (delays < UI))
    expected_jitter = delays.max() - delays.min()

    eye = measure(time, volts, ui=UI, start=PERIOD)
    assert expected_height == pytest.approx(0.06851, abs=1e-5)
    assert eye.height == pytest.approx(expected_height, abs=2e-4)
    assert eye.jitter == pytest.approx(expected_jitter, abs=0.05e-12)


# ---------------------------------------------------------------- pattern lengths

def test_two_period_pattern_length():
    bits = prbs_bits("prbs7", 254)
    time, volts = nrz(bits, 200.3 * UI, 2 * 254 * UI)
    eye = measure(time, volts, ui=UI, start=254 * UI, bits=254)
    assert eye.height == pytest.approx(0.100, abs=1e-9)


# The record ends on 0 and starts with 31 ones, so a held end that wrapped
# onto the start of the pattern would close the eye.
@pytest.mark.parametrize("latency_ui", [3.3, 1234.56])
def test_prbs31_record_with_held_ends(latency_ui):
    bits = prbs_bits("prbs31", 2903)
    assert bits[-1] == 0
    latency = latency_ui * UI
    time, volts = nrz(bits, latency, 2903 * UI + latency + 20 * UI, cyclic=False)
    eye = measure(time, volts, ui=UI, pattern="prbs31", bits=2903)
    assert eye.height == pytest.approx(0.100, abs=1e-9)
    assert eye.jitter == pytest.approx(0.0, abs=1e-15)
    assert eye.latency == pytest.approx(latency, abs=1e-15)


def test_only_window_is_judged():
    time, volts = nrz(PRBS7, 12.5 * UI, 2 * PERIOD)
    volts = np.where(time < PERIOD - UI, volts + 0.08, volts)
    assert measure(time, volts, ui=UI, start=PERIOD).height == pytest.approx(0.100, abs=1e-9)
    assert measure(time, volts, ui=UI).height < 0


# ---------------------------------------------------------------- failures

def test_inverted_polarity_fails():
    time, volts = nrz(PRBS7, 12.5 * UI, 2 * PERIOD)
    with pytest.raises(ExtractionError, match="inverted"):
        measure(time, -volts, ui=UI, start=PERIOD)


def test_short_window_fails():
    time, volts = nrz(PRBS7, 0.0, 120 * UI)
    with pytest.raises(ExtractionError, match="less than one pattern length"):
        measure(time, volts, ui=UI)
    time, volts = nrz(PRBS7, 0.0, 2 * PERIOD)
    with pytest.raises(ExtractionError, match="less than one pattern length"):
        measure(time, volts, ui=UI, start=100 * UI, stop=200 * UI)


def test_no_crossing_fails():
    time, volts = nrz(PRBS7, 0.0, 2 * PERIOD)
    with pytest.raises(ExtractionError, match="never crosses 0 V"):
        measure(time, volts + 0.06, ui=UI)


def test_time_must_increase():
    time, volts = nrz(PRBS7, 0.0, 2 * PERIOD)
    time[500] = time[499]
    with pytest.raises(ExtractionError, match="does not increase"):
        measure(time, volts, ui=UI)


# ---------------------------------------------------------------- command line

def test_cli_prints_two_figures(tmp_path):
    time, volts = nrz(PRBS7, 33.3 * UI, 2 * PERIOD, high=0.06, low=-0.04)
    path = write_wrdata(tmp_path / "eye.txt", time, volts)
    result = run_eye(path, "--ui", "100e-12", "--start", PERIOD, "--stop", 2 * PERIOD)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    names = [line.split("=")[0].strip() for line in lines]
    values = [float(line.split("=")[1]) for line in lines]
    assert names == ["eye_height_mv", "dj_ps"]
    assert values[0] == pytest.approx(80.0, abs=0.01)
    assert values[1] == pytest.approx(5.0, abs=0.01)


def test_cli_extra_columns_ignored(tmp_path):
    time, volts = nrz(PRBS7, 0.0, 2 * PERIOD)
    path = tmp_path / "three.txt"
    np.savetxt(path, np.column_stack((time, volts, -volts)), fmt="%.12e",
               header=" time            v(out)          v(outn)", comments="")
    result = run_eye(path, "--start", PERIOD)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[0].split("=")[1]) == pytest.approx(100.0, abs=0.01)


def test_cli_inverted_fails(tmp_path):
    time, volts = nrz(PRBS7, 0.0, 2 * PERIOD)
    path = write_wrdata(tmp_path / "inverted.txt", time, -volts)
    result = run_eye(path, "--start", PERIOD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "inverted" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("missing.txt",            "no such file"),
    ("empty.txt",              "empty"),
    ("eye_garbled.txt",        "garbled"),
    ("eye_ragged.txt",         "garbled"),
    ("eye_single_column.txt",  "one column"),
    ("eye_time_backwards.txt", "does not increase"),
])
def test_cli_bad_input_fails(name, message):
    result = run_eye(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
