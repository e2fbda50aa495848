# ============================================================================
# prbs.py - PRBS patterns and their PWL stimulus files
# ============================================================================

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- patterns

# name     register length and feedback tap (x^length + x^tap + 1)
TAPS = {
    "prbs7":  (7, 6),
    "prbs31": (31, 28),
}

PERIOD = {name: 2 ** length - 1 for name, (length, _) in TAPS.items()}

# PRBS31 is judged on a 2^16-bit record rather than its full period
RECORD_BITS = {
    "prbs7":  127,
    "prbs31": 65536,
}

LOW_LEVEL  = -0.5
HIGH_LEVEL = 0.5


def prbs_bits(pattern, count):
    """Return the first `count` bits of a PRBS pattern as a uint8 array.

    The Fibonacci register starts with every stage at 1. Each clock shifts
    the register by one stage, the last stage is the output, and the XOR of
    the last stage and the tap stage enters the first. Element 0 is the
    first bit out, so a PRBS7 record begins 1111111 0000001 0000011.
    """
    if pattern not in TAPS:
        raise ValueError(f"unknown pattern {pattern!r}, expected one of {sorted(TAPS)}")
    if count < 0:
        raise ValueError("bit count must not be negative")

    length, tap = TAPS[pattern]
    bits = np.ones(max(count, length), dtype=np.uint8)

    # The output obeys b[n] = b[n - tap] ^ b[n - length], so blocks of
    # `tap` bits can be filled at once.
    for n in range(length, count, tap):
        stop = min(n + tap, count)
        bits[n:stop] = bits[n - tap:stop - tap] ^ bits[n - length:stop - length]

    return bits[:count]


# ---------------------------------------------------------------- PWL stimulus

def pwl_points(bits, ui, edge, delay=0.0, low=LOW_LEVEL, high=HIGH_LEVEL):
    """Corner points of an NRZ waveform, edges centred on bit boundaries."""
    return level_points(np.where(np.asarray(bits) > 0, high, low), ui, edge, delay)


def level_points(levels, ui, edge, delay=0.0):
    """Corner points of a waveform holding one level a bit, edges centred on bit boundaries."""
    if ui <= 0:
        raise ValueError("unit interval must be positive")
    if not 0 < edge < ui:
        raise ValueError("edge time must be positive and shorter than one unit interval")
    if delay < 0:
        raise ValueError("delay must not be negative")

    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise ValueError("no bits to write")
    points = [(0.0, float(levels[0]))]
    for k in np.nonzero(levels[1:] != levels[:-1])[0] + 1:
        boundary = delay + k * ui
        points.append((boundary - edge / 2, float(levels[k - 1])))
        points.append((boundary + edge / 2, float(levels[k])))
    return points


def write_pwl(path, pattern, count, ui, edge, delay=0.0, command=None, per_line=4):
    """Write an ngspice include file holding subcircuit <pattern>_pattern."""
    points = pwl_points(prbs_bits(pattern, count), ui, edge, delay)
    command = command or f"easylight.prbs.write_pwl({pattern!r}, {count}, {ui!r}, {edge!r}, {delay!r})"

    lines = [
        "* Generated file, do not edit. Regenerate it with:",
        f"*   {command}",
        f"* {pattern}, {count} bits, ui {ui:g} s, edge {edge:g} s (0-100 %), delay {delay:g} s",
        f"* node pat is {LOW_LEVEL:g} V for bit 0 and {HIGH_LEVEL:g} V for bit 1",
        "",
        f".subckt {pattern}_pattern pat",
        "Vpat pat 0 PWL(",
    ]
    for i in range(0, len(points), per_line):
        chunk = points[i:i + per_line]
        lines.append("+ " + "  ".join(f"{t:.12g} {v:g}" for t, v in chunk))
    lines += ["+ )", f".ends {pattern}_pattern", ""]

    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m easylight.prbs")
    commands = parser.add_subparsers(dest="command", required=True)

    pwl = commands.add_parser("pwl", help="write a PWL pattern subcircuit")
    pwl.add_argument("--pattern", choices=sorted(TAPS), default="prbs7")
    pwl.add_argument("--bits", type=int, help="bit count (default: one record)")
    pwl.add_argument("--ui", type=float, default=100e-12, help="unit interval, s")
    pwl.add_argument("--edge", type=float, default=25e-12, help="0-100 %% edge time, s")
    pwl.add_argument("--delay", type=float, default=0.0, help="pattern shift, s")
    pwl.add_argument("--out", required=True, help="include file to write")

    overload = commands.add_parser("overload", help="write the overload record's photocurrent")
    overload.add_argument("--out", required=True, help="include file to write")

    args = parser.parse_args(argv)
    command = "python3 -m easylight.prbs " + shlex.join(argv)

    # imported here, because the overload module builds on this one
    if args.command == "overload":
        from easylight.overload import write_stimulus
        try:
            write_stimulus(args.out, command=command)
        except OSError as error:
            print(f"prbs: {error}", file=sys.stderr)
            return 1
        return 0

    count = args.bits if args.bits is not None else RECORD_BITS[args.pattern]
    if count < 1:
        parser.error("--bits must be at least 1")

    try:
        write_pwl(args.out, args.pattern, count, args.ui, args.edge, args.delay, command)
    except (ValueError, OSError) as error:
        print(f"prbs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
