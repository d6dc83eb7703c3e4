"""Images of the image bench, the order of its DC points and the vectors that it writes."""

SIZE = 4
LONE = (1, 1)
EDGE_COLUMN = 2            # first column on the bright side of the vertical edge
BACKGROUNDS = {"100p": 100e-12, "100n": 100e-9}
LIT_ROW = 1
LIT_ROW_CURRENT = 1e-9
DARK = 100e-12
BRIGHT = 1e-6


def flat(background):
    return [[background] * SIZE for _ in range(SIZE)]


def edge(background, contrast):
    return [[background * (contrast if column >= EDGE_COLUMN else 1) for column in range(SIZE)]
            for _ in range(SIZE)]


def lone(background, contrast):
    image = flat(background)
    image[LONE[0]][LONE[1]] = background * contrast
    return image


def lit_row(others):
    image = flat(others)
    image[LIT_ROW] = [LIT_ROW_CURRENT] * SIZE
    return image


def images():
    """Name, photocurrents by row from the south and column from the west, and the rows selected
    in turn. The network does not depend on the row selected, so the small steps, which are read
    from the network alone, are held with one row selected."""
    table = []
    for background, current in BACKGROUNDS.items():
        table += [(f"flat_{background}", flat(current), range(SIZE)),
                  (f"edge_{background}", edge(current, 10), range(SIZE)),
                  (f"lone_{background}", lone(current, 10), range(SIZE))]
    table += [("edge1000_100p", edge(DARK, 1000), range(SIZE)),
              ("edge_step_100p", edge(DARK, 1.1), [LIT_ROW]),
              ("lone_step_100p", lone(DARK, 1.1), [LIT_ROW]),
              ("row_dark", lit_row(DARK), [LIT_ROW]),
              ("row_bright", lit_row(BRIGHT), [LIT_ROW])]
    return table


# Each lit-row image is held for a second point, which starts from the first one's solution. The
# two must agree, and the second is read, because the held runs copy its column voltages.
DESELECT = ("row_dark", "row_bright")


def points():
    """One DC point for each image and selected row, as (image, photocurrents, row), in sweep order;
    the images of DESELECT twice."""
    table = []
    for name, photo, rows in images():
        for row in rows:
            table += [(name, photo, row)] * (2 if name in DESELECT else 1)
    return table


def held_points():
    """The images of DESELECT with no row selected, as (image, photocurrents, None), each run on its
    own after the sweep of points() with every column held."""
    photos = {name: photo for name, photo, _ in images()}
    return [(name, photos[name], None) for name in DESELECT]


def lit_point(name):
    """Index in points() of the point read for a lit-row image, whose column voltages its held run
    copies."""
    return max(index for index, (image, _, row) in enumerate(points()) if image == name and row == LIT_ROW)


def pixel(row, column):
    return f"xtile.xr{row}c{column}"


def vectors():
    """Names of the columns of image.txt, and the ngspice vectors they hold."""
    names = [(f"col_{column}", f"v(col_{column})") for column in range(SIZE)]
    names += [(f"load_{column}", f"i(vload_{column})") for column in range(SIZE)]
    for row in range(SIZE):
        for column in range(SIZE):
            names += [(f"node_{row}{column}", f"v({pixel(row, column)}.node)"),
                      (f"photo_{row}{column}", f"v({pixel(row, column)}.photo)")]
    names += [("vref", "v(vref)"), ("supply", "i(vdd)")]
    return names


def held_vectors():
    """Names of the columns of image_held.txt, and the ngspice vectors they hold. hold is the
    current from the column into its holding branch."""
    names = [(f"col_{column}", f"v(col_{column})") for column in range(SIZE)]
    names += [(f"load_{column}", f"i(vload_{column})") for column in range(SIZE)]
    names += [(f"hold_{column}", f"i(vhold_{column})") for column in range(SIZE)]
    names += [(f"sel_{row}", f"v(sel_{row})") for row in range(SIZE)]
    return names
