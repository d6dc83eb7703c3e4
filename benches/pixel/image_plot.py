"""Column outputs and network voltages of the image bench, one picture of each image read in every row."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import images  # noqa: E402
from bench_data import BenchError  # noqa: E402
from image_figures import column_output, node, photo, read_points  # noqa: E402


def grids(values, name):
    """Millivolts by row from the south: each column output about vref with its pixel's row
    selected, and each node minus its photoreceptor."""
    outputs, inputs = [], []
    for row in range(images.SIZE):
        reference = values[name, row]["vref"]
        outputs.append([(column_output(values, name, row, column) - reference) * 1e3 for column in range(images.SIZE)])
        inputs.append([(node(values, name, row, column) - photo(values, name, row, column)) * 1e3
                       for column in range(images.SIZE)])
    return outputs, inputs


def draw(axis, grid, title, figure):
    limit = max(abs(value) for row in grid for value in row) or 1.0
    picture = axis.imshow(grid, origin="lower", cmap="RdBu_r", vmin=-limit, vmax=limit)
    for row, cells in enumerate(grid):
        for column, value in enumerate(cells):
            shade = "white" if abs(value) > 0.6 * limit else "black"
            axis.text(column, row, f"{value:.1f}", ha="center", va="center", fontsize=8, color=shade)
    axis.set_xticks(range(images.SIZE))
    axis.set_yticks(range(images.SIZE))
    axis.set_xlabel("column")
    axis.set_ylabel("row")
    axis.set_title(title, fontsize=10)
    figure.colorbar(picture, ax=axis, shrink=0.8, label="mV")


def plot(runs, folder, corner):
    values = read_points(os.path.join(runs, "image", corner, "image.txt"))
    suffix = "" if corner == "tt" else f"_{corner}"
    for name, _, rows in images.images():
        if len(rows) != images.SIZE:
            continue
        outputs, inputs = grids(values, name)
        figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
        draw(axes[0], outputs, "column output about vref, its row selected", figure)
        draw(axes[1], inputs, "network minus photoreceptor", figure)
        figure.suptitle(f"{name}, {corner}")
        figure.tight_layout()
        figure.savefig(os.path.join(folder, f"pixel_image_{name}{suffix}.png"))
        plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff sim run of the image bench")
    parser.add_argument("folder", help="folder for the pictures")
    parser.add_argument("--corner", default="tt", help="corners, with commas between them (default tt)")
    arguments = parser.parse_args()
    try:
        for corner in arguments.corner.split(","):
            plot(arguments.runs, arguments.folder, corner)
    except BenchError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
