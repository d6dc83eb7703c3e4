"""Writes the well capacitance check's test layouts: well_cap_layouts.py FOLDER [CASE ...]."""
import sys

import klayout.db as db

import case_files
from case_files import box, insert, um

# SG13G2 LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
DIODE_RECOGNITION = (99, 31)

# GEOMETRY
# in nm, as the kit's dpantenna draws them
PSD_OVER = 180
RECOGNITION_OVER = 20


def photodiode(cell, left, bottom, right, top, recognition=True, psd=True):
    activ = box(left, bottom, right, top)
    insert(cell, ACTIV, activ)
    if psd:
        insert(cell, PSD, activ.enlarged(PSD_OVER, PSD_OVER))
    if recognition:
        insert(cell, DIODE_RECOGNITION, activ.enlarged(RECOGNITION_OVER, RECOGNITION_OVER))


def well(cell, *corners):
    insert(cell, NWELL, box(*corners))


# CASES
# Most photodiodes are 10 um by 10 um at the origin.
def rectangle(top):
    # 12 x 13.5 um: 162 um2, 2 (12 + 13.5) = 51 um
    photodiode(top, 0, 0, 10, 10)
    well(top, -1, -1, 11, 12.5)


def l_shape(top):
    # Two overlapping boxes make an L in a 20 x 14 um box with an 8 x 8 um notch:
    # 280 - 64 = 216 um2, and the box's own perimeter, 2 (20 + 14) = 68 um.
    photodiode(top, 0, 0, 10, 10)
    well(top, -1, -1, 19, 5)
    well(top, -1, -1, 11, 13)


def holed(top):
    # 26 x 26 um with a 6 x 6 um hole: 676 - 36 = 640 um2, 104 + 24 = 128 um
    photodiode(top, 0, 0, 10, 10)
    insert(top, NWELL, db.Region(box(-1, -1, 25, 25)) - db.Region(box(14, 14, 20, 20)))


def cut_corner(top):
    # 12 x 12 um less a corner of legs 2 um: 144 - 2 = 142 um2, 48 - 4 + 2 sqrt(2) = 46.828 um
    photodiode(top, 0, 0, 10, 10)
    points = [(-1, -1), (11, -1), (11, 9), (9, 11), (-1, 11)]
    insert(top, NWELL, db.Polygon([db.Point(um(x), um(y)) for x, y in points]))


def two_wells(photodiode_first):
    # the photodiode's 12 x 12 um well and a larger one of 30 x 30 um beside it
    def draw(top):
        wells = [(-1, -1, 11, 11), (20, 0, 50, 30)]
        for corners in wells if photodiode_first else reversed(wells):
            well(top, *corners)
        photodiode(top, 0, 0, 10, 10)
        insert(top, ACTIV, box(30, 10, 40, 20))
    return draw


def nested(top):
    # photodiode and well in a subcell placed at (100, 50) um, the well widened to
    # 16 x 12 um by a box in the top cell: 192 um2, 56 um
    layout = top.layout()
    inner = layout.create_cell("inner")
    photodiode(inner, 0, 0, 10, 10)
    well(inner, -1, -1, 11, 11)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(um(100), um(50))))
    well(top, 110, 49, 115, 61)


def flush(top):
    # the photodiode's left and bottom edges on the well's
    photodiode(top, 0, 0, 10, 10)
    well(top, 0, 0, 12, 12)


def past_1nm(top):
    photodiode(top, -0.001, 0, 10, 10)
    well(top, 0, 0, 12, 12)


def abutting(top):
    # two boxes that meet under the photodiode make one well of 12 x 12 um
    photodiode(top, 0, 0, 10, 10)
    well(top, -1, -1, 5, 11)
    well(top, 5, -1, 11, 11)


def apart_1nm(top):
    photodiode(top, 0, 0, 10, 10)
    well(top, -1, -1, 5, 11)
    well(top, 5.001, -1, 11, 11)


def no_well(top):
    photodiode(top, 0, 0, 10, 10)


def no_recognition(top):
    # a pmos-like p+ strip in NWell, which no diode recognition marks
    photodiode(top, 0, 0, 10, 10, recognition=False)
    well(top, -1, -1, 11, 11)


def nplus_diode(top):
    # recognition over Activ without pSD, a dantenna
    photodiode(top, 0, 0, 10, 10, psd=False)


def two_photodiodes(shared):
    # 4 x 10 um photodiodes at x = 0 and 6 um, in one 12 x 12 um well or in one each
    def draw(top):
        photodiode(top, 0, 0, 4, 10)
        photodiode(top, 6, 0, 10, 10)
        if shared:
            well(top, -1, -1, 11, 11)
        else:
            well(top, -1, -1, 4.8, 11)
            well(top, 5.2, -1, 11, 11)
    return draw


def two_tops(top):
    rectangle(top)
    rectangle(top.layout().create_cell("other"))


CASES = {
    "rectangle": rectangle,
    "l_shape": l_shape,
    "holed": holed,
    "cut_corner": cut_corner,
    "two_wells_photodiode_first": two_wells(True),
    "two_wells_photodiode_last": two_wells(False),
    "nested": nested,
    "flush": flush,
    "past_1nm": past_1nm,
    "abutting": abutting,
    "apart_1nm": apart_1nm,
    "no_well": no_well,
    "no_recognition": no_recognition,
    "nplus_diode": nplus_diode,
    "two_photodiodes_one_well": two_photodiodes(True),
    "two_photodiodes_two_wells": two_photodiodes(False),
    "two_tops": two_tops,
}


def write(case, folder):
    return case_files.write(CASES, case, folder)


write_empty = case_files.write_empty
write_garbled = case_files.write_garbled


if __name__ == "__main__":
    case_files.main(CASES, sys.argv)
