#!/usr/bin/env python3
# ============================================================================
# plot_curves.py - datasheet curves from signoff sim run folders
# ============================================================================
"""Draw the datasheet curves from signoff sim runs, checked against the printed figures."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib                                     # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402

import plot_eye                                       # noqa: E402
from easylight import ExtractionError, read_wrdata    # noqa: E402
from easylight.noise import rms_file                  # noqa: E402

ZT_IAVG         = "200u"
ZT_SPAN         = (1e3, 30e9)       # Hz
NOISE_SPAN      = (1e6, 10e9)       # Hz
NOISE_BAND      = (1e6, 7.77e9)     # Hz
ZT_SLACK        = 0.01              # dB
BANDWIDTH_SLACK = 0.005             # relative
NOISE_SLACK     = 0.001             # relative, the bench prints four digits
WIDTH           = 800               # px
HEIGHT          = 500               # px
DPI             = 100
STYLES          = {"0": "--", "25u": "-", "200u": "-."}


# ---------------------------------------------------------------- run folders
def corner_folders(curves, bench):
    """{corner: folder} of every BENCH.CORNER folder, tt first."""
    folders = {path.name.split(".", 1)[1]: path for path in curves.glob(f"{bench}.*")
               if (path / "spec" / "values.csv").is_file()}
    if not folders:
        sys.exit(f"plot_curves: no {bench}.CORNER folder with a values.csv in {curves}")
    order = sorted(folders, key=lambda corner: (corner != "tt", corner))
    return {corner: folders[corner] for corner in order}


def printed(folder, row):
    """Figures printed for ROW, by run folder name."""
    with open(folder / "spec" / "values.csv", newline="") as stream:
        return {line["where"].replace(" ", "_").replace("=", "_"): float(line["value"])
                for line in csv.DictReader(stream) if line["row"] == row}


def logged(folder, bench, run, name):
    """A figure that a run printed but no row reads, from its log."""
    for line in (folder / "spec" / bench / run / "run.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"plot_curves: {run} of {bench} printed no {name}")


def settings(run, corner):
    """Settings of a run from its folder name (tt_iavg_25u_temp_85)."""
    words = run[len(corner) + 1:].split("_")
    return dict(zip(words[::2], words[1::2]))


def microamps(value):
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def check(what, drawn, expected, slack, relative=False):
    error = abs(drawn - expected) / (abs(expected) if relative else 1.0)
    if error > slack:
        sys.exit(f"plot_curves: {what} is {drawn:.5g} in the curve but {expected:.5g} as printed")


def new_figure(title, subject):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI))
    figure.suptitle(title, fontsize=10)
    axes.set_title(subject, fontsize=10)
    axes.grid(True, which="major", linewidth=0.5)
    axes.grid(True, which="minor", linewidth=0.2)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# ---------------------------------------------------------------- transimpedance
def transimpedance(curves, out, title):
    subject = f"Transimpedance into the LA, iavg {microamps(ZT_IAVG):g} uA"
    figure, axes = new_figure(title, subject)

    for corner, folder in corner_folders(curves, "ac").items():
        run = f"{corner}_iavg_{ZT_IAVG}"
        names, data = read_wrdata(folder / "spec" / "ac" / run / "zt.txt")
        frequency, gain = data[:, 0], 20 * np.log10(data[:, names.index("zt")])
        printed_zt = printed(folder, "transimpedance")[run]
        printed_bandwidth = printed(folder, "bandwidth")[run]

        # 100 MHz value, and the last falling crossing 3 dB below the bench's reference,
        # the larger of that value and its transient lock-in level
        mid = np.interp(np.log10(100e6), np.log10(frequency), gain)
        reference = logged(folder, "ac", run, "zt_ref_dbohm")
        last = np.nonzero(gain >= reference - 3)[0][-1]
        bandwidth = np.interp(reference - 3, gain[last + 1:last - 1:-1],
                              frequency[last + 1:last - 1:-1])
        check(f"{corner} transimpedance", mid, printed_zt, ZT_SLACK)
        check(f"{corner} bandwidth", bandwidth / 1e9, printed_bandwidth, BANDWIDTH_SLACK,
              relative=True)
        print(f"{corner}: {printed_zt:.2f} dBohm at 100 MHz, bandwidth {printed_bandwidth:.2f} GHz")

        inside = (frequency >= ZT_SPAN[0]) & (frequency <= ZT_SPAN[1])
        axes.semilogx(frequency[inside], gain[inside], linewidth=1.2,
                      label=f"{corner}: {printed_zt:.2f} dBohm, {printed_bandwidth:.2f} GHz")

    axes.set_xlim(*ZT_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.legend(title="corner: at 100 MHz, -3 dB bandwidth", fontsize=9, title_fontsize=9,
                loc="lower center")
    save(figure, out)


# ---------------------------------------------------------------- noise
def noise(curves, out, title):
    runs = {}
    for corner, folder in corner_folders(curves, "noise").items():
        figures = {**printed(folder, "noise"), **printed(folder, "noise_200u")}
        for path in sorted((folder / "spec" / "noise").glob("*/noise.txt")):
            run = path.parent.name
            rms = rms_file(path, *NOISE_BAND) * 1e6
            check(f"{run} integrated noise", rms, figures[run], NOISE_SLACK, relative=True)
            runs[run] = (corner, path, rms)

    # tt and the noisiest corner
    worst = max(runs.values(), key=lambda entry: entry[2])[0]
    shown = list(dict.fromkeys(("tt", worst)))
    colours = dict(zip(shown, ("tab:blue", "tab:red")))

    figure, axes = new_figure(title, "Input noise current density at 85 C")
    for run, (corner, path, rms) in runs.items():
        if corner not in shown:
            continue
        iavg = settings(run, corner)["iavg"]
        names, data = read_wrdata(path)
        frequency, density = data[:, 0], data[:, names.index("inoise_spectrum")] * 1e12
        inside = (frequency >= NOISE_SPAN[0]) & (frequency <= NOISE_SPAN[1])
        print(f"{corner}, iavg {microamps(iavg):g} uA: {rms:.4g} uA rms")
        axes.semilogx(frequency[inside], density[inside], color=colours[corner],
                      linestyle=STYLES.get(iavg, ":"), linewidth=1.2,
                      label=f"{corner}, iavg {microamps(iavg):g} uA: {rms:.4g} uA rms")

    axes.set_xlim(*NOISE_SPAN)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input noise current density (pA/$\sqrt{\mathrm{Hz}}$)")
    axes.legend(title=f"integrated from {NOISE_BAND[0] / 1e6:g} MHz to {NOISE_BAND[1] / 1e9:g} GHz",
                fontsize=9, title_fontsize=9, loc="lower left")
    save(figure, out)


# ---------------------------------------------------------------- eyes
def eyes(curves, doc, title):
    folders = corner_folders(curves, "eye")
    heights = {(corner, run): height for corner, folder in folders.items()
               for run, height in printed(folder, "eye_height").items()}
    corner, run = min(heights, key=heights.get)
    print(f"smallest eye: {run}, {heights[corner, run]:.4g} mV")

    drawings = [(folders[corner] / "spec" / "eye" / run, doc / "eye_worst.png")]
    if "tt" in folders:
        drawings.append((folders["tt"] / "spec" / "eye", doc / "eye_tt.png"))
    for rundir, out in drawings:
        if plot_eye.main([str(rundir), str(out), "--title", title]) != 0:
            sys.exit(f"plot_curves: no eye drawn from {rundir}")
        print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", type=Path, help="folder of BENCH.CORNER output folders")
    parser.add_argument("doc", type=Path, help="folder for the PNGs")
    parser.add_argument("--title", required=True, help="title line naming the source")
    options = parser.parse_args(argv)

    options.doc.mkdir(parents=True, exist_ok=True)
    try:
        transimpedance(options.curves, options.doc / "zt_corners.png", options.title)
        noise(options.curves, options.doc / "noise_density.png", options.title)
        eyes(options.curves, options.doc, options.title)
    except ExtractionError as error:
        sys.exit(f"plot_curves: {error}")
    except KeyError as error:
        sys.exit(f"plot_curves: no printed figure for the run {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
