"""Writes benches/pixel/image.sp from the image table in images.py: python3 benches/pixel/image_deck.py [PATH]."""

import math
import sys
from pathlib import Path

import images

HERE = Path(__file__).resolve().parent

# per pixel, as in the size table of blocks/pixel/sizing.tcl
BIAS = {"ib": "10n", "ibg": "0.5n", "ibo": "40n"}
GATE_DROP = "0.58"
VREF = "0.9"
COLUMN_LOAD = "w=0.5u l=676u"


def scaled(value, count):
    number, unit = float(value[:-1]), value[-1]
    return f"{number * count:g}{unit}"


def table(values):
    return ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))


def deck():
    points = images.points()
    size = images.SIZE
    rows = range(size)
    columns = range(size)
    ports = [f"col_{column}" for column in columns]
    ports += [f"{line}_{row}" for line in ("sel", "selb", "vref", "vb", "ib", "ibg", "ibo") for row in rows]
    lines = [
        "image: the 4x4 tile at the DC point of each image, every row selected in turn",
        "* Written by benches/pixel/image_deck.py from benches/pixel/images.py; edit those, not this file.",
        f"xtile {' '.join(ports)} vdd 0 tile_4x4",
        "vdd vdd 0 {vdd}",
        f"vb vb 0 {{vdd-{GATE_DROP}}}",
        f"vref vref 0 {VREF}",
        "",
        "* ROW LINES",
        "* Each line feeds the four pixels of its row.",
    ]
    for row in rows:
        lines += [f"vvb_{row} vb_{row} vb 0", f"vvref_{row} vref_{row} vref 0"]
        lines += [f"i{line}_{row} vdd {line}_{row} {scaled(current, size)}" for line, current in BIAS.items()]
    lines += ["", "* COLUMN LOADS", "* the planned load of each column, the kit's rhigh to vref"]
    for column in columns:
        lines += [f"vload_{column} col_{column} load_{column} 0",
                  f"xload_{column} load_{column} vref 0 rhigh {COLUMN_LOAD}"]
    lines += ["", "* IMAGES", "* One DC point an image and selected row, in the order of images.points();",
              "* photocurrents step in log10 between points, and only whole points are read."]
    lines.append("vpoint point 0 0")
    for row in rows:
        selected = [1 if selected_row == row else 0 for _, _, selected_row in points]
        lines += [f"bsel_{row} sel_{row} 0 v = {{vdd}} * pwl(v(point), {table(selected)})",
                  f"bselb_{row} selb_{row} 0 v = {{vdd}} - v(sel_{row})"]
    for row in rows:
        for column in columns:
            levels = [math.log10(photo[row][column]) for _, photo, _ in points]
            lines.append(f"bphoto_{row}{column} {images.pixel(row, column)}.photo 0 "
                         f"i = pow(10, pwl(v(point), {table(levels)}))")
    vectors = [vector for _, vector in images.vectors()]
    lines += [
        "",
        ".options gmin=1e-15",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vpoint 0 {len(points) - 1} 1",
        "wrdata image.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "image.sp"
    path.write_text(deck())
