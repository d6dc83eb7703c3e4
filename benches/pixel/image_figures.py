"""Figures of the image bench: edge, spread, segmentation, the deselected rows and the supply."""

import os

import images
from bench_data import BenchError, data_path, main, read_columns

LEAST_CURRENT = 1e-12      # a column current below this gives no load resistance
LEAST_SHARE = 0.01         # the lit pixel's network change against its photoreceptor change
HELD = 1e-4                # columns of an image's two held points, V, within ngspice's tolerance
HOLD_ERROR = 1e-6          # a held column against its lit-row image, V
SELECT_LOW = 1e-3          # a row's sel in the held runs, V


def read_points(path):
    names = [name for name, _ in images.vectors()]
    sweep, columns = read_columns(path, names)
    points = images.points()
    if [round(x) for x in sweep] != list(range(len(points))) or any(abs(x - round(x)) > 1e-6 for x in sweep):
        raise BenchError(f"{path} holds the points {sweep[:3]}... , not 0 to {len(points) - 1} in steps of 1")
    values = {}
    for index, (name, _, row) in enumerate(points):
        point = {key: column[index] for key, column in columns.items()}
        if (name, row) in values:
            # a second point of an image replaces the first, and must agree with it
            for column in range(images.SIZE):
                first, second = values[name, row][f"col_{column}"], point[f"col_{column}"]
                if abs(first - second) > HELD:
                    raise BenchError(f"column {column} of {name} moves from {first:.7f} to {second:.7f} V "
                                     f"between its two held points")
        values[name, row] = point
    return values


def read_held(path):
    """The held runs of image_held.txt, by image."""
    names = [name for name, _ in images.held_vectors()]
    sweep, columns = read_columns(path, names)
    first = len(images.points())
    expected = list(range(first, first + len(images.held_points())))
    if [round(x) for x in sweep] != expected or any(abs(x - round(x)) > 1e-6 for x in sweep):
        raise BenchError(f"{path} holds the points {sweep}, not {expected}")
    return {name: {key: column[index] for key, column in columns.items()}
            for index, (name, _, _) in enumerate(images.held_points())}


def column_output(values, image, row, column):
    return values[image, row][f"col_{column}"]


def level(kind, values, image, row, column):
    """A network or photoreceptor level, which no row selection moves, read where the image has
    the lit row selected, or else row 0."""
    return values[image, images.LIT_ROW if (image, images.LIT_ROW) in values else 0][f"{kind}_{row}{column}"]


def node(values, image, row, column):
    return level("node", values, image, row, column)


def photo(values, image, row, column):
    return level("photo", values, image, row, column)


def edge(values, image):
    """Bright minus dark output across the edge in each row; the least, and its row."""
    bright, dark = images.EDGE_COLUMN, images.EDGE_COLUMN - 1
    rows = [(column_output(values, image, row, bright) - column_output(values, image, row, dark), row)
            for row in range(images.SIZE)]
    return min(rows)


def spread(values, image, reference, neighbour):
    """Change of the network at NEIGHBOUR over its change at the lit pixel, against REFERENCE."""
    lit = node(values, image, *images.LONE) - node(values, reference, *images.LONE)
    light = photo(values, image, *images.LONE) - photo(values, reference, *images.LONE)
    if light == 0 or lit / light < LEAST_SHARE:
        raise BenchError(f"the network at the lit pixel of {image} does not move with its photoreceptor: "
                         f"{lit * 1e3:.4g} mV against {light * 1e3:.4g} mV from {reference}")
    return (node(values, image, *neighbour) - node(values, reference, *neighbour)) / lit


def network_step(values, image, row):
    """Network step across the edge in ROW over the photoreceptor step there, each against the
    flat image, which takes out the pixels' own offsets."""
    bright, dark = images.EDGE_COLUMN, images.EDGE_COLUMN - 1

    def step(level, name):
        return level(values, name, row, dark) - level(values, name, row, bright)

    photo_step = step(photo, image) - step(photo, "flat_100p")
    if photo_step <= 0:
        raise BenchError(f"the photoreceptors of {image} do not fall across the edge in row {row}")
    return (step(node, image) - step(node, "flat_100p")) / photo_step


def segmentation(values):
    """The 1000:1 edge's network step over the 1.1:1 edge's, each over its photoreceptor step; the
    least row."""
    ratios = []
    for row in range(images.SIZE):
        small = network_step(values, "edge_step_100p", row)
        if small <= 0:
            raise BenchError(f"the network does not step across the 1.1:1 edge in row {row}")
        ratios.append((network_step(values, "edge1000_100p", row) / small, row))
    return min(ratios)


def deselected(values, held, image):
    """The largest part of a column's voltage, in V, that the deselected pixels put there, with its
    column and the pixels' current into the column. That current is read in the held run, where no
    row is selected and each column is held at its voltage in the lit-row image: the load's current
    plus the current into the holding branch. It is the net current of all four pixels, and the
    part is that current times the column's load resistance in the lit-row image."""
    point = values[image, images.LIT_ROW]
    run = held[image]
    for row in range(images.SIZE):
        if abs(run[f"sel_{row}"]) > SELECT_LOW:
            raise BenchError(f"row {row} of the held run of {image} has sel at {run[f'sel_{row}'] * 1e3:.4g} mV, "
                             f"not deselected")
    worst = (0.0, 0, 0.0)
    for column in range(images.SIZE):
        total = point[f"load_{column}"]
        if abs(total) < LEAST_CURRENT:
            raise BenchError(f"column {column} of {image} carries {total:.3g} A, too little to give its load resistance")
        load = (point[f"col_{column}"] - point["vref"]) / total
        if load <= 0:
            raise BenchError(f"column {column} of {image} gives a load resistance of {load:.4g} Ohm")
        error = run[f"col_{column}"] - point[f"col_{column}"]
        if abs(error) > HOLD_ERROR:
            raise BenchError(f"column {column} of the held run of {image} sits {error * 1e6:.4g} uV from its "
                             f"voltage in the lit-row image")
        leak = run[f"load_{column}"] + run[f"hold_{column}"]
        worst = max(worst, (abs(leak) * load, column, leak), key=lambda part: part[0])
    return worst


def figures(argv):
    path = data_path("image.txt", argv)
    values = read_points(path)
    held = read_held(os.path.join(os.path.dirname(path), "image_held.txt"))
    lone = images.LONE
    east = (lone[0], lone[1] + 1)
    north_east = (lone[0] + 1, lone[1] + 1)

    print("column outputs (V) and network minus photoreceptor (mV), rows from the north")
    for name, _, rows in images.images():
        if len(rows) != images.SIZE:
            continue
        print(f"  {name}")
        for row in reversed(range(images.SIZE)):
            outputs = " ".join(f"{column_output(values, name, row, column):8.4f}" for column in range(images.SIZE))
            inputs = " ".join(f"{(node(values, name, row, column) - photo(values, name, row, column)) * 1e3:8.2f}"
                              for column in range(images.SIZE))
            print(f"    {outputs}   {inputs}")

    for background in images.BACKGROUNDS:
        image = f"edge_{background}"
        least, row = edge(values, image)
        bright = column_output(values, image, row, images.EDGE_COLUMN)
        dark = column_output(values, image, row, images.EDGE_COLUMN - 1)
        print(f"edge row {row} of {image}")
        print(f"edge_bright_v_{background} = {bright:.6g}")
        print(f"edge_dark_v_{background} = {dark:.6g}")
        print(f"edge_mv_{background} = {least * 1e3:.6g}")
        image = f"lone_{background}"
        print(f"spread_ratio_{background} = {spread(values, image, f'flat_{background}', east):.6g}")
        print(f"spread_ne_{background} = {spread(values, image, f'flat_{background}', north_east):.6g}")
        print(f"pixel_supply_na_{background} = {-values[f'flat_{background}', 0]['supply'] / images.SIZE ** 2 * 1e9:.6g}")
        offsets = [node(values, f"flat_{background}", row, column) - photo(values, f"flat_{background}", row, column)
                   for row in range(images.SIZE) for column in range(images.SIZE)]
        print(f"flat_offset_mv_{background} = {sum(offsets) / len(offsets) * 1e3:.6g}")

    print(f"spread_e_step = {spread(values, 'lone_step_100p', 'flat_100p', east):.6g}")
    print(f"spread_ne_step = {spread(values, 'lone_step_100p', 'flat_100p', north_east):.6g}")

    ratio, row = segmentation(values)
    print(f"segmentation least in row {row}")
    print(f"segment_ratio = {ratio:.6g}")

    parts = {}
    for image in images.DESELECT:
        part, column, leak = deselected(values, held, image)
        print(f"deselected pixels of {image} put {leak * 1e12:.4g} pA into column {column}")
        parts[image] = part
    print(f"deselect_dark_mv = {parts['row_dark'] * 1e3:.6g}")
    print(f"deselect_bright_mv = {parts['row_bright'] * 1e3:.6g}")
    print(f"deselect_mv = {max(parts.values()) * 1e3:.6g}")


if __name__ == "__main__":
    main(figures)
