#!/usr/bin/env python3
# ============================================================================
# plot_eye.py - eye diagrams of the runs of an eye bench
# ============================================================================
"""Plot the eye of every run under RUNDIR, one panel per run, into a PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib                      # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt        # noqa: E402

from easylight import ExtractionError, read_wrdata   # noqa: E402
from easylight.eye import measure                    # noqa: E402

PATTERN    = "prbs7"
BITS       = 127
DPI        = 90
ROW_WIDTH  = 800      # px
ROW_HEIGHT = 300      # px
TITLE      = 30       # px


# ---------------------------------------------------------------- inputs
def find_runs(folder, name="eye.txt"):
    """(run name, waveform file) of every run folder, in name order."""
    runs = []
    if (folder / name).is_file():
        runs.append((folder.name, folder / name))
    for child in sorted(folder.iterdir()):
        if (child / name).is_file():
            runs.append((child.name, child / name))
    return runs


def load(path):
    names, data = read_wrdata(path)
    if data.shape[1] < 2:
        raise ExtractionError(f"{path}: need a time and an output column, found one column")
    column = names.index("vd") if "vd" in names else 1
    return data[:, 0], data[:, column]


# ---------------------------------------------------------------- folding
def fold(time, volts, ui, start, stop, origin):
    """Phase over two UI and voltage of the samples in [start, stop].

    A NaN is put wherever the phase wraps, so the plotted line breaks there
    rather than drawing back across the panel.
    """
    inside = (time >= start) & (time <= stop)
    phase = np.mod(time[inside] - origin, 2 * ui)
    volts = volts[inside]
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    return np.insert(phase, breaks, np.nan), np.insert(volts, breaks, np.nan)


# ---------------------------------------------------------------- plotting
def draw(axes, name, time, volts, options):
    try:
        eye = measure(time, volts, ui=options.ui, start=options.start, stop=options.stop,
                      pattern=PATTERN, bits=BITS)
    except ExtractionError as error:
        print(f"plot_eye: {name}: not measured, {error}", file=sys.stderr)
        title = f"{name}   not measured"
        origin = options.start
    else:
        print(f"{name}: eye height {eye.height * 1e3:.2f} mV, DJ {eye.jitter * 1e12:.2f} ps")
        title = f"{name}   eye height {eye.height * 1e3:.1f} mV   DJ {eye.jitter * 1e12:.1f} ps"
        # crossings land at 0.5 and 1.5 UI, so one whole eye sits in the middle
        origin = eye.crossing - options.ui / 2

    phase, folded = fold(time, volts, options.ui, options.start, options.stop, origin)
    axes.plot(phase * 1e12, folded * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5,
              rasterized=True)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(0, 2 * options.ui * 1e12)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("output (mV)")
    axes.grid(True, linewidth=0.3)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir", type=Path, help="folder of run folders, each with a waveform file")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--ui", type=float, default=100e-12, help="unit interval, s")
    parser.add_argument("--start", type=float, default=2.0e-9, help="window start, s")
    parser.add_argument("--stop", type=float, default=14.7e-9, help="window stop, s")
    parser.add_argument("--title", help="title line above the panels")
    parser.add_argument("--file", default="eye.txt", help="waveform file of each run folder")
    options = parser.parse_args(argv)

    if not options.rundir.is_dir():
        print(f"plot_eye: {options.rundir} is not a folder", file=sys.stderr)
        return 1
    runs = find_runs(options.rundir, options.file)
    if not runs:
        print(f"plot_eye: {options.rundir} holds no {options.file}, neither itself nor in a sub-folder",
              file=sys.stderr)
        return 1
    if not (options.ui > 0 and options.stop > options.start):
        print("plot_eye: the unit interval must be positive and --stop after --start",
              file=sys.stderr)
        return 1

    try:
        waveforms = [(name, *load(path)) for name, path in runs]
    except ExtractionError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    height = ROW_HEIGHT * len(waveforms) + (TITLE if options.title else 0)
    figure, panels = plt.subplots(len(waveforms), 1, squeeze=False,
                                  figsize=(ROW_WIDTH / DPI, height / DPI))
    for axes, (name, time, volts) in zip(panels[:, 0], waveforms):
        draw(axes, name, time, volts, options)
    if options.title:
        figure.suptitle(options.title, fontsize=10)
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out, dpi=DPI)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
