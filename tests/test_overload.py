# ============================================================================
# test_overload.py - overload record and extractor known answers
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from easylight import ExtractionError
from easylight.overload import RECORD, measure
from easylight.prbs import prbs_bits

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

UI      = RECORD.ui
EDGE    = 25e-12
STEP    = 5e-12
LATENCY = 43.7e-12
LEVEL   = 0.050      # V, lead and tail
BURST   = 0.300      # V, burst
BITS    = RECORD.pattern_bits()

BURST_END = LATENCY + RECORD.burst_stop * UI


# ---------------------------------------------------------------- waveform generators

def output_levels(level=LEVEL, burst=BURST):
    amplitude = np.full(RECORD.bits, level)
    amplitude[RECORD.burst_start:RECORD.burst_stop] = burst
    return np.where(BITS > 0, amplitude, -amplitude)


def output(levels, latency=LATENCY, rise_delay=0.0, offset=None, span=None):
    """Linear-edge waveform of per-bit levels, edges centred on the delayed boundaries.

    Rising edges come rise_delay late, and offset(time) is added last.
    """
    span = RECORD.duration + 1e-9 if span is None else span
    corner_t, corner_v = [0.0], [levels[0]]
    for k in np.nonzero(levels[1:] != levels[:-1])[0] + 1:
        middle = latency + k * UI + (rise_delay if levels[k] > levels[k - 1] else 0.0)
        corner_t += [middle - EDGE / 2, middle + EDGE / 2]
        corner_v += [levels[k - 1], levels[k]]
    corner_t.append(RECORD.duration + 1e-9)
    corner_v.append(levels[-1])

    grid = np.arange(0, span + STEP / 2, STEP)
    time = np.unique(np.round(np.concatenate((grid, corner_t)), 18))
    time = time[time <= span]
    volts = np.interp(time, corner_t, corner_v)
    if offset is not None:
        volts = volts + offset(time)
    return time, volts


def decaying_offset(size, tau):
    def offset(time):
        after = np.clip(time - BURST_END, 0, None)
        return np.where(time > BURST_END, size * np.exp(-after / tau), 0.0)
    return offset


def write_wrdata(path, time, volts):
    np.savetxt(path, np.column_stack((time, volts)), fmt="%.12e",
               header=" time            vd", comments="")
    return path


def run_overload(*args):
    return subprocess.run([sys.executable, "-m", "easylight.overload", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------- record

def test_record_lengths_and_levels():
    assert (RECORD.lead_bits, RECORD.burst_bits) == (254, 254)
    assert RECORD.tail_bits >= 2032
    assert RECORD.ui == 100e-12 and RECORD.edge == 25e-12
    assert np.array_equal(BITS, prbs_bits("prbs7", RECORD.bits))

    currents = RECORD.currents()
    burst = slice(RECORD.burst_start, RECORD.burst_stop)
    assert set(np.round(currents[burst] * 1e6, 6)) == {0.0, 2000.0}
    quiet = np.delete(currents, np.arange(RECORD.burst_start, RECORD.burst_stop))
    assert set(np.round(quiet * 1e6, 6)) == {975.0, 1025.0}
    assert np.all((currents > RECORD.mean) == (BITS > 0))


def read_pwl(path):
    body = Path(path).read_text()
    inside = body[body.index("PWL(") + 4:body.index(")", body.index("PWL("))]
    return np.array([float(x) for x in inside.replace("+", " ").split()]).reshape(-1, 2)


def test_stimulus_follows_record(tmp_path):
    out = tmp_path / "record.inc"
    result = subprocess.run([sys.executable, "-m", "easylight.prbs", "overload", "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    points = read_pwl(out)
    assert np.all(np.diff(points[:, 0]) > 0)

    # starts at the mean, then one level a bit with edges on the boundaries
    assert points[0, 1] == pytest.approx(RECORD.mean, abs=1e-12)
    centres = (np.arange(RECORD.bits) + 0.5) * UI
    currents = np.interp(centres, points[:, 0], points[:, 1])
    assert np.allclose(currents, RECORD.currents(), atol=1e-12, rtol=0)
    changes = np.nonzero(np.diff(RECORD.currents()))[0] + 1
    middles = np.interp(changes * UI, points[:, 0], points[:, 1])
    halfway = (RECORD.currents()[changes - 1] + RECORD.currents()[changes]) / 2
    assert np.allclose(middles, halfway, atol=1e-12, rtol=0)
    assert points[-1, 0] < RECORD.duration


def test_committed_stimulus_is_current(tmp_path):
    out = tmp_path / "record.inc"
    subprocess.run([sys.executable, "-m", "easylight.prbs", "overload", "--out", out],
                   cwd=ROOT, check=True)
    committed = (ROOT / "benches" / "overload_record.inc").read_text().splitlines()
    fresh = out.read_text().splitlines()
    assert "generated" in committed[0].lower() and "make patterns" in committed[0]
    assert committed[2:] == fresh[2:]


# The bench stops a little after the record, so that the last bit's sample
# lies inside the output.
def test_bench_runs_past_the_record():
    deck = (ROOT / "benches" / "overload.sp").read_text()
    match = re.search(r"^tran\s+1p\s+([0-9.]+)n\b", deck, re.MULTILINE)
    assert match
    stop = float(match.group(1)) * 1e-9
    assert RECORD.duration + 0.2e-9 <= stop <= RECORD.duration + 2e-9


# ---------------------------------------------------------------- clean record

def test_clean_record():
    time, volts = output(output_levels())
    result = measure(time, volts)
    assert result.latency == pytest.approx(LATENCY, abs=1e-15)
    assert result.eye_height == pytest.approx(2 * BURST, abs=1e-9)
    assert result.jitter == pytest.approx(0.0, abs=1e-15)
    assert result.bits_wrong == 0
    assert result.recovery == 0.0
    assert result.tail_height == pytest.approx(2 * LEVEL, abs=1e-9)


@pytest.mark.parametrize("rise_delay", [8e-12, -8e-12])
def test_burst_jitter_from_late_rising_edges(rise_delay):
    time, volts = output(output_levels(), rise_delay=rise_delay)
    result = measure(time, volts)
    assert result.jitter == pytest.approx(8e-12, abs=1e-15)
    assert result.eye_height == pytest.approx(2 * BURST, abs=1e-9)
    assert result.bits_wrong == 0


# ---------------------------------------------------------------- wrong bits

def isolated_burst_bits(count):
    """Burst bits that differ from both neighbours, spread over the burst."""
    index = np.arange(RECORD.burst_start + 1, RECORD.burst_stop - 1)
    lone = index[(BITS[index] != BITS[index - 1]) & (BITS[index] != BITS[index + 1])]
    chosen = lone[np.linspace(0, lone.size - 1, count).astype(int)]
    assert np.unique(chosen).size == count
    assert count == 1 or set(BITS[chosen]) == {0, 1}
    return chosen


# A wrong bit sits at 30 % of the burst level on the wrong side of 0 V, so
# the closed eye is flat across the bit and exactly -0.6 times the level.
@pytest.mark.parametrize("count", [1, 7])
def test_known_wrong_bits(count):
    levels = output_levels()
    wrong = isolated_burst_bits(count)
    levels[wrong] = -0.3 * levels[wrong]
    result = measure(*output(levels))
    assert result.bits_wrong == count
    assert result.eye_height == pytest.approx(-0.6 * BURST, abs=1e-9)
    assert result.jitter == pytest.approx(0.0, abs=1e-15)
    assert result.recovery == 0.0


# ---------------------------------------------------------------- recovery

# An offset D exp(-t / tau) after the burst holds the bits of one sign
# within the 15 mV margin until D exp(-t / tau) = LEVEL - 15 mV.
@pytest.mark.parametrize("size, tau", [(0.190, 20e-9), (-0.190, 20e-9), (0.190, 40e-9)])
def test_recovery_of_decaying_offset(size, tau):
    time, volts = output(output_levels(), offset=decaying_offset(size, tau))
    result = measure(time, volts)
    expected = tau * np.log(abs(size) / (LEVEL - 0.015))
    assert result.recovery == pytest.approx(expected, rel=0.03)

    # the last late bit is the last one of the offset's opposite sign before that time
    after = np.arange(RECORD.burst_stop, RECORD.bits)
    centres = LATENCY + (after + 0.5) * UI
    against = (BITS[after] > 0) if size < 0 else (BITS[after] == 0)
    last = after[against & (centres - BURST_END <= expected)][-1]
    assert result.recovery == pytest.approx((last + 1 - RECORD.burst_stop) * UI, abs=1e-15)

    settled = RECORD.duration - RECORD.settled_bits * UI - BURST_END
    assert result.tail_height == pytest.approx(
        2 * LEVEL, abs=2 * abs(size) * np.exp(-settled / tau) + 1e-9)
    assert result.eye_height == pytest.approx(2 * BURST, abs=1e-9)


def test_wider_margin_recovers_later():
    time, volts = output(output_levels(), offset=decaying_offset(0.190, 20e-9))
    result = measure(time, volts, margin=0.030)
    assert result.recovery == pytest.approx(20e-9 * np.log(0.190 / 0.020), rel=0.03)


def slow_offset(size_at_end):
    """An offset of 190 mV after the burst that is still size_at_end at the record's end."""
    return decaying_offset(0.190, (RECORD.duration - BURST_END) / np.log(0.190 / size_at_end))


# With 40 mV left, the zeros of the last two periods keep less than 15 mV,
# and with 80 mV the output no longer crosses 0 V there.
@pytest.mark.parametrize("size_at_end, message", [(0.040, "not recovered"),
                                                  (0.080, "no settled eye")])
def test_never_recovers(size_at_end, message):
    time, volts = output(output_levels(), offset=slow_offset(size_at_end))
    with pytest.raises(ExtractionError, match=message):
        measure(time, volts)


# ---------------------------------------------------------------- failures

def test_swapped_output_fails():
    time, volts = output(output_levels())
    with pytest.raises(ExtractionError, match="inverted"):
        measure(time, -volts)


@pytest.mark.parametrize("span", [250e-9, RECORD.duration])
def test_truncated_record_fails(span):
    time, volts = output(output_levels(), latency=80e-12, span=span)
    with pytest.raises(ExtractionError, match="ends at"):
        measure(time, volts)


# ---------------------------------------------------------------- command line

def test_cli_prints_five_figures(tmp_path):
    levels = output_levels()
    levels[isolated_burst_bits(3)] *= -0.3
    time, volts = output(levels, offset=decaying_offset(0.190, 20e-9))
    result = run_overload(write_wrdata(tmp_path / "overload.txt", time, volts))
    assert result.returncode == 0, result.stderr

    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["overload_eye_mv", "overload_dj_ps", "overload_bits_wrong",
                             "recovery_ns", "tail_eye_mv"]
    assert float(figures["overload_eye_mv"]) == pytest.approx(-180.0, abs=0.01)
    assert float(figures["overload_dj_ps"]) == pytest.approx(0.0, abs=0.01)
    assert figures["overload_bits_wrong"] == "3"
    assert float(figures["recovery_ns"]) == pytest.approx(20 * np.log(190 / 35), rel=0.03)
    assert float(figures["tail_eye_mv"]) == pytest.approx(100.0, abs=0.1)


def test_cli_never_recovers_fails(tmp_path):
    time, volts = output(output_levels(), offset=slow_offset(0.040))
    result = run_overload(write_wrdata(tmp_path / "stuck.txt", time, volts))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("overload:") and "not recovered" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("missing.txt",             "no such file"),
    ("empty.txt",               "empty"),
    ("overload_garbled.txt",    "garbled"),
    ("overload_truncated.txt",  "ends at"),
])
def test_cli_bad_input_fails(name, message):
    result = run_overload(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("overload:") and message in result.stderr
