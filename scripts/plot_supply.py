#!/usr/bin/env python3
# ============================================================================
# plot_supply.py - supply-rejection curve of the datasheet
# ============================================================================
"""Draw the input-referred rejection of VCC ripple from supply bench runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import matplotlib                                     # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402

from easylight import read_wrdata                     # noqa: E402
from plot_curves import check, corner_folders, new_figure, printed, save   # noqa: E402

IAVG  = "200u"
SPAN  = (1e6, 10e9)         # Hz
LIMIT = 100                 # uA/V, to 5 GHz
SLACK = 0.001               # relative, the bench prints five digits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", type=Path, help="folder of supply.CORNER output folders")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--title", required=True, help="title line naming the source")
    parser.add_argument("--corners", default="", help="corners that must all be there")
    options = parser.parse_args(argv)

    folders = corner_folders(options.curves, "supply")
    missing = [corner for corner in options.corners.split() if corner not in folders]
    if missing:
        sys.exit(f"plot_supply: no supply run with figures at {', '.join(missing)}")

    figure, axes = new_figure(options.title,
                              f"VCC ripple referred to the input, iavg {IAVG[:-1]} uA, "
                              "photodiode on a clean supply")

    for corner, folder in folders.items():
        run = f"{corner}_iavg_{IAVG}"
        names, data = read_wrdata(folder / "spec" / "supply" / run / "supply.txt")
        frequency, rejection = data[:, 0], data[:, names.index("psr_uav")]

        # the worst to 5 GHz, as the row reads it
        inside = frequency <= 5e9
        worst = max(rejection[inside].max(), np.interp(5e9, frequency, rejection))
        check(f"{corner} worst rejection", worst, printed(folder, "supply_rejection")[run],
              SLACK, relative=True)
        print(f"{corner}: {worst:.1f} uA/V at worst to 5 GHz")
        axes.loglog(frequency, rejection, linewidth=1.2, label=f"{corner}: {worst:.1f} uA/V")

    axes.axhline(LIMIT, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(5e9, color="black", linewidth=0.5, linestyle=":")
    axes.set_xlim(*SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred current per volt of ripple (uA/V)")
    axes.legend(title="corner: worst from 1 MHz to 5 GHz", fontsize=9, title_fontsize=9,
                loc="upper left")
    save(figure, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
