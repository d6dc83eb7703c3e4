"""Measures the NWell round the photodiode and its capacitance to the substrate: well_cap.py LAYOUT.gds."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_files import LayoutError, guarded, read, region, start  # noqa: E402

# The kit has no card for a plain NWell. These are the area and sidewall values of the
# NWell/nBuLay junction to the substrate (ddnwpsub, doutcaparea_mod at xd = 0 in
# ngspice/models/diodes.lib), taken at zero bias so that the figure bounds the junction at
# any level of the sense node. The card's fixed corner term is left out.
AREA_CAP = 0.07013  # fF/um2, cj
PERIMETER_CAP = 0.4713008  # fF/um, cjsw

# SG13G2 LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
DIODE_RECOGNITION = (99, 31)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def corners(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def perimeter(polygon):
    # edge by edge, because KLayout rounds the length of a slanted edge to the grid
    return sum(math.hypot(edge.dx(), edge.dy()) for edge in polygon.each_edge())


def capacitance(area_um2, perimeter_um):
    return area_um2 * AREA_CAP + perimeter_um * PERIMETER_CAP


# WELL
def photodiode_well(layout, top):
    """The merged NWell polygon round every photodiode of TOP, and the photodiodes' count."""
    dbu = layout.dbu
    photodiodes = list((region(layout, top, DIODE_RECOGNITION) & region(layout, top, ACTIV)
                        & region(layout, top, PSD)).merged().each())
    if not photodiodes:
        raise LayoutError(f"no photodiode (diode recognition {DIODE_RECOGNITION[0]}/{DIODE_RECOGNITION[1]} "
                          f"over pSD Activ) in {top.name}")

    wells = region(layout, top, NWELL).merged()
    found = []
    for photodiode in photodiodes:
        touching = list(wells.interacting(db.Region(photodiode)).each())
        place = where(photodiode.bbox(), dbu)
        if not touching:
            raise LayoutError(f"the photodiode at {place} lies in no NWell in {top.name}")
        if len(touching) > 1:
            raise LayoutError(f"the photodiode at {place} touches {len(touching)} NWell regions in {top.name}")
        if not (db.Region(photodiode) - db.Region(touching[0])).is_empty():
            raise LayoutError(f"the photodiode at {place} reaches outside its NWell in {top.name}")
        if touching[0] not in found:
            found.append(touching[0])
    if len(found) > 1:
        places = ", ".join(where(well.bbox(), dbu) for well in found)
        raise LayoutError(f"the photodiodes lie in {len(found)} NWell regions, at {places}, in {top.name}")
    return found[0], len(photodiodes)


def main(paths):
    if len(paths) != 1:
        print("usage: well_cap.py LAYOUT.gds")
        print(f"well_cap: fail, {'no layout' if not paths else plural(len(paths), 'layout')} given, one expected")
        return 1
    path = paths[0]

    try:
        layout, tops = read(path)
    except LayoutError as error:
        print(f"{path}: {error}")
        print("well_cap: fail, the layout cannot be read")
        return 1
    if len(tops) > 1:
        print(f"well_cap: fail, {len(tops)} top cells ({', '.join(top.name for top in tops)}), one expected")
        return 1
    top = tops[0]

    try:
        well, count = photodiode_well(layout, top)
    except LayoutError as error:
        print(f"well_cap: fail, {error}")
        return 1

    dbu = layout.dbu
    area_um2 = well.area() * dbu * dbu
    perimeter_um = perimeter(well) * dbu
    print(f"well_cap: {top.name}: NWell {corners(well.bbox(), dbu)} round {plural(count, 'photodiode')}, "
          f"area {area_um2:.6f} um2, perimeter {perimeter_um:.3f} um")
    print(f"well_cap: pass, cwell = {capacitance(area_um2, perimeter_um):.2f}f in {top.name}, "
          f"{AREA_CAP} fF/um2 and {PERIMETER_CAP} fF/um")
    return 0


def run(paths):
    return guarded(main, "well_cap", paths)


if __name__ == "__main__":
    start(main, "well_cap", globals())
