"""Writes image.txt and image_held.txt of the image bench, from made-up networks, for the tests of image_figures.py."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "benches" / "pixel"))
import images  # noqa: E402
from pixel_bench_data import wrdata  # noqa: E402

VREF = 0.9
GAIN = 2.0
SLOPE = 0.06               # photoreceptor fall a decade, from 0.7 V at 100 pA
OFFSET = 0.004             # flat network below its photoreceptors


# NETWORK
# A photoreceptor sits at 0.7 - SLOPE log10(I / 100 pA): 0.70 V at 100 pA, 0.64 V at 1 nA,
# 0.52 V at 100 nA and 0.46 V at 1 uA. A column reads VREF + GAIN (node - photo) of the pixel
# in the selected row, and the network does not depend on the row selected.
#
# Flat images and the lit rows: every node OFFSET below its photoreceptor, so the flat offset
# is -4 mV on both backgrounds.
#
# Lone images: the flat image's network, with the lit pixel (1, 1) lowered by DROP, its east
# neighbour (1, 2) by east x DROP and its north-east neighbour (2, 2) by north_east x DROP. The
# spread figures are then east and north_east: 0.5 and 0.25 on 100 pA, 0.3 and 0.2 on 100 nA,
# 0.4 and 0.3 on the 1.1:1 step.
#
# Edge images: node = anchor + f (photo - anchor) with the anchor at the row's dark side
# (columns 0 and 1), so the network steps by f times the photoreceptor step. The dark columns
# read VREF and the bright ones VREF + GAIN (1 - f) step. On both backgrounds the 10:1 step is
# 60 mV, so f = 0.5 on 100 pA gives 0.96 V against 0.9 V, an edge of 60 mV, and f = 0.7 on
# 100 nA gives 0.936 V, an edge of 36 mV. The 1000:1 edge at f = 0.5 over the 1.1:1 edge at
# f = 0.2 segments by 2.5 in every row.
DROP = {"lone_100p": 0.04, "lone_100n": 0.04, "lone_step_100p": 0.002}
SPREAD = {"lone_100p": (0.5, 0.25), "lone_100n": (0.3, 0.2), "lone_step_100p": (0.4, 0.3)}
FRACTION = {"edge_100p": 0.5, "edge_100n": 0.7, "edge1000_100p": 0.5, "edge_step_100p": 0.2}

# Supply current of the flat images: 150 nA a pixel on 100 pA and 250 nA on 100 nA.
SUPPLY = {"flat_100p": -2.4e-6, "flat_100n": -4.0e-6}


def level(current, slope):
    return 0.7 - slope * math.log10(current / 1e-10)


def network(name, photocurrents, slope, fractions, drops):
    photo = [[level(current, slope) for current in row] for row in photocurrents]
    if name in fractions:
        nodes = []
        for row, levels in enumerate(photo):
            anchor = levels[images.EDGE_COLUMN - 1]
            nodes.append([anchor + fractions[name][row] * (value - anchor) for value in levels])
        return photo, nodes
    if name in drops:
        flat = level(photocurrents[0][0], slope) - OFFSET
        nodes = [[flat] * images.SIZE for _ in range(images.SIZE)]
        row, column = images.LONE
        east, north_east = SPREAD[name]
        nodes[row][column] -= drops[name]
        nodes[row][column + 1] -= east * drops[name]
        nodes[row + 1][column + 1] -= north_east * drops[name]
        return photo, nodes
    return photo, [[value - OFFSET for value in levels] for levels in photo]


# DESELECTED ROWS
# In the lit-row images each column's load of RESISTANCE carries CURRENT from the column to
# VREF, so the column sits at VREF + CURRENT x RESISTANCE: 25 nA at 0.95 V for row_dark and
# -50 nA at 0.8 V for row_bright. In each held run the column sits where it sat in its image,
# the load carries the same current, and the four deselected pixels put LEAK into the column, so
# the holding branch takes LEAK - CURRENT. The figure of a column is LEAK x RESISTANCE:
# 4 x 100 fA x 2 MOhm = 0.8 uV for row_dark and 4 x 150 fA x 2 MOhm = 1.2 uV for row_bright.
#
# Each lit-row image is held for two points and only the second is read. The first gives every
# load FIRST, which would give a resistance of 50 MOhm if it were read.
DARK = {"current": 25e-9, "leak": 4e-13}
BRIGHT = {"current": -50e-9, "leak": 6e-13}
RESISTANCE = 2e6
FIRST = 1e-9


def per_column(value):
    return list(value) if isinstance(value, (list, tuple)) else [value] * images.SIZE


def loads(current, leak, resistance=RESISTANCE, columns=None, held_shifts=0.0, sels=0.0):
    """The lit-row point and the held run of one image. CURRENT, LEAK, RESISTANCE and HELD_SHIFTS
    are one value or one for each column, and SELS one or one for each row. COLUMNS replaces the
    column voltages of the lit-row point, HELD_SHIFTS is added to those of the held run, and SELS
    gives the rows' sel in the held run."""
    current, leak, resistance = per_column(current), per_column(leak), per_column(resistance)
    held_shifts, sels = per_column(held_shifts), per_column(sels)
    if columns is None:
        columns = [VREF + load * ohms for load, ohms in zip(current, resistance)]
    point = {f"col_{column}": columns[column] for column in range(images.SIZE)}
    point.update({f"load_{column}": current[column] for column in range(images.SIZE)})
    held = {f"col_{column}": columns[column] + held_shifts[column] for column in range(images.SIZE)}
    held.update({f"load_{column}": current[column] for column in range(images.SIZE)})
    held.update({f"hold_{column}": leak[column] - current[column] for column in range(images.SIZE)})
    held.update({f"sel_{row}": sels[row] for row in range(images.SIZE)})
    return point, held


def image(path, fractions=None, drops=None, slope=SLOPE, dark=None, bright=None, shifts=None, held_shift=0.0,
          photo_shifts=None):
    """FRACTIONS: {edge image: f of each row}. DROPS: {lone image: drop at the lit pixel, V}.
    DARK and BRIGHT: arguments of loads() for row_dark and row_bright. SHIFTS: {image: {(row,
    column): V}} added to the network, PHOTO_SHIFTS the same to the photoreceptors. HELD_SHIFT is
    added to the columns of each lit-row image's first held point. The held runs go to
    image_held.txt beside PATH."""
    path = Path(path)
    fractions = dict({name: [f] * images.SIZE for name, f in FRACTION.items()}, **(fractions or {}))
    drops = dict(DROP, **(drops or {}))
    lit = {"row_dark": loads(**dict(DARK, **(dark or {}))), "row_bright": loads(**dict(BRIGHT, **(bright or {})))}
    names = [name for name, _ in images.vectors()]
    columns = {name: [] for name in names}
    seen = set()
    for name, photocurrents, selected in images.points():
        photo, nodes = network(name, photocurrents, slope, fractions, drops)
        for (row, column), volts in (shifts or {}).get(name, {}).items():
            nodes[row][column] += volts
        for (row, column), volts in (photo_shifts or {}).get(name, {}).items():
            photo[row][column] += volts
        outputs = [VREF + GAIN * (nodes[selected][column] - photo[selected][column]) for column in range(images.SIZE)]
        point = loads([(output - VREF) / RESISTANCE for output in outputs], 0.0)[0]
        if name in lit:
            point = dict(lit[name][0])
            if name not in seen:
                point.update({key: FIRST for key in point if key.startswith("load_")})
                point.update({key: value + held_shift for key, value in point.items() if key.startswith("col_")})
            seen.add(name)
        for row in range(images.SIZE):
            for column in range(images.SIZE):
                point[f"node_{row}{column}"] = nodes[row][column]
                point[f"photo_{row}{column}"] = photo[row][column]
        point["vref"] = VREF
        point["supply"] = SUPPLY.get(name, -3e-6)
        for key in names:
            columns[key].append(point[key])

    # held runs with 12 digits, as the deck writes them
    first = len(images.points())
    with open(path.parent / "image_held.txt", "w") as handle:
        for index, (name, _, _) in enumerate(images.held_points()):
            run = lit[name][1]
            handle.write(" ".join(f"{first + index:.12e} {run[key]:.12e}" for key, _ in images.held_vectors()) + "\n")
    return wrdata(path, list(range(len(images.points()))), [columns[key] for key in names])
