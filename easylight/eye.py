# ============================================================================
# eye.py - PRBS eye height and deterministic jitter
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from easylight import ExtractionError, read_wrdata
from easylight.prbs import PERIOD, RECORD_BITS, TAPS, prbs_bits

PHASE_STEPS  = 100     # coarse sampling phases per UI
REFINE_STEPS = 50      # fine phases on each side of the best coarse one
SLACK        = 1e-6    # relative tolerance on whole pattern lengths
TIE          = 1e-9    # V, eye heights closer than this are equal


@dataclass
class Eye:
    height: float      # V, about the 0 V threshold
    jitter: float      # s, peak-to-peak spread of the 0 V crossings
    latency: float     # s, modulo the pattern length
    crossing: float    # s, circular mean crossing phase within the UI
    crossings: int     # 0 V crossings in the window
    phase: float       # s, best sampling offset from the bit centres


# ---------------------------------------------------------------- input

def load_waveform(path):
    """Time and differential output (columns 1 and 2) of a wrdata file."""
    _, data = read_wrdata(path)
    if data.shape[1] < 2:
        raise ExtractionError(f"{path}: need a time and an output column, found one column")
    time, volts = data[:, 0], data[:, 1]
    _check_time(time, str(path))
    return time, volts


def _check_time(time, source):
    if time.size < 2:
        raise ExtractionError(f"{source}: fewer than two time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 2
        raise ExtractionError(f"{source}: time does not increase at data row {row}")


def window(time, volts, start, stop):
    """Samples inside [start, stop], with interpolated end points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, volts)], volts[inside],
                        [np.interp(stop, time, volts)]))
    return t, v


# ---------------------------------------------------------------- crossings

def zero_crossings(time, volts):
    """Times where the waveform passes 0 V, linearly interpolated."""
    positive = volts >= 0
    i = np.nonzero(positive[:-1] != positive[1:])[0]
    return time[i] - volts[i] * (time[i + 1] - time[i]) / (volts[i + 1] - volts[i])


def fold_crossings(crossings, ui):
    """Circular mean phase of the crossings and their offsets from it.

    The fold is centred on the circular mean, so a cluster that straddles
    the UI boundary stays in one piece.
    """
    angle = 2 * np.pi * np.mod(crossings, ui) / ui
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    centre = np.mod(mean / (2 * np.pi) * ui, ui)
    offsets = np.mod(crossings - centre + ui / 2, ui) - ui / 2
    return centre, offsets


# ---------------------------------------------------------------- alignment

def align(centres, values, reference):
    """Cyclic shift of the reference that best matches bit-centre samples.

    Returns the shift s for which centre k carries reference[(k + s) % N].
    Raises ExtractionError when the best match has inverted polarity.
    """
    n = reference.size
    folded = np.bincount(np.arange(centres.size) % n,
                         weights=values - np.mean(values), minlength=n)
    signed = 2.0 * reference - 1.0
    score = np.fft.irfft(np.conj(np.fft.rfft(folded)) * np.fft.rfft(signed), n=n)

    shift = int(np.argmax(np.abs(score)))
    if score[shift] < 0:
        raise ExtractionError(
            "the output matches the pattern only when inverted (bit 1 gives a "
            "negative output), so the outputs are swapped")
    return shift


# ---------------------------------------------------------------- eye opening

def eye_heights(time, volts, centres, ones, phases, start, stop):
    """Eye height at each phase offset from the bit centres.

    Bit k holds the samples from half a UI before centres[k] to half a UI
    after it. ones marks the bits that are 1, and only samples inside
    [start, stop] count.
    """
    result = np.empty(phases.size)
    rows = max(1, 2_000_000 // max(centres.size, 1))
    for i in range(0, phases.size, rows):
        t = centres[None, :] + phases[i:i + rows, None]
        v = np.interp(t, time, volts)
        valid = (t >= start) & (t <= stop)
        lowest_one = np.where(valid & ones[None, :], v, np.inf).min(axis=1)
        highest_zero = np.where(valid & ~ones[None, :], v, -np.inf).max(axis=1)
        result[i:i + rows] = 2 * np.minimum(lowest_one, -highest_zero)
    return result


def best_phase(time, volts, centres, ones, ui, start, stop):
    """Phase offset from the bit centres with the largest eye height, and that height.

    A coarse scan over one UI is refined around its best phase. Where
    phases tie, as on the flat top of an NRZ eye or a closed eye that one
    bit holds at a constant level, the middle of the tied run is taken.
    """
    step = ui / PHASE_STEPS
    coarse = -ui / 2 + step * np.arange(PHASE_STEPS)
    coarse_heights = eye_heights(time, volts, centres, ones, coarse, start, stop)
    best = coarse[_middle_of_best(coarse_heights)]

    fine = best + step / REFINE_STEPS * np.arange(-REFINE_STEPS, REFINE_STEPS + 1)
    fine = np.clip(fine, -ui / 2, ui / 2)
    fine_heights = eye_heights(time, volts, centres, ones, fine, start, stop)
    if fine_heights.max() > coarse_heights.max() + TIE:
        best = fine[_middle_of_best(fine_heights)]
    return float(best), float(max(coarse_heights.max(), fine_heights.max()))


def _middle_of_best(heights):
    """Index in the middle of the longest run of tied best heights."""
    tied = (heights >= heights.max() - TIE).astype(int)
    steps = np.diff(np.concatenate(([0], tied, [0])))
    starts, stops = np.nonzero(steps == 1)[0], np.nonzero(steps == -1)[0]
    longest = int(np.argmax(stops - starts))
    return int((starts[longest] + stops[longest] - 1) // 2)


def measure(time, volts, ui=100e-12, start=None, stop=None, pattern="prbs7", bits=None):
    """Eye height and deterministic jitter of a PRBS waveform.

    The window [start, stop] must hold at least one pattern length (`bits`
    bits, by default one record of the pattern) of data.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1:
        raise ExtractionError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ExtractionError("waveform holds non-finite values")
    _check_time(time, "waveform")
    if not ui > 0:
        raise ExtractionError("unit interval must be positive")
    if pattern not in TAPS:
        raise ExtractionError(f"unknown pattern {pattern!r}")

    # pattern and window
    count = RECORD_BITS[pattern] if bits is None else int(bits)
    reference = prbs_bits(pattern, max(count, 0))
    if reference.min(initial=1) == reference.max(initial=0):
        raise ExtractionError(f"the first {count} bits of {pattern} hold no 0 and 1 pair")

    start = time[0] if start is None else max(float(start), time[0])
    stop = time[-1] if stop is None else min(float(stop), time[-1])
    span = stop - start
    if span < count * ui * (1 - SLACK):
        raise ExtractionError(
            f"window holds {max(span, 0) * 1e9:.4g} ns of data, less than one "
            f"pattern length of {count} bits ({count * ui * 1e9:.4g} ns)")
    t_window, v_window = window(time, volts, start, stop)

    # mean crossing
    crossings = zero_crossings(t_window, v_window)
    if crossings.size == 0:
        raise ExtractionError("the output never crosses 0 V in the window")
    crossing, _ = fold_crossings(crossings, ui)

    # bit centres lie half a UI after the mean crossing
    first_centre = crossing + ui / 2 + ui * np.ceil((start - crossing - ui / 2) / ui)
    centres = first_centre + ui * np.arange(int(np.floor((stop - first_centre) / ui)) + 1)
    shift = align(centres, np.interp(centres, time, volts), reference)

    # latency, taken below one pattern length
    periods = (first_centre / ui - 0.5 - shift) / count
    first_index = shift + count * int(np.floor(periods + SLACK))
    latency = first_centre - (first_index + 0.5) * ui

    # A record shorter than the pattern period does not repeat, so the
    # window is cut to the bits it holds and nothing wraps around.
    if count % PERIOD[pattern] != 0:
        start = max(start, latency)
        stop = min(stop, latency + count * ui)
        t_window, v_window = window(time, volts, start, stop)
        crossings = zero_crossings(t_window, v_window)
        if crossings.size == 0:
            raise ExtractionError("the output never crosses 0 V within the record")

    # jitter
    _, offsets = fold_crossings(crossings, ui)
    jitter = float(np.ptp(offsets))

    # eye over one UI, then refined around the best phase
    k = np.arange(-1, centres.size + 1)
    bit_centres = first_centre + k * ui
    ones = reference[(first_index + k) % count].astype(bool)

    phase, height = best_phase(time, volts, bit_centres, ones, ui, start, stop)

    return Eye(height=height, jitter=jitter, latency=float(latency),
               crossing=float(crossing), crossings=int(crossings.size), phase=phase)


def eye_height(time, volts, **options):
    """Eye height in volts (see measure)."""
    return measure(time, volts, **options).height


def deterministic_jitter(time, volts, **options):
    """Peak-to-peak 0 V crossing spread in seconds (see measure)."""
    return measure(time, volts, **options).jitter


def file_measure(function, path, **options):
    """A waveform measurement applied to a wrdata file, whose name any error carries."""
    time, volts = load_waveform(path)
    try:
        return function(time, volts, **options)
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None


def measure_file(path, **options):
    return file_measure(measure, path, **options)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easylight.eye")
    parser.add_argument("file", help="ngspice wrdata file, time then output")
    parser.add_argument("--ui", type=float, default=100e-12, help="unit interval, s")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    parser.add_argument("--pattern", choices=sorted(TAPS), default="prbs7")
    parser.add_argument("--bits", type=int, help="pattern length in bits")
    args = parser.parse_args(argv)

    try:
        eye = measure_file(args.file, ui=args.ui, start=args.start, stop=args.stop,
                           pattern=args.pattern, bits=args.bits)
    except ExtractionError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    print(f"eye_height_mv = {eye.height * 1e3:.4g}")
    print(f"dj_ps = {eye.jitter * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
