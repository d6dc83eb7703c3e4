"""Writes benches/pixel/image.sp from the image table in images.py: python3 benches/pixel/image_deck.py [PATH]."""

import math
import sys
from pathlib import Path

import images

HERE = Path(__file__).resolve().parent

# per pixel, and the bias cell's reference, as in the size table of blocks/pixel/sizing.tcl
BIAS = {"ib": "10n", "ibg": "0.5n", "ibo": "40n"}
BIAS_CURRENT = "5n"
VREF = "0.9"
COLUMN_LOAD = "w=0.5u l=676u"
HOLD_OPEN = "1e15"
HOLD_CLOSED = "1"


def scaled(value, count):
    number, unit = float(value[:-1]), value[-1]
    return f"{number * count:g}{unit}"


def table(values):
    return ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))


def deck():
    points = images.points() + images.held_points()
    swept = len(images.points())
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
        "xbias vb iref vdd 0 tilebias",
        f"iiref vdd iref {BIAS_CURRENT}",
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
    lines += ["", "* COLUMN HOLDS",
              f"* Open at {HOLD_OPEN} Ohm in the sweep. The held runs close them and set each source to",
              "* its column's voltage in the lit-row image."]
    for column in columns:
        lines += [f"rhold_{column} col_{column} hold_{column} {HOLD_OPEN}",
                  f"vhold_{column} hold_{column} 0 {VREF}"]
    lines += ["", "* IMAGES", "* One DC point an image and selected row, in the order of images.points(), then one",
              "* for each image of images.held_points() with no row selected. Photocurrents step in",
              "* log10 between points, and only whole points are read."]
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
    held = [vector for _, vector in images.held_vectors()]
    lines += [
        "",
        ".options gmin=1e-15",
        "* The held runs' operating point at tt took source stepping, 400 s, from ngspice's own start",
        "* with tilebias in the deck; a start for vb near its level converges in the usual steps.",
        ".nodeset v(vb)={0.5*vdd}",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(dict.fromkeys(vectors + held)),
        f"dc vpoint 0 {swept - 1} 1",
        "wrdata image.txt " + " ".join(vectors),
        "set sweep = $curplot",
        "",
        "* HELD RUNS",
        "* The deselected pixels' current is the small difference of two column currents, so it is",
        "* written with 12 digits.",
        "set numdgt=12",
    ]
    lines += [f"alter rhold_{column} = {HOLD_CLOSED}" for column in columns]
    for index, (name, _, _) in enumerate(images.held_points()):
        lit = images.lit_point(name)
        lines += ["setplot $sweep"] if index else []
        lines += [f"alter vhold_{column} dc = v(col_{column})[{lit}]" for column in columns]
        lines += ["set appendwrite"] if index else []
        lines += [f"dc vpoint {swept + index} {swept + index} 1",
                  "wrdata image_held.txt " + " ".join(held)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "image.sp"
    path.write_text(deck())
