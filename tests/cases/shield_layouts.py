import sys

import klayout.db as db

import case_files
from case_files import box, insert, um

# SG13G2 LAYERS
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)

# GEOMETRY
# in um, as in the pixel: a line 0.3 wide, shields 0.3 wide and 0.3 from it, the cover 1.2 past
# the line's centre each side, the underlay 0.8, and the opening round a tap 0.33 each side of it
HEIGHT = 20.0
RAIL = 0.5
WIDTH = 0.3
HALF = WIDTH / 2
VIA = 0.19
COVER = 1.2
UNDERLAY = 0.8
OPENING = 0.33
VIA_Y = (2.5, 7.5, 12.5, 17.5)  # shield vias, clear of every opening


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, text, x, y, layer):
    insert(cell, layer, db.Text(text, db.Trans(db.Point(um(x), um(y)))))


def opening(cell, x, y, length, tap):
    # A hole in the underlay under the line, LENGTH along it; with TAP, the column's own Metal1
    # and Via1 sit in it.
    hole = db.Region(box(x - OPENING, y - length / 2, x + OPENING, y + length / 2))
    if tap:
        insert(cell, METAL1, box(x - HALF, y - HALF, x + HALF, y + HALF))
        insert(cell, VIA1, square(x, y, VIA))
    return hole


# A column line at X from the bottom to the top, its shields WEST and EAST um from its edges,
# its cover COVER um past its centre each side, and openings of the underlay: TAPS (y, length)
# round a Via1 of the column and HOLES (y, length) with nothing in them. The shields tie to
# the underlay and the cover through vias, which the west shield lacks unless WEST_TIED.
def column(cell, x, name="col", west=0.3, east=0.3, cover=(COVER, COVER), taps=((10.0, 0.66),),
           holes=(), west_pieces=((0.0, HEIGHT),), west_tied=True, line=None):
    insert(cell, METAL2, box(x - HALF, 0, x + HALF, HEIGHT) if line is None else line)
    if name:
        label(cell, name, x, 0.15, METAL2_TEXT)

    underlay = db.Region(box(x - UNDERLAY, 0, x + UNDERLAY, HEIGHT))
    for y, length in taps:
        underlay -= opening(cell, x, y, length, True)
    for y, length in holes:
        underlay -= opening(cell, x, y, length, False)
    insert(cell, METAL1, underlay)

    west_x = x - HALF - west - HALF
    east_x = x + HALF + east + HALF
    for bottom, top in west_pieces:
        insert(cell, METAL2, box(west_x - HALF, bottom, west_x + HALF, top))
    insert(cell, METAL2, box(east_x - HALF, 0, east_x + HALF, HEIGHT))
    for shield_x in (west_x, east_x) if west_tied else (east_x,):
        for y in VIA_Y:
            insert(cell, VIA1, square(shield_x, y, VIA))
            insert(cell, VIA2, square(shield_x, y + 0.6, VIA))

    if cover:
        insert(cell, METAL3, box(x - cover[0], 0, x + cover[1], HEIGHT))


def rails(cell, right, ground=True):
    insert(cell, METAL1, box(0, 0, right, RAIL))
    insert(cell, METAL1, box(0, HEIGHT - RAIL, right, HEIGHT))
    if ground:
        label(cell, "vss", RAIL / 2, RAIL / 2, METAL1_TEXT)


# CASES
# One column at x = 2.5 um in a layout 5 um wide, unless said otherwise.
def single(ground=True, **options):
    def draw(top):
        rails(top, 5.0, ground)
        column(top, 2.5, **options)
    return draw


def stray_label(top):
    # the column's label 1 um west of its line, over no Metal2
    rails(top, 5.0)
    column(top, 2.5, name=None)
    label(top, "col", 1.0, 0.15, METAL2_TEXT)


def label_on_metal3(top):
    rails(top, 5.0)
    column(top, 2.5, name=None)
    label(top, "col", 2.5, 0.15, METAL3_TEXT)


def slanted(top):
    # the line's top west corner cut at 45 degrees, from (2.35, 19.7) to (2.65, 20)
    rails(top, 5.0)
    outline = [(2.35, 0), (2.35, 19.7), (2.65, 20.0), (2.65, 0)]
    column(top, 2.5, line=db.Polygon([db.Point(um(x), um(y)) for x, y in outline]))


def on_ground(top):
    # a Via1 from the line onto the underlay
    rails(top, 5.0)
    column(top, 2.5)
    insert(top, VIA1, square(2.5, 5.0, VIA))


def turned(top):
    # the nominal layout mirrored about x = y, so that the line runs along x
    single()(top)
    top.transform(db.Trans.M45)


def two_columns(worse):
    # The column WORSE has the farther shields (0.28 against 0.25 um) and the shorter cover
    # (0.95 against 1.05 um past each edge); the other has the longer opening round its tap
    # (0.66 against 0.5 um). The worse column is drawn first.
    def draw(top):
        rails(top, 15.0)
        order = [worse, 1 - worse]
        for index in order:
            x = 2.5 + 10.0 * index
            if index == worse:
                column(top, x, name=f"col_{index}", west=0.28, east=0.28, cover=(1.1, 1.1), taps=((10.0, 0.5),))
            else:
                column(top, x, name=f"col_{index}", west=0.25, east=0.25, cover=(1.2, 1.2), taps=((10.0, 0.66),))
    return draw


# West shield 0.25 um from the line's edge up to y = 10 and 0.29 um above, east shield
# 0.27 um: the worst gap is 0.29 um, a margin of 0.3 - 0.29 = 0.010 um.
# Cover from x = 1.3, 1.05 um past the west edge, and to x = 3.7 up to y = 12 and 3.57
# above, 1.05 and 0.92 um past the east edge: a margin of 0.92 - 0.9 = 0.020 um.
# Openings round taps of 0.55 um at y = 6 and 0.62 um at y = 14: a margin of
# 0.7 - 0.62 = 0.080 um.
HAND_MARGINS = (0.010, 0.020, 0.080)  # um, shields, cover and underlay


def hand_measured(top):
    rails(top, 5.0)
    column(top, 2.5, west=0.29, east=0.27, cover=None, west_pieces=((10.0, HEIGHT),),
           taps=((6.0, 0.55), (14.0, 0.62)))
    insert(top, METAL2, box(1.8, 0, 2.1, 10.0))
    insert(top, METAL3, box(1.3, 0, 3.7, 12.0))
    insert(top, METAL3, box(1.3, 12.0, 3.57, HEIGHT))


CASES = {
    "nominal": single(),
    "shield_west_0p31": single(west=0.31),
    "shield_east_0p31": single(east=0.31),
    "cover_west_0p90": single(cover=(1.05, COVER)),
    "cover_west_0p89": single(cover=(1.04, COVER)),
    "cover_east_0p89": single(cover=(COVER, 1.04)),
    "underlay_0p70": single(taps=((10.0, 0.70),)),
    "underlay_0p71": single(taps=((10.0, 0.71),)),
    "shield_split": single(west_pieces=((0.0, 9.0), (11.0, HEIGHT))),
    "open_underlay": single(holes=((15.0, 0.4),)),
    "floating_shield": single(west_tied=False),
    "two_columns_0": two_columns(0),
    "two_columns_1": two_columns(1),
    "hand_measured": hand_measured,
    "turned": turned,
    "no_label": single(name=None),
    "stray_label": stray_label,
    "label_on_metal3": label_on_metal3,
    "slanted": slanted,
    "no_ground": single(ground=False),
    "on_ground": on_ground,
}


def write(case, folder):
    return case_files.write(CASES, case, folder)


write_empty = case_files.write_empty
write_garbled = case_files.write_garbled


if __name__ == "__main__":
    case_files.main(CASES, sys.argv)
