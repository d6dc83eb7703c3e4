import fnmatch
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_files import each_layout, guarded, region, start  # noqa: E402

SHIELD_GAP = 0.3  # um, from the line's edge to a shield's inner edge, on Metal2
COVER_REACH = 0.9  # um, vss Metal3 past each edge of the line
UNDERLAY_GAP = 0.7  # um along the line, Metal1 open round a Via1 of the column (R5)
SEARCH = 2.0  # um from the line's edge, beyond which no Metal2 counts as a shield
SLACK = 1e-6  # um, rounding noise allowed on a figure at its limit
COLUMN = "col*"
GROUND = "vss"

# SG13G2 LAYERS
METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0))  # Metal1 to TopMetal2
METAL_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))  # Via1 to TopVia2, each above its metal
LABEL_DATATYPES = (0, 2, 25)  # drawing, pin and text
METAL1, METAL2, METAL3 = 0, 1, 2


class Unmeasured(Exception):
    pass


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def figure(value):
    return "none" if value is None else f"{round(value, 3) + 0.0:.3f} um"


# NETS
# Flat extraction from Metal1 up. Contacts, poly and diffusion are left out, so a net that joins
# only through them counts as two, which can fail a shield but never pass one.
class Nets:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.metals = [region(layout, top, layer) for layer in METALS]
        self.vias = [region(layout, top, layer) for layer in VIAS]
        for level, metal in enumerate(self.metals):
            self.extractor.register(metal, METAL_NAMES[level])
            self.extractor.connect(metal)
        for level, via in enumerate(self.vias):
            self.extractor.register(via, f"Via{level + 1}")
            self.extractor.connect(via)
            self.extractor.connect(self.metals[level], via)
            self.extractor.connect(via, self.metals[level + 1])
        self.extractor.extract_netlist()

    def at(self, level, point):
        return self.extractor.probe_net(self.metals[level], point)

    def shapes(self, nets, level, via=False):
        layer = self.vias[level] if via else self.metals[level]
        found = db.Region()
        for net in nets:
            found += self.extractor.shapes_of_net(net, layer, True)
        return found.merged()


def texts(layout, top, level, nested):
    found = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(METALS[level][0], datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        if not nested:
            shapes.max_depth = 0
        found += [(text.string, db.Point(text.x, text.y)) for text in db.Texts(shapes).each()]
    return found


# A column is a net that a col* label of the top cell names; each pixel placed inside keeps its
# own col label, so labels of subcells are not read. Ground is any net with a vss label at any
# depth, because Magic labels the vss port of every cell.
def columns_of(layout, top, nets):
    columns = {}
    problems = []
    for level in range(len(METALS)):
        for name, point in texts(layout, top, level, nested=False):
            if not fnmatch.fnmatchcase(name, COLUMN):
                continue
            if level != METAL2:
                problems.append(f"label {name} at {where(point, layout.dbu)} is on {METAL_NAMES[level]}, not on Metal2")
                continue
            net = nets.at(METAL2, point)
            if net is None:
                problems.append(f"label {name} at {where(point, layout.dbu)} lies on no Metal2")
                continue
            column = columns.setdefault(net.cluster_id, {"net": net, "names": set(), "points": []})
            column["names"].add(name)
            column["points"].append(point)
    for column in columns.values():
        column["name"] = ",".join(sorted(column["names"]))
    return sorted(columns.values(), key=lambda column: column["name"]), problems


def ground_of(layout, top, nets):
    found = {}
    for level in range(len(METALS)):
        for name, point in texts(layout, top, level, nested=True):
            net = nets.at(level, point) if name == GROUND else None
            if net is not None:
                found[net.cluster_id] = net
    return found


# SIDES OF THE LINE
# Each side is kept as an edge on a vertical axis: a horizontal edge is measured in a copy of
# the layout mirrored about x = y (M45), which swaps x and y.
class Side:
    def __init__(self, fixed, low, high, outward, swapped):
        self.fixed = fixed
        self.low = low
        self.high = high
        self.outward = outward  # +1 towards a larger fixed coordinate
        self.swapped = swapped

    def direction(self):
        if self.swapped:
            return "north" if self.outward > 0 else "south"
        return "east" if self.outward > 0 else "west"

    def point(self, along):
        return db.Point(along, self.fixed) if self.swapped else db.Point(self.fixed, along)

    def view(self, shapes):
        return shapes.transformed(db.Trans.M45) if self.swapped else shapes

    def depth(self, box):
        box = box.transformed(db.Trans.M45) if self.swapped else box
        return box.right - self.fixed if self.outward > 0 else self.fixed - box.left


def loop_sides(points, hull, dbu):
    count = len(points)
    edges = [(points[index], points[(index + 1) % count]) for index in range(count)]
    area = sum(start.x * end.y - end.x * start.y for start, end in edges)

    # The material lies to the left of the path where the loop turns counter-clockwise, and a
    # hole's loop has it on the other side.
    material_left = (area > 0) == hull
    lengths = [abs(end.x - start.x) + abs(end.y - start.y) for start, end in edges]

    def convex(index):
        (start, corner), (_, end) = edges[index - 1], edges[index]
        turn = (corner.x - start.x) * (end.y - corner.y) - (corner.y - start.y) * (end.x - corner.x)
        return (turn > 0) == material_left

    found = []
    for index, (start, end) in enumerate(edges):
        if start.x != end.x and start.y != end.y:
            raise Unmeasured(f"the line has an edge off the axes from {where(start, dbu)} to {where(end, dbu)}")
        # an end of the line, convex at both corners and shorter than both neighbours, needs
        # no shield across it
        following = (index + 1) % count
        if hull and convex(index) and convex(following) \
                and lengths[index] < lengths[index - 1] and lengths[index] < lengths[following]:
            continue
        step_x, step_y = end.x - start.x, end.y - start.y
        # outward normal, away from the material
        normal_x, normal_y = (step_y, -step_x) if material_left else (-step_y, step_x)
        if start.x == end.x:
            found.append(Side(start.x, min(start.y, end.y), max(start.y, end.y), 1 if normal_x > 0 else -1, False))
        else:
            found.append(Side(start.y, min(start.x, end.x), max(start.x, end.x), 1 if normal_y > 0 else -1, True))
    return found


def sides_of(track, dbu):
    found = []
    for polygon in track.each():
        found += loop_sides(list(polygon.each_point_hull()), True, dbu)
        for hole in range(polygon.holes()):
            found += loop_sides(list(polygon.each_point_hole(hole)), False, dbu)
    return found


def profile(side, shapes, box, search=None):
    # Yields each stretch (low, high) of the side with the shapes that lie outward of it there,
    # as (near, far) distances from the side.
    depth = side.depth(box) if search is None else min(side.depth(box), search)
    parts = []
    if depth > 0:
        reach = side.fixed + side.outward * depth
        window = db.Box(min(side.fixed, reach), side.low, max(side.fixed, reach), side.high)
        for polygon in (side.view(shapes) & db.Region(window)).each():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                bounds = part.bbox()
                if side.outward > 0:
                    near, far = bounds.left - side.fixed, bounds.right - side.fixed
                else:
                    near, far = side.fixed - bounds.right, side.fixed - bounds.left
                parts.append((bounds.bottom, bounds.top, near, far))
    cuts = {side.low, side.high}
    for bottom, top, _, _ in parts:
        cuts |= {value for value in (bottom, top) if side.low < value < side.high}
    cuts = sorted(cuts)
    for low, high in zip(cuts, cuts[1:]):
        yield low, high, [(near, far) for bottom, top, near, far in parts if bottom <= low and top >= high]


def stretch_text(side, low, high, dbu):
    return f"from {where(side.point(low), dbu)} to {where(side.point(high), dbu)}"


# THE THREE CHECKS
def failing_runs(stretches, fails, worse):
    # neighbouring stretches whose figure fails, joined into runs (low, high, worst figure)
    found = []
    for low, high, value in stretches:
        if not fails(value):
            continue
        if found and found[-1][1] == low:
            found[-1] = (found[-1][0], high, worse(found[-1][2], value))
        else:
            found.append((low, high, value))
    return found


def farther(first, second):
    # None stands for no shield within SEARCH, which is worse than any gap
    return None if first is None or second is None else max(first, second)


def shields(sides, ground_metal2, other_metal2, box, dbu):
    limit = SHIELD_GAP + SLACK
    search = round(SEARCH / dbu)
    worst = 0.0
    breaks = []
    for side in sides:
        stretches = [(low, high, min(near for near, _ in parts) * dbu if parts else None)
                     for low, high, parts in profile(side, ground_metal2, box, search)]
        for _, _, gap in stretches:
            worst = farther(worst, gap)
        for low, high, gap in failing_runs(stretches, lambda gap: gap is None or gap > limit, farther):
            text = (f"no vss Metal2 within {SHIELD_GAP:g} um {side.direction()} of the line "
                    f"{stretch_text(side, low, high, dbu)}")
            text += f", none within {SEARCH:g} um" if gap is None else f", the shield up to {gap:.3f} um away"
            stretch = Side(side.fixed, low, high, side.outward, side.swapped)
            stray = [min(near for near, _ in parts) * dbu for _, _, parts in profile(stretch, other_metal2, box, search)
                     if parts]
            if stray and min(stray) <= limit:
                text += f", and the Metal2 {min(stray):.3f} um away there is not on vss"
            breaks.append(text)
    return (None if worst is None else SHIELD_GAP - worst), breaks


def reach_of(parts):
    reach = 0
    for near, far in sorted(parts):
        if near > reach:
            break
        reach = max(reach, far)
    return reach


def cover(track, sides, ground_metal3, box, dbu):
    worst = None
    breaks = []
    for side in sides:
        stretches = [(low, high, reach_of(parts) * dbu) for low, high, parts in profile(side, ground_metal3, box)]
        for _, _, reach in stretches:
            worst = reach if worst is None else min(worst, reach)
        for low, high, reach in failing_runs(stretches, lambda reach: reach < COVER_REACH - SLACK, min):
            breaks.append(f"vss Metal3 reaches {reach:.3f} um {side.direction()} of the line "
                          f"{stretch_text(side, low, high, dbu)}, under {COVER_REACH:g} um")
    for polygon in (track - ground_metal3).each():
        worst = 0.0
        breaks.append(f"no vss Metal3 over the line at {where(polygon.bbox().center(), dbu)}")
    return (COVER_REACH if worst is None else worst) - COVER_REACH, breaks


def underlay(track, sides, ground_metal1, column_via1, dbu):
    vertical = db.Edges([db.Edge(side.point(side.low), side.point(side.high)) for side in sides if not side.swapped])
    horizontal = db.Edges([db.Edge(side.point(side.low), side.point(side.high)) for side in sides if side.swapped])
    margin = UNDERLAY_GAP
    breaks = []
    for polygon in (track - ground_metal1).each():
        opening = db.Region(polygon)
        bounds = polygon.bbox()
        # length along the line: along the sides that the opening meets, or its longer extent
        along_y = not opening.interacting(vertical).is_empty()
        along_x = not opening.interacting(horizontal).is_empty()
        if along_y and not along_x:
            length = bounds.height()
        elif along_x and not along_y:
            length = bounds.width()
        else:
            length = max(bounds.width(), bounds.height())
        length *= dbu
        taps = column_via1 & opening
        if taps.is_empty():
            margin = min(margin, -length)
            breaks.append(f"Metal1 underlay open for {length:.3f} um along the line at "
                          f"{where(bounds.center(), dbu)}, with no Via1 of the column there")
            continue
        margin = min(margin, UNDERLAY_GAP - length)
        if length > UNDERLAY_GAP + SLACK:
            breaks.append(f"Metal1 underlay open for {length:.3f} um along the line round the column's Via1 at "
                          f"{where(taps.bbox().center(), dbu)}, over {UNDERLAY_GAP:g} um")
    return margin, breaks


# LAYOUTS
# GROUND is the vss nets by cluster, and GROUND_METALS their shapes on Metal1, Metal2 and Metal3.
def check_column(name, column, nets, ground, ground_metals, box):
    dbu = nets.dbu
    if column["net"].cluster_id in ground:
        print(f"shield: {name}: break, the line is on the vss net")
        return None, 1

    metal2 = nets.shapes([column["net"]], METAL2)
    track = db.Region([polygon for polygon in metal2.each()
                       if any(polygon.inside(point) for point in column["points"])])
    sides = sides_of(track, dbu)
    ground_metal1, ground_metal2, ground_metal3 = ground_metals
    other_metal2 = nets.metals[METAL2] - metal2 - ground_metal2

    margins = {}
    breaks = []
    margins["shields"], found = shields(sides, ground_metal2, other_metal2, box, dbu)
    breaks += found
    margins["cover"], found = cover(track, sides, ground_metal3, box, dbu)
    breaks += found
    margins["underlay"], found = underlay(track, sides, ground_metal1,
                                          nets.shapes([column["net"]], METAL1, via=True), dbu)
    breaks += found

    print(f"shield: {name}: margin shields {figure(margins['shields'])}, cover {figure(margins['cover'])}, "
          f"underlay {figure(margins['underlay'])}")
    for text in breaks:
        print(f"shield: {name}: break, {text}")
    return margins, len(breaks)


def check_top(layout, top):
    nets = Nets(layout, top)
    columns, problems = columns_of(layout, top, nets)
    if not columns and not problems:
        problems.append(f"no {COLUMN} label in the top cell")
    ground = ground_of(layout, top, nets)
    if not ground:
        problems.append(f"no net labelled {GROUND}")
    if problems:
        for problem in problems:
            print(f"shield: {top.name}: cannot be checked, {problem}")
        return [], True

    ground_metals = [nets.shapes(list(ground.values()), level) for level in (METAL1, METAL2, METAL3)]
    results = []
    unmeasured = False
    for column in columns:
        name = f"{top.name} {column['name']}"
        try:
            results.append((name, *check_column(name, column, nets, ground, ground_metals, top.bbox())))
        except Unmeasured as error:
            print(f"shield: {name}: cannot be checked, {error}")
            unmeasured = True
    return results, unmeasured


def worst(results, name):
    measured = [(column, margins[name]) for column, margins in results]
    missing = [column for column, margin in measured if margin is None]
    if missing:
        return f"{name} none in {missing[0]}"
    column, margin = min(measured, key=lambda item: item[1])
    return f"{name} {figure(margin)} in {column}"


def main(paths):
    if not paths:
        print("usage: shield.py LAYOUT.gds [LAYOUT.gds ...]")
        print("shield: fail, no layout given")
        return 1

    unreadable = []
    unchecked = []
    measured = []
    broken = []
    for _, layout, tops in each_layout(paths, unreadable):
        for top in tops:
            if top.bbox().empty():
                continue
            results, unmeasured = check_top(layout, top)
            if unmeasured:
                unchecked.append(top.name)
            for column, margins, breaks in results:
                if margins is not None:
                    measured.append((column, margins))
                if breaks:
                    broken.append(column)

    problems = []
    if broken:
        problems.append(f"breaks in {', '.join(broken)}")
    if unchecked:
        problems.append(f"{', '.join(unchecked)} cannot be checked")
    if unreadable:
        problems.append(f"{len(unreadable)} of {len(paths)} layouts cannot be read")
    if problems:
        print(f"shield: fail, {', '.join(problems)}")
        return 1

    count = len(measured)
    figures = ", ".join(worst(measured, name) for name in ("shields", "cover", "underlay"))
    print(f"shield: pass, worst margin {figures}, "
          f"{count} column{'s' if count != 1 else ''} in {len(paths)} layout{'s' if len(paths) != 1 else ''}")
    return 0


def run(paths):
    return guarded(main, "shield", paths)


if __name__ == "__main__":
    start(main, "shield", globals())
