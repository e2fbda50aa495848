#!/usr/bin/env python3
# ============================================================================
# plot_records.py - PRBS31 eye of the model and the overload records
# ============================================================================
"""Draw the model's PRBS31 eye and its overload record beside the
transistors' into two PNGs for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib                      # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt        # noqa: E402

from easylight import ExtractionError                        # noqa: E402
from easylight.eye import load_waveform, measure             # noqa: E402
from easylight.overload import RECORD                        # noqa: E402
from easylight.overload import measure as measure_overload   # noqa: E402

DPI    = 100
WIDTH  = 8.0     # in
HEIGHT = 3.6     # in


# ---------------------------------------------------------------- PRBS31 eye
def draw_eye(path, out, title):
    time, volts = load_waveform(path)
    eye = measure(time, volts, pattern="prbs31")
    ui = 100e-12

    # The record is written every 10 ps, so it is filled in linearly on a
    # 1 ps grid, and then folded on two UI with the mean crossing at a quarter
    # and three quarters of the span.
    fine = np.arange(time[0], time[-1], 1e-12)
    volts = np.interp(fine, time, volts)
    phase = np.mod(fine - eye.crossing + ui / 2, 2 * ui)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.hist2d(phase * 1e12, volts * 1e3, bins=(200, 160), cmin=1, cmap="Blues",
                norm=matplotlib.colors.LogNorm())
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("output (mV)")
    axes.set_title(f"{title}\neye height {eye.height * 1e3:.1f} mV, "
                   "2^16 bits", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return eye


# ---------------------------------------------------------------- overload
def draw_overload(transistors, model, out, title):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    stop = (RECORD.burst_stop + 1200) * RECORD.ui
    for path, name, colour, width in ((transistors, "transistors", "tab:red", 0.6),
                                      (model, "model", "tab:blue", 0.6)):
        time, volts = load_waveform(path)
        result = measure_overload(time, volts)
        keep = time <= stop
        axes.plot(time[keep] * 1e9, volts[keep] * 1e3, color=colour, linewidth=width,
                  label=f"{name}: {result.bits_wrong} burst bits wrong, "
                        f"recovery {result.recovery * 1e9:.1f} ns")
    axes.axvspan(RECORD.burst_start * RECORD.ui * 1e9, RECORD.burst_stop * RECORD.ui * 1e9,
                 color="0.9", label="2 mApp burst")
    axes.set_xlim(0, stop * 1e9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output (mV)")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plot_records.py")
    parser.add_argument("--model", required=True, help="run folder of the model_records bench")
    parser.add_argument("--transistors", required=True, help="overload.txt of the overload bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    model = Path(args.model)

    try:
        draw_eye(model / "prbs31.txt", ROOT / "doc" / "model_prbs31_eye.png",
                 f"model, PRBS31 at 10 Gb/s, 50 uApp about 200 uA, with noise and offset, "
                 f"{args.corner}")
        draw_overload(args.transistors, model / "overload_quiet.txt",
                      ROOT / "doc" / "overload_record.png",
                      f"overload record at {args.corner}: transistors (make overload) "
                      f"and model (model_records bench, offset included)")
    except ExtractionError as error:
        print(f"plot_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
