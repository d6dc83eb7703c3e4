"""Writes copies of the built colamp, each with one change to its own wiring, and their declarations."""
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent
BUILT = ROOT / "build" / "gds" / "colamp.gds"
DECLARED = ROOT / "build" / "colamp.symmetry"
STEP = 5  # nm, one grid step

# SG13G2 LAYERS
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
NAME_PROPERTY = 61


class Colamp:
    def __init__(self):
        for path in (BUILT, DECLARED):
            if not path.is_file():
                raise FileNotFoundError(f"{path.relative_to(ROOT)}: no such file, make colamp makes it")
        self.layout = db.Layout()
        self.layout.read(str(BUILT))
        self.top = self.layout.cell("colamp")
        self.lines = DECLARED.read_text().splitlines()
        self.axis = next(round(float(line.split()[2]) * 1000) for line in self.lines if line.startswith("axis x "))

    # layout
    def region(self, layer):
        return db.Region(self.top.shapes(self.layout.layer(*layer))).merged()

    def replace(self, layer, region):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.clear()
        shapes.insert(region)

    def boxes(self, layer):
        return sorted((polygon.bbox() for polygon in self.region(layer).each()),
                      key=lambda box: (box.bottom, box.left))

    def instance(self, name):
        return next(instance for instance in self.top.each_inst() if instance.property(NAME_PROPERTY) == name)

    def mirror(self, box):
        return box.transformed(db.Trans(db.Trans.M90, 2 * self.axis, 0))

    # declaration
    def declared(self, group, side, layer):
        found = []
        for line in self.lines:
            words = line.split()
            if words[:3] == ["equal", group, side] and words[4] == layer:
                found.append(db.Box(*(round(float(word) * 1000) for word in words[5:])))
        return found

    def declare(self, group, side, layer, box):
        corners = " ".join(f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))
        self.lines.append(f"equal {group} {side} shape {layer} {corners}")

    def write(self, name, folder):
        layout = os.path.join(folder, f"{name}.gds")
        declaration = os.path.join(folder, f"{name}.symmetry")
        self.layout.write(layout)
        with open(declaration, "w") as file:
            file.write("\n".join(self.lines) + "\n")
        return layout, declaration


# CHANGES
# Each returns the box that it took away, moved or added, in dbu.
def drawn(colamp):
    return None


def delete(colamp, layer, box):
    colamp.replace(layer, colamp.region(layer) - db.Region(box))
    return box


# The pair holds the Via1 of the supply straps' stacks on its rings, the ptap ring's below
# the ntap ring's.
def ptap_via(colamp):
    pair = colamp.instance("xpair").bbox()
    return next(box for box in colamp.boxes(VIA1) if pair.contains(box.center()))


def ptap_strap_cut(colamp):
    return delete(colamp, VIA1, ptap_via(colamp))


# The emitter feeds are the Metal2 legs that cross the pair's lower edge, each with a Via2 at
# its foot on the tail mirror's strap. The left one is cut.
def emitter_feed_cut(colamp):
    edge = colamp.instance("xpair").bbox().bottom
    legs = [box for box in colamp.boxes(METAL2) if box.bottom < edge < box.top]
    leg = min(legs, key=lambda box: box.left)
    foot = next(box for box in colamp.boxes(VIA2) if leg.contains(box.center()) and box.top < edge)
    return delete(colamp, VIA2, foot)


# the Metal1 pad of the right ptap strap, over the ring's own Metal1
def ptap_pad_cut(colamp):
    via = colamp.mirror(ptap_via(colamp))
    pad = next(box for box in colamp.boxes(METAL1) if box.contains(via.center()))
    return delete(colamp, METAL1, pad)


def move_strap(colamp, dx, dy):
    strap = colamp.boxes(METAL4)[0]
    region = colamp.region(METAL4)
    colamp.replace(METAL4, (region - db.Region(strap)) + db.Region(strap.moved(dx, dy)))
    return strap


def strap_moved_x(colamp):
    return move_strap(colamp, STEP, 0)


def strap_moved_y(colamp):
    return move_strap(colamp, 0, STEP)


def move_instance(colamp, name):
    instance = colamp.instance(name)
    box = instance.bbox()
    instance.transform(db.Trans(STEP, 0))
    return box


def tail_moved(colamp):
    return move_instance(colamp, "xtail")


def load_moved(colamp):
    return move_instance(colamp, "xload")


def departure_box(colamp, name):
    line = next(line for line in colamp.lines if line.startswith(f"departure {name} shape Metal3 "))
    return db.Box(*(round(float(word) * 1000) for word in line.split()[4:]))


def ibias_removed(colamp):
    return delete(colamp, METAL3, departure_box(colamp, "ibias"))


def ibias_mirrored(colamp):
    image = colamp.mirror(departure_box(colamp, "ibias"))
    colamp.replace(METAL3, colamp.region(METAL3) + db.Region(image))
    return image


# a Via2 half-way up the Metal2 of one collector leg
def extra_via(colamp, side):
    wire = max(colamp.declared("collector_legs", side, "Metal2"), key=lambda box: box.height())
    centre = wire.center()
    cut = db.Box(centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95)
    colamp.replace(VIA2, colamp.region(VIA2) + db.Region(cut))
    return cut


# one collector leg drawn, and declared, one step longer or wider on Metal2
def grow_leg(colamp, side, longer):
    wire = max(colamp.declared("collector_legs", side, "Metal2"), key=lambda box: box.height())
    if longer:
        pads = colamp.declared("collector_legs", side, "Metal2")
        low = min(box.bottom for box in pads)
        extra = db.Box(wire.left, low - STEP, wire.right, low)
    else:
        middle = wire.center().y
        extra = db.Box(wire.right, middle - 500, wire.right + STEP, middle + 500)
    colamp.replace(METAL2, colamp.region(METAL2) + db.Region(extra))
    colamp.declare("collector_legs", side, "Metal2", extra)
    return extra


CHANGES = {
    "drawn": drawn,
    "ptap_strap_cut": ptap_strap_cut,
    "emitter_feed_cut": emitter_feed_cut,
    "ptap_pad_cut": ptap_pad_cut,
    "strap_moved_x": strap_moved_x,
    "strap_moved_y": strap_moved_y,
    "tail_moved": tail_moved,
    "load_moved": load_moved,
    "ibias_removed": ibias_removed,
    "ibias_mirrored": ibias_mirrored,
    "extra_via_a": lambda colamp: extra_via(colamp, "a"),
    "extra_via_b": lambda colamp: extra_via(colamp, "b"),
    "longer_a": lambda colamp: grow_leg(colamp, "a", True),
    "longer_b": lambda colamp: grow_leg(colamp, "b", True),
    "wider_a": lambda colamp: grow_leg(colamp, "a", False),
    "wider_b": lambda colamp: grow_leg(colamp, "b", False),
}


def write(case, folder):
    colamp = Colamp()
    changed = CHANGES[case](colamp)
    return (*colamp.write(case, folder), changed)


def write_declaration(name, text, folder):
    path = os.path.join(folder, f"{name}.symmetry")
    with open(path, "wb" if isinstance(text, bytes) else "w") as file:
        file.write(text)
    return path


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(f"usage: {os.path.basename(sys.argv[0])} FOLDER [CASE ...]")
    os.makedirs(sys.argv[1], exist_ok=True)
    for name in sys.argv[2:] or CHANGES:
        print(*write(name, sys.argv[1])[:2])
