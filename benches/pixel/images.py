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


# A device's operating values in a DC sweep are those of the first iteration at each point, so
# each image whose switch currents are read is held for a second point, which starts from the
# first one's solution.
DESELECT = ("row_dark", "row_bright")


def points():
    """One DC point for each image and selected row, as (image, photocurrents, row), in sweep order;
    the images of DESELECT twice."""
    table = []
    for name, photo, rows in images():
        for row in rows:
            table += [(name, photo, row)] * (2 if name in DESELECT else 1)
    return table


def pixel(row, column):
    return f"xtile.xr{row}c{column}"


def vectors():
    """Names of the columns of image.txt, and the ngspice vectors they hold. ide is a switch's whole
    drain current, its junction included, in the sense of its channel."""
    names = [(f"col_{column}", f"v(col_{column})") for column in range(SIZE)]
    names += [(f"load_{column}", f"i(vload_{column})") for column in range(SIZE)]
    for row in range(SIZE):
        for column in range(SIZE):
            names += [(f"node_{row}{column}", f"v({pixel(row, column)}.node)"),
                      (f"photo_{row}{column}", f"v({pixel(row, column)}.photo)"),
                      (f"switch_{row}{column}", f"@n.{pixel(row, column)}.xoutamp.xswitch.nsg13_lv_pmos[ide]")]
    names += [("vref", "v(vref)"), ("supply", "i(vdd)")]
    return names
