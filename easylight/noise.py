# ============================================================================
# noise.py - integrated input noise from an ngspice .noise run
# ============================================================================

import argparse
import sys

import numpy as np

from easylight import ExtractionError, read_wrdata

F_FROM       = 1e6       # Hz
F_TO         = 7.77e9    # Hz, 1.11 times the 7 GHz bandwidth
EDGE_SLACK   = 1e-9      # relative tolerance on the band edges
SERIES_LIMIT = 1e-8      # below this exponent the segment integral uses its limit


# ---------------------------------------------------------------- input

def load_spectrum(path, column="inoise_spectrum"):
    """Frequency and one density column of a .noise wrdata file."""
    names, data = read_wrdata(path)
    if not names:
        raise ExtractionError(f"{path}: no header line naming the columns")
    if names[0] != "frequency":
        raise ExtractionError(f"{path}: first column is {names[0]!r}, not frequency")
    if column not in names[1:]:
        raise ExtractionError(f"{path}: no column {column!r} (found {', '.join(names)})")
    return data[:, 0], data[:, names.index(column)]


# ---------------------------------------------------------------- integration

def _log_log(x, f0, f1, y0, y1):
    """Power-law interpolation of y at x, linear where an end is zero."""
    if y0 > 0 and y1 > 0:
        return y0 * (y1 / y0) ** (np.log(x / f0) / np.log(f1 / f0))
    return y0 + (y1 - y0) * (x - f0) / (f1 - f0)


def _segment(f0, f1, y0, y1):
    """Integral of the power law through (f0, y0) and (f1, y1)."""
    if y0 <= 0 or y1 <= 0:
        return 0.5 * (y0 + y1) * (f1 - f0)
    span = np.log(f1 / f0)
    exponent = (np.log(y1 / y0) / span + 1) * span
    if abs(exponent) < SERIES_LIMIT:
        return y0 * f0 * span
    return y0 * f0 * span * np.expm1(exponent) / exponent


def integrate_power(frequency, density, f_from=F_FROM, f_to=F_TO):
    """Integral of density squared over [f_from, f_to].

    The squared density is taken as a power law between data points, which
    is the log-log interpolation of the density, and each segment is
    integrated in closed form. A segment with a zero end is taken as linear.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # checks
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ExtractionError("need at least two frequency points with one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ExtractionError("spectrum holds non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ExtractionError("frequency must be positive and increasing")
    if np.any(density < 0):
        row = int(np.nonzero(density < 0)[0][0]) + 1
        raise ExtractionError(f"negative noise density in data row {row}")
    if not 0 < f_from < f_to:
        raise ExtractionError(f"band {f_from:g} to {f_to:g} Hz is empty")
    if f_from < frequency[0] * (1 - EDGE_SLACK) or f_to > frequency[-1] * (1 + EDGE_SLACK):
        raise ExtractionError(
            f"band {f_from:g} to {f_to:g} Hz is outside the data "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    f_from = max(f_from, frequency[0])
    f_to = min(f_to, frequency[-1])

    # band edges on the data
    power = density ** 2
    inner = (frequency > f_from) & (frequency < f_to)
    edges = []
    for x in (f_from, f_to):
        i = min(max(int(np.searchsorted(frequency, x)) - 1, 0), frequency.size - 2)
        edges.append(_log_log(x, frequency[i], frequency[i + 1], power[i], power[i + 1]))
    f = np.concatenate(([f_from], frequency[inner], [f_to]))
    y = np.concatenate(([edges[0]], power[inner], [edges[1]]))

    return float(sum(_segment(f[i], f[i + 1], y[i], y[i + 1]) for i in range(f.size - 1)))


def integrated_rms(frequency, density, f_from=F_FROM, f_to=F_TO):
    """Rms value of the density integrated over [f_from, f_to]."""
    return float(np.sqrt(integrate_power(frequency, density, f_from, f_to)))


def rms_file(path, f_from=F_FROM, f_to=F_TO, column="inoise_spectrum"):
    frequency, density = load_spectrum(path, column)
    try:
        return integrated_rms(frequency, density, f_from, f_to)
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easylight.noise")
    parser.add_argument("file", help="ngspice wrdata file of a .noise run")
    parser.add_argument("--from", dest="f_from", type=float, default=F_FROM, help="Hz")
    parser.add_argument("--to", dest="f_to", type=float, default=F_TO, help="Hz")
    parser.add_argument("--column", default="inoise_spectrum")
    args = parser.parse_args(argv)

    try:
        rms = rms_file(args.file, args.f_from, args.f_to, args.column)
    except ExtractionError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # the density is taken as A/sqrt(Hz)
    print(f"in_rms_ua = {rms * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
