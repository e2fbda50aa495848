# ============================================================================
# overload.py - overload record, burst eye and recovery time
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from easylight import ExtractionError
from easylight.eye import best_phase, file_measure, fold_crossings, window, zero_crossings
from easylight.eye import measure as measure_eye
from easylight.prbs import PERIOD, level_points, prbs_bits

RECOVERY_MARGIN = 15e-3    # V, half the specification's 30 mV eye
SETTLED_PERIODS = 2        # pattern periods at the end of the tail


# ---------------------------------------------------------------- record

@dataclass(frozen=True)
class Record:
    pattern:     str   = "prbs7"
    ui:          float = 100e-12    # s
    edge:        float = 25e-12     # s, 0-100 %
    mean:        float = 1e-3       # A
    swing:       float = 50e-6      # A peak-to-peak, lead and tail
    burst_swing: float = 2e-3       # A peak-to-peak
    lead_bits:   int   = 254
    burst_bits:  int   = 254
    tail_bits:   int   = 3048

    @property
    def bits(self):
        return self.lead_bits + self.burst_bits + self.tail_bits

    @property
    def burst_start(self):
        return self.lead_bits

    @property
    def burst_stop(self):
        return self.lead_bits + self.burst_bits

    @property
    def settled_bits(self):
        return SETTLED_PERIODS * PERIOD[self.pattern]

    @property
    def duration(self):
        return self.bits * self.ui

    def pattern_bits(self):
        return prbs_bits(self.pattern, self.bits)

    def currents(self):
        """Photocurrent of each bit in amperes."""
        swing = np.full(self.bits, self.swing)
        swing[self.burst_start:self.burst_stop] = self.burst_swing
        return self.mean + swing * (self.pattern_bits() - 0.5)

    def stimulus_points(self):
        """PWL corners of the photocurrent.

        The waveform starts at the mean, so a transient analysis starts from
        the operating point with the offset loop settled, and reaches the
        first bit's level one edge later.
        """
        points = level_points(self.currents(), self.ui, self.edge)
        return [(0.0, self.mean), (self.edge, points[0][1])] + points[1:]


RECORD = Record()


def write_stimulus(path, record=RECORD, command=None, per_line=4):
    """Write an ngspice include file holding subcircuit overload_record p n."""
    points = record.stimulus_points()
    command = command or "easylight.overload.write_stimulus()"
    lines = [
        "* Generated file, do not edit. Regenerate it with make patterns, which runs:",
        f"*   {command}",
        f"* {record.pattern}, ui {record.ui:g} s, edge {record.edge:g} s (0-100 %), "
        f"mean {record.mean:g} A",
        f"* {record.lead_bits} bits at {record.swing:g} App, {record.burst_bits} bits at "
        f"{record.burst_swing:g} App, {record.tail_bits} bits at {record.swing:g} App",
        "* the current flows from p through the source into n",
        "",
        ".subckt overload_record p n",
        "Irec p n PWL(",
    ]
    for i in range(0, len(points), per_line):
        chunk = points[i:i + per_line]
        lines.append("+ " + "  ".join(f"{t:.12g} {amps:.9g}" for t, amps in chunk))
    lines += ["+ )", ".ends overload_record", ""]

    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- figures

@dataclass
class Overload:
    eye_height: float      # V, burst bits at the burst's best phase
    jitter: float          # s, peak-to-peak spread of the burst's 0 V crossings
    bits_wrong: int        # burst bits on the wrong side of 0 V
    recovery: float        # s, burst end to the end of the last late tail bit
    tail_height: float     # V, settled eye over the last two pattern periods
    latency: float         # s, settled latency of the channel
    burst_phase: float     # s, sampling offset from the bit centres
    tail_phase: float      # s


def measure(time, volts, record=RECORD, margin=RECOVERY_MARGIN):
    """Overload figures of the differential output over one record."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    ui = record.ui
    bits = record.pattern_bits()

    # settled eye and latency
    end = record.duration
    if time[-1] < end:
        raise ExtractionError(
            f"the output ends at {time[-1] * 1e9:.4g} ns, before the record's end at "
            f"{end * 1e9:.4g} ns")
    try:
        tail = measure_eye(time, volts, ui=ui, start=end - record.settled_bits * ui, stop=end,
                           pattern=record.pattern)
    except ExtractionError as error:
        raise ExtractionError(f"no settled eye in the last two pattern periods: {error}") from None
    latency = tail.latency
    last_sample = latency + (record.bits - 0.5) * ui + tail.phase
    if last_sample > time[-1]:
        raise ExtractionError(
            f"the output ends at {time[-1] * 1e9:.4g} ns, before the last bit's sample "
            f"at {last_sample * 1e9:.4g} ns")

    # burst eye
    burst = np.arange(record.burst_start, record.burst_stop)
    centres = latency + (burst + 0.5) * ui
    ones = bits[burst] > 0
    burst_phase, height = best_phase(time, volts, centres, ones, ui, time[0], time[-1])
    samples = np.interp(centres + burst_phase, time, volts)
    wrong = int(np.count_nonzero(np.where(ones, samples, -samples) < 0))

    # burst jitter
    crossings = zero_crossings(*window(time, volts, centres[0], centres[-1]))
    if crossings.size == 0:
        raise ExtractionError("the output never crosses 0 V during the burst")
    _, offsets = fold_crossings(crossings, ui)

    # recovery
    after = np.arange(record.burst_stop, record.bits)
    samples = np.interp(latency + (after + 0.5) * ui + tail.phase, time, volts)
    late = after[np.where(bits[after] > 0, samples, -samples) < margin]
    if late.size and late[-1] >= record.bits - record.settled_bits:
        raise ExtractionError(
            f"the output has not recovered by the end of the record: bit {late[-1]} "
            f"({(late[-1] - record.burst_stop + 1) * ui * 1e9:.4g} ns after the burst) "
            f"is less than {margin * 1e3:.4g} mV on its side of 0 V")
    recovery = (late[-1] + 1 - record.burst_stop) * ui if late.size else 0.0

    return Overload(eye_height=height, jitter=float(np.ptp(offsets)), bits_wrong=wrong,
                    recovery=float(recovery), tail_height=tail.height, latency=latency,
                    burst_phase=burst_phase, tail_phase=tail.phase)


def measure_file(path, **options):
    return file_measure(measure, path, **options)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easylight.overload")
    parser.add_argument("file", help="ngspice wrdata file, time then differential output")
    parser.add_argument("--margin", type=float, default=RECOVERY_MARGIN,
                        help="distance from 0 V that a recovered bit keeps, V")
    args = parser.parse_args(argv)

    try:
        result = measure_file(args.file, margin=args.margin)
    except ExtractionError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    print(f"overload_eye_mv = {result.eye_height * 1e3:.4g}")
    print(f"overload_dj_ps = {result.jitter * 1e12:.4g}")
    print(f"overload_bits_wrong = {result.bits_wrong}")
    print(f"recovery_ns = {result.recovery * 1e9:.4g}")
    print(f"tail_eye_mv = {result.tail_height * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
