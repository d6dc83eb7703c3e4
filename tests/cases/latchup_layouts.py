"""Writes the latch-up check's test layouts: latchup_layouts.py FOLDER [CASE ...]."""
import sys

import klayout.db as db

import case_files
from case_files import box, insert, um

# SG13G2 LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# GEOMETRY
# in nm
PSD_OVER = 100
CONTACT = 160
VIA = 190
NWELL_OVER = 300


def square(centre, size):
    return db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)


def label(cell, net, point, layer=METAL1_TEXT):
    insert(cell, layer, db.Text(net, db.Trans(point)))


def tie(cell, left, bottom, right, top, contact=True, net="vss"):
    activ = box(left, bottom, right, top)
    insert(cell, ACTIV, activ)
    insert(cell, PSD, activ.enlarged(PSD_OVER, PSD_OVER))
    if contact:
        insert(cell, CONT, square(activ.center(), CONTACT))
    insert(cell, METAL1, activ)
    if net:
        label(cell, net, activ.center())


def strip(cell, left, bottom, right, top):
    insert(cell, ACTIV, box(left, bottom, right, top))


# CASES
# Most ties are a 1 x 1 um ptap at the origin, and N+ strips run right from x = 3 um with
# their far end DISTANCE um beyond the tie's right edge.
def far_strip(distance):
    def draw(top):
        tie(top, 0, 0, 1, 1)
        strip(top, 3, 0.2, 1 + distance, 0.8)
    return draw


def two_areas(right, left):
    # areas whose far ends lie RIGHT um right and LEFT um left of the tie, drawn in that order
    def draw(top):
        tie(top, 0, 0, 1, 1)
        strip(top, 3, 0.2, 1 + right, 0.8)
        strip(top, -left, 0.2, -2, 0.8)
    return draw


def two_ties(mirrored):
    # A strip from 3 to 16 um between ties at 0..1 and 20..21 um, whose worst points lie on
    # x = 10.5 um, 9.5 um from both. The mirrored case flips it about x = 0 and draws the
    # ties in the other order.
    def draw(top):
        sign = -1 if mirrored else 1
        spans = [(20, 21), (0, 1)] if mirrored else [(0, 1), (20, 21)]
        for near, far in spans:
            left, right = sorted((sign * near, sign * far))
            tie(top, left, 0, right, 1)
        left, right = sorted((sign * 3, sign * 16))
        strip(top, left, 0.2, right, 0.8)
    return draw


def ring_and_square(top):
    # A ptap ring whose inner edge is the square 0..40 um round a ptap square at 10..12 um,
    # with N+ from 2 to 38 um between them. The worst point is where the ring's top and
    # right sides and the square's corner (12, 12) are equally far, on the diagonal (t, t):
    # 40 - t = sqrt(2) (t - 12), t = (40 + 12 sqrt(2)) / (1 + sqrt(2)) = 23.598, D = 16.402.
    ring = db.Region(box(-1, -1, 41, 41)) - db.Region(box(0, 0, 40, 40))
    insert(top, ACTIV, ring)
    insert(top, PSD, ring.sized(PSD_OVER))
    insert(top, METAL1, ring)
    insert(top, CONT, square(db.Point(um(-0.5), um(20)), CONTACT))
    label(top, "vss", db.Point(um(-0.5), um(20)))
    tie(top, 10, 10, 12, 12)
    insert(top, ACTIV, db.Region(box(2, 2, 38, 38)) - db.Region(box(8, 8, 14, 14)))


def off_axis(top):
    # far corner (17.2, 11.3) from the tie's corner (1, 1): sqrt(16.2^2 + 10.3^2) = 19.197
    tie(top, 0, 0, 1, 1)
    strip(top, 3, 2.5, 17.2, 11.3)


def slanted(top):
    # a 45 degree strip, far vertex (13.5, 12.5) from (1, 1): sqrt(12.5^2 + 11.5^2) = 16.985
    tie(top, 0, 0, 1, 1)
    points = [(3, 2), (13.5, 12.5), (13, 13), (2.5, 2.5)]
    insert(top, ACTIV, db.Polygon([db.Point(um(x), um(y)) for x, y in points]))


def decoy(contact, net, real=True):
    # a strip 15 um from the real tie and 2 um from a ptap that is no tie
    def draw(top):
        if real:
            tie(top, 0, 0, 1, 1)
        tie(top, 18, 0, 19, 1, contact=contact, net=net)
        strip(top, 3, 0.2, 16, 0.8)
    return draw


def label_on_metal3(top):
    # The tie's net is named on Metal3 only, over Via1, Metal2 and Via2.
    tie(top, 0, 0, 1, 1, net=None)
    centre = box(0, 0, 1, 1).center()
    for layer in (VIA1, VIA2):
        insert(top, layer, square(centre, VIA))
    for layer in (METAL2, METAL3):
        insert(top, layer, box(0, 0, 1, 1))
    label(top, "vss", centre, METAL3_TEXT)
    strip(top, 3, 0.2, 16, 0.8)


def with_nwell(top):
    # a strip 10 um from the tie, and one in NWell 54 um from it
    tie(top, 0, 0, 1, 1)
    strip(top, 3, 0.2, 11, 0.8)
    strip(top, 35, 0.2, 55, 0.8)
    insert(top, NWELL, box(35, 0.2, 55, 0.8).enlarged(NWELL_OVER, NWELL_OVER))


def with_pwell_block(top):
    tie(top, 0, 0, 1, 1)
    strip(top, 3, 0.2, 11, 0.8)
    strip(top, 35, 0.2, 55, 0.8)
    insert(top, PWELL_BLOCK, box(35, 0.2, 55, 0.8).enlarged(NWELL_OVER, NWELL_OVER))


def pmos_only(top):
    # P+ Activ and an ntap, both in NWell
    strip(top, 0, 0, 4, 1)
    insert(top, PSD, box(0, 0, 4, 1).enlarged(PSD_OVER, PSD_OVER))
    strip(top, 5, 0, 6, 1)
    insert(top, NWELL, box(0, 0, 6, 1).enlarged(NWELL_OVER, NWELL_OVER))


def nested(top):
    # tie and strip in a subcell placed at (100, 50) um, the net named in the top cell
    layout = top.layout()
    inner = layout.create_cell("inner")
    tie(inner, 0, 0, 1, 1, net=None)
    strip(inner, 3, 0.2, 13, 0.8)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(um(100), um(50))))
    label(top, "vss", db.Point(um(100.5), um(50.5)))


CASES = {
    "far_19p9": far_strip(19.9),
    "far_20p0": far_strip(20.0),
    "far_20p1": far_strip(20.1),
    "long_strip": far_strip(25),
    "two_areas_12_18": two_areas(12, 18),
    "two_areas_18_12": two_areas(18, 12),
    "two_ties": two_ties(False),
    "two_ties_mirrored": two_ties(True),
    "ring_and_square": ring_and_square,
    "off_axis": off_axis,
    "slanted": slanted,
    "no_contact": decoy(False, "vss"),
    "no_label": decoy(True, None),
    "only_no_contact": decoy(False, "vss", real=False),
    "only_no_label": decoy(True, None, real=False),
    "label_on_metal3": label_on_metal3,
    "with_nwell": with_nwell,
    "with_pwell_block": with_pwell_block,
    "pmos_only": pmos_only,
    "nested": nested,
}


def write(case, folder):
    return case_files.write(CASES, case, folder)


write_empty = case_files.write_empty
write_garbled = case_files.write_garbled


if __name__ == "__main__":
    case_files.main(CASES, sys.argv)
