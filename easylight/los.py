# ============================================================================
# los.py - LOS assert, deassert and hysteresis from a split run
# ============================================================================
"""LOS levels from the rectifier's mean output and the comparator's trips.

The input file holds lines written by the los bench:

    point AMPLITUDE_MVPP MEAN_V     the rectifier's mean at a PRBS amplitude (three or more)
    assert_trip V                   filter input where LOS rises, ramping down
    deassert_trip V                 filter input where LOS falls, ramping up
    dc_assert_mvpp VALUE            optional, the DC method's assert level

The amplitude at which the rectifier's mean reaches each trip is read from
the points, piecewise linear, and extended linearly past the end points.
"""

import argparse
import math
import sys

import numpy as np

from easylight import ExtractionError

REACH = 0.5      # extension past the points, as a share of their span


# ---------------------------------------------------------------- input

def read_levels(path):
    points, trips, extra = [], {}, {}
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ExtractionError(f"{path}: line {number} is not numeric: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"{path}: line {number} holds a value that is not finite")
        key = fields[0]
        if key == "point" and len(values) == 2:
            points.append(tuple(values))
        elif key in ("assert_trip", "deassert_trip") and len(values) == 1:
            trips[key] = values[0]
        elif key == "dc_assert_mvpp" and len(values) == 1:
            extra[key] = values[0]
        else:
            raise ExtractionError(f"{path}: line {number} is not understood: {line!r}")
    if len(points) < 3:
        raise ExtractionError(f"{path}: {len(points)} rectifier points, need 3")
    for key in ("assert_trip", "deassert_trip"):
        if key not in trips:
            raise ExtractionError(f"{path}: no {key} line")
    return sorted(points), trips, extra


# ---------------------------------------------------------------- levels

def amplitude_at(points, level):
    """Amplitude whose rectifier mean equals level."""
    amplitude = np.array([point[0] for point in points])
    mean = np.array([point[1] for point in points])
    if np.any(np.diff(amplitude) <= 0):
        raise ExtractionError("two rectifier points share an amplitude")
    if np.any(np.diff(mean) <= 0):
        raise ExtractionError("the rectifier's mean does not rise with the amplitude")
    if mean[0] <= level <= mean[-1]:
        return float(np.interp(level, mean, amplitude))
    ends = (0, 1) if level < mean[0] else (-2, -1)
    slope = (amplitude[ends[1]] - amplitude[ends[0]]) / (mean[ends[1]] - mean[ends[0]])
    anchor = ends[0] if level < mean[0] else ends[1]
    value = float(amplitude[anchor] + slope * (level - mean[anchor]))
    span = amplitude[-1] - amplitude[0]
    if value < amplitude[0] - REACH * span or value > amplitude[-1] + REACH * span:
        raise ExtractionError(f"a trip at {level:.6g} V lies far outside the points "
                              f"({amplitude[0]:g} to {amplitude[-1]:g} mVpp)")
    if value <= 0:
        raise ExtractionError(f"a trip at {level:.6g} V reads as {value:.4g} mVpp")
    return value


def los_levels(points, trips):
    if not trips["deassert_trip"] > trips["assert_trip"]:
        raise ExtractionError("the deassert trip is not above the assert trip")
    assert_mvpp = amplitude_at(points, trips["assert_trip"])
    deassert_mvpp = amplitude_at(points, trips["deassert_trip"])
    return assert_mvpp, deassert_mvpp, 20 * math.log10(deassert_mvpp / assert_mvpp)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", help="levels written by the los bench")
    args = parser.parse_args(argv)
    try:
        points, trips, extra = read_levels(args.file)
        assert_mvpp, deassert_mvpp, hysteresis = los_levels(points, trips)
        agreement = None
        if "dc_assert_mvpp" in extra:
            if extra["dc_assert_mvpp"] <= 0:
                raise ExtractionError("the DC assert level is not positive")
            agreement = 20 * math.log10(extra["dc_assert_mvpp"] / assert_mvpp)
    except ExtractionError as error:
        print(f"los: {error}", file=sys.stderr)
        return 1
    print(f"assert_mvpp = {assert_mvpp:.4g}")
    print(f"deassert_mvpp = {deassert_mvpp:.4g}")
    print(f"hysteresis_db = {hysteresis:.4g}")
    if agreement is not None:
        print(f"dc_agreement_db = {agreement:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
