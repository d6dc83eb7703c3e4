"""Plots of the photoreceptor curve and the hres current against V1 - V2 at each corner."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_data import read_columns  # noqa: E402
from hres_figures import NAMES  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main(runs, folder):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=120)
    for corner in CORNERS:
        decade, columns = read_columns(os.path.join(runs, "photo", corner, "photo.txt"), ["out", "vdd"])
        axes.plot([1e-10 * 10 ** d for d in decade], columns["out"], marker=".", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("photoreceptor output (V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "pixel_photo.png"))

    figure, axes = plt.subplots(1, 2, figsize=(9, 4), dpi=120, sharey=True)
    for corner in CORNERS:
        diff, columns = read_columns(os.path.join(runs, "hres", corner, "hres.txt"), NAMES)
        millivolts = [d * 1e3 for d in diff]
        axes[0].plot(millivolts, [i * 1e9 for i in columns["i_dim"]], label=corner)
        axes[1].plot(millivolts, [i * 1e9 for i in columns["i_bright"]], label=corner)
    for axis, title in zip(axes, ("nodes at the 100 pA level", "nodes at the 1 uA level")):
        axis.set_title(title)
        axis.set_xlabel("V1 - V2 (mV)")
        axis.grid(True, alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("current through the connection (nA)")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "pixel_hres.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py SIGNOFF_SPEC_FOLDER OUTPUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
