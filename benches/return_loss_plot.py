#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
LIMIT_DB = -12.0
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def curve_of(corner, path):
    if not os.path.isfile(path):
        sys.exit(f"return_loss_plot: no curve for {corner} at {path}")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        sys.exit(f"return_loss_plot: {path} holds no finite frequency and SDD11 columns")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description="SDD11 at the pads against frequency from the outstage bench at tt, ss and ff")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("curves", nargs="*", metavar="CORNER=FILE", help="return_loss.txt of a corner, in place of the run folder's")
    parser.add_argument("--run", default="build/signoff/lane.sim.outstage", help="signoff sim folder holding all three corners")
    parser.add_argument("--label", required=True, help="the run that made the curves, for the title")
    arguments = parser.parse_intermixed_args()

    paths = {corner: os.path.join(arguments.run, "spec", "outstage", corner, "return_loss.txt") for corner in CORNERS}
    for item in arguments.curves:
        corner, equals, path = item.partition("=")
        if not equals or corner not in CORNERS:
            sys.exit(f"return_loss_plot: {item} is not CORNER=FILE with a corner of {', '.join(CORNERS)}")
        paths[corner] = path

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        frequency, sdd11 = curve_of(corner, paths[corner])
        worst = int(np.argmax(sdd11))
        axis.semilogx(frequency / 1e9, sdd11, color=COLOURS[corner],
                      label=f"{corner}, worst {sdd11[worst]:.2f} dB at {frequency[worst] / 1e9:.2f} GHz")
    axis.axhline(LIMIT_DB, color="black", linestyle="--", label=f"limit {LIMIT_DB:g} dB")
    axis.set_xlim(0.05, 3.2)
    axis.set_xticks([0.05, 0.1, 0.2, 0.5, 1, 2, 3.2])
    axis.set_xticklabels(["0.05", "0.1", "0.2", "0.5", "1", "2", "3.2"])
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("SDD11 (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right", fontsize="small")
    axis.set_title(f"Differential return loss at the pads\n{arguments.label}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
