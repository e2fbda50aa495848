# ============================================================================
# settle.py - settling time of a limited output after EN rises
# ============================================================================
"""Settling of swing, balance and LOS over the cycles of a square-wave input.

The input is an ngspice wrdata file with time, the differential output and
the LOS flag. Each period of the square wave is one cycle. The output has
settled from the first cycle after which every cycle keeps its swing and its
balance (the cycle's mean) within the tolerance of the final swing, with LOS
below its threshold. The final values are those of the last cycle.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from easylight import ExtractionError, read_wrdata


@dataclass
class Settling:
    settle: float      # s, from EN rising until the output stays settled
    swing: float       # V, peak-to-peak of the last cycle
    balance: float     # V, mean of the last cycle
    cycles: int        # whole cycles in the run


# ---------------------------------------------------------------- cycles

def cycle_figures(time, volts, flag, start, period):
    """Swing, balance and largest flag of each whole cycle from start."""
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 2:
        raise ExtractionError(f"the run holds {count} whole cycles after {start:g} s, need 2")
    figures = []
    for index in range(count):
        begin = start + index * period
        end = begin + period
        inside = (time > begin) & (time < end)
        t = np.concatenate(([begin], time[inside], [end]))
        v = np.concatenate(([np.interp(begin, time, volts)], volts[inside], [np.interp(end, time, volts)]))
        f = np.concatenate(([np.interp(begin, time, flag)], flag[inside], [np.interp(end, time, flag)]))
        mean = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / period
        figures.append((np.max(v) - np.min(v), mean, np.max(f)))
    return np.array(figures)


def settling(time, volts, flag, enable, start, period, threshold, tolerance, least_swing):
    """Settling time from enable, measured on the cycles from start."""
    if not start >= enable:
        raise ExtractionError(f"the first cycle at {start:g} s starts before EN rises at {enable:g} s")
    figures = cycle_figures(time, volts, flag, start, period)
    swing, balance = figures[-1, 0], figures[-1, 1]
    band = tolerance * swing
    good = ((np.abs(figures[:, 0] - swing) <= band)
            & (np.abs(figures[:, 1] - balance) <= band)
            & (figures[:, 2] < threshold))
    if swing < least_swing or not good[-1]:
        # never settled: the whole run counts
        return Settling(time[-1] - enable, swing, balance, len(figures))
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    return Settling(start + first * period - enable, swing, balance, len(figures))


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice wrdata file: time, differential output, LOS")
    parser.add_argument("--enable", type=float, required=True, help="time EN rises, s")
    parser.add_argument("--start", type=float, required=True, help="start of the first cycle, s")
    parser.add_argument("--period", type=float, required=True, help="period of the square wave, s")
    parser.add_argument("--threshold", type=float, required=True, help="LOS counts as high above this, V")
    parser.add_argument("--tolerance", type=float, default=0.1, help="share of the final swing")
    parser.add_argument("--least-swing", type=float, default=0.1, help="a final swing below this never settles, V")
    args = parser.parse_args(argv)
    try:
        _, data = read_wrdata(args.file)
        if data.shape[1] != 3:
            raise ExtractionError(f"{args.file}: need time, output and LOS columns, found {data.shape[1]}")
        time = data[:, 0]
        if np.any(np.diff(time) <= 0):
            raise ExtractionError(f"{args.file}: time does not increase")
        if args.period <= 0:
            raise ExtractionError("the period must be positive")
        result = settling(time, data[:, 1], data[:, 2], args.enable, args.start, args.period,
                          args.threshold, args.tolerance, args.least_swing)
    except ExtractionError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {result.settle * 1e6:.4g}")
    print(f"final_swing_mvpp = {result.swing * 1e3:.4g}")
    print(f"final_balance_mv = {result.balance * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
