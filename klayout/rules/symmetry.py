"""Measures a block's own wiring against its declared axis: symmetry.py LAYOUT.gds DECLARATION [LAYOUT.gds DECLARATION ...]."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_files import LayoutError, guarded, read, start  # noqa: E402

NAME_PROPERTY = 61  # GDS property that holds Magic's instance name

# SG13G2 LAYERS
WIRING = {
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4")


class DeclarationError(Exception):
    pass


# DECLARATIONS
class Declaration:
    def __init__(self):
        self.cell = None
        self.axis = None
        self.departures = {}  # name: {"shapes": [(layer, box)], "instances": [(instance, cell, x, y)]}
        self.equal = {}  # name: {side: [(layer, box)]}


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def shape_words(words):
    layer, *corners = words
    if layer not in WIRING:
        raise DeclarationError(f"'{layer}' is not a wiring layer")
    x1, y1, x2, y2 = (number(word) for word in corners)
    if x1 >= x2 or y1 >= y2:
        raise DeclarationError(f"box ({x1}, {y1}; {x2}, {y2}) is empty")
    return layer, (x1, y1, x2, y2)


def parse_line(words, declaration):
    kind = words[0]
    if kind == "cell" and len(words) == 2:
        if declaration.cell is not None:
            raise DeclarationError("a second cell line")
        declaration.cell = words[1]
    elif kind == "axis" and len(words) == 3 and words[1] in ("x", "y"):
        if declaration.axis is not None:
            raise DeclarationError("a second axis line")
        declaration.axis = (words[1], number(words[2]))
    elif kind == "departure" and len(words) == 8 and words[2] == "shape":
        group = declaration.departures.setdefault(words[1], {"shapes": [], "instances": []})
        group["shapes"].append(shape_words(words[3:]))
    elif kind == "departure" and len(words) == 7 and words[2] == "instance":
        group = declaration.departures.setdefault(words[1], {"shapes": [], "instances": []})
        group["instances"].append((words[3], words[4], number(words[5]), number(words[6])))
    elif kind == "equal" and len(words) == 9 and words[3] == "shape":
        declaration.equal.setdefault(words[1], {}).setdefault(words[2], []).append(shape_words(words[4:]))
    else:
        raise DeclarationError("not a declaration")


def parse(path):
    if not os.path.isfile(path):
        raise DeclarationError("no such file")
    try:
        with open(path, encoding="ascii") as file:
            lines = file.read().splitlines()
    except UnicodeDecodeError:
        raise DeclarationError("not a text file") from None

    declaration = Declaration()
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            parse_line(words, declaration)
        except (DeclarationError, ValueError) as error:
            reason = str(error) if isinstance(error, DeclarationError) else "not a number"
            raise DeclarationError(f"line {index} ({line.strip()}): {reason}") from None

    if declaration.cell is None or declaration.axis is None:
        missing = " and ".join(word for word, value in (("cell", declaration.cell), ("axis", declaration.axis))
                               if value is None)
        raise DeclarationError(f"no {missing} line")
    for name, sides in declaration.equal.items():
        if len(sides) != 2:
            raise DeclarationError(f"equal route {name} has {plural(len(sides), 'side')}, not 2")
    return declaration


# GEOMETRY
def to_dbu(value, dbu, what):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise DeclarationError(f"{what} {value:g} is off the {dbu * 1000:g} nm grid")
    return round(units)


# The declared corners, in um, become boxes in the layout's units once it is read.
def in_dbu(declaration, dbu):
    def boxes(shapes):
        return [(layer, db.Box(*(to_dbu(value, dbu, "corner") for value in corners))) for layer, corners in shapes]

    for group in declaration.departures.values():
        group["shapes"] = boxes(group["shapes"])
    for sides in declaration.equal.values():
        for side, shapes in sides.items():
            sides[side] = boxes(shapes)


def mirror_of(axis, dbu):
    direction, position = axis
    twice = to_dbu(2 * position, dbu, "twice the axis")
    if direction == "x":
        return db.Trans(db.Trans.M90, twice, 0)
    return db.Trans(db.Trans.M0, 0, twice)


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def instance_name(instance, layout):
    name = instance.property(NAME_PROPERTY)
    if name is None:
        return f"{layout.cell(instance.cell_index).name}@({instance.trans.disp.x * layout.dbu:.3f}, " \
               f"{instance.trans.disp.y * layout.dbu:.3f})"
    return str(name)


def length(region):
    return sum(max(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each())


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# CHECK
def declared_boxes(declaration):
    boxes = {layer: db.Region() for layer in WIRING}
    for group in declaration.departures.values():
        for layer, box in group["shapes"]:
            boxes[layer].insert(box)
    for sides in declaration.equal.values():
        for shapes in sides.values():
            for layer, box in shapes:
                boxes[layer].insert(box)
    return {layer: region.merged() for layer, region in boxes.items()}


def missing_parts(layer, box, drawn):
    if layer in CUTS:
        return [] if not drawn[layer].inside(db.Region(box)).is_empty() else [box]
    return [polygon.bbox() for polygon in (db.Region(box) - drawn[layer]).each()]


def check_shapes(declaration, drawn, mirror, dbu, problems):
    exempt = declared_boxes(declaration)
    total = 0
    for layer in WIRING:
        checked = (drawn[layer] - exempt[layer]).merged()
        lonely = checked - checked.transformed(mirror)
        count = checked.count()
        total += count
        if lonely.is_empty():
            print(f"  {layer}: {plural(count, 'shape')}, each with an image" if count else f"  {layer}: no shapes")
            continue
        print(f"  {layer}: {plural(lonely.count(), 'part')} without an image")
        for part in lonely.each():
            box = part.bbox()
            print(f"    {where(box, dbu)} has no image at {where(box.transformed(mirror), dbu)}")
        problems.append(f"{plural(lonely.count(), 'part')} on {layer} without an image")
    return total


def check_instances(declaration, layout, top, mirror, problems):
    dbu = layout.dbu
    instances = list(top.each_inst())
    declared = {}
    for name, group in declaration.departures.items():
        for declared_name, cell, x, y in group["instances"]:
            declared[declared_name] = (name, cell, db.Trans(to_dbu(x, dbu, "origin"), to_dbu(y, dbu, "origin")))

    held = set()
    for instance in instances:
        name = instance_name(instance, layout)
        cell = layout.cell(instance.cell_index).name
        image = instance.bbox().transformed(mirror)
        mirrored = any(other.cell_index == instance.cell_index and other.bbox() == image for other in instances)
        if name in declared:
            group, declared_cell, trans = declared[name]
            if cell != declared_cell or instance.trans != trans or instance.is_regular_array():
                continue
            held.add(name)
            if mirrored:
                print(f"  departure {group}: instance {name} of {cell} has an image")
                problems.append(f"departure {group} has an image")
            else:
                print(f"  departure {group}: instance {name} of {cell} at {where(instance.bbox(), dbu)}, no image")
        elif not mirrored:
            print(f"  instance {name} of {cell} at {where(instance.bbox(), dbu)} has no image at {where(image, dbu)}")
            problems.append(f"instance {name} without an image")

    for name, (group, cell, trans) in declared.items():
        if name not in held:
            print(f"  departure {group}: no instance {name} of {cell} at "
                  f"({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f})")
            problems.append(f"departure {group} not drawn")
    return len(instances)


def check_departures(declaration, drawn, mirror, dbu, problems):
    for name, group in declaration.departures.items():
        if not group["shapes"]:
            continue
        missing = []
        lonely = 0
        for layer, box in group["shapes"]:
            missing += [(layer, gap) for gap in missing_parts(layer, box, drawn)]
            part = drawn[layer] & db.Region(box)
            lonely += not (part - drawn[layer].transformed(mirror)).is_empty()
        for layer, box in missing:
            print(f"  departure {name}: {layer} {where(box, dbu)} is not drawn")
        if missing:
            problems.append(f"departure {name} not drawn")
        elif not lonely:
            print(f"  departure {name}: every shape has an image")
            problems.append(f"departure {name} has an image")
        else:
            print(f"  departure {name}: {plural(len(group['shapes']), 'shape')} drawn, {lonely} without an image")


def measure_side(shapes, drawn):
    footprint = db.Region()
    by_layer = {layer: db.Region() for layer in WIRING}
    for layer, box in shapes:
        footprint.insert(box)
        by_layer[layer].insert(box)
    footprint.merge()
    figures = {}
    for layer in WIRING:
        if layer in CUTS:
            figures[layer] = (drawn[layer].inside(footprint).count(),)
        else:
            part = (drawn[layer] & by_layer[layer]).merged()
            figures[layer] = (length(part), part.area())
    return figures


def check_equal(declaration, drawn, dbu, problems):
    for name, sides in declaration.equal.items():
        for side, shapes in sides.items():
            for layer, declared in shapes:
                for box in missing_parts(layer, declared, drawn):
                    print(f"  equal {name}: {layer} {where(box, dbu)} of side {side} is not drawn")
                    problems.append(f"equal {name} side {side} not drawn")
        (first, first_shapes), (second, second_shapes) = sides.items()
        one, other = measure_side(first_shapes, drawn), measure_side(second_shapes, drawn)
        unequal = False
        for layer in WIRING:
            if one[layer] == other[layer]:
                continue
            unequal = True
            if layer in CUTS:
                larger = first if one[layer][0] > other[layer][0] else second
                print(f"  equal {name}: {layer} has {one[layer][0]} cuts on {first} and {other[layer][0]} on "
                      f"{second}, more on {larger}")
                continue
            (first_length, first_area), (second_length, second_area) = one[layer], other[layer]
            if first_length != second_length:
                larger = first if first_length > second_length else second
                print(f"  equal {name}: {layer} length {first_length * dbu:.3f} um on {first} and "
                      f"{second_length * dbu:.3f} um on {second}, longer on {larger}")
            else:
                larger = first if first_area > second_area else second
                print(f"  equal {name}: {layer} area {first_area * dbu * dbu:.4f} um2 on {first} and "
                      f"{second_area * dbu * dbu:.4f} um2 on {second}, larger on {larger}")
        if unequal:
            problems.append(f"equal {name} unequal")
            continue
        figures = [f"{layer} {one[layer][0] * dbu:.3f} um" for layer in WIRING if layer not in CUTS and one[layer][0]]
        figures += [f"{layer} {plural(one[layer][0], 'cut')}" for layer in CUTS if one[layer][0]]
        print(f"  equal {name}: {first} and {second} alike, {', '.join(figures)}")


def check_block(layout_path, declaration_path):
    try:
        declaration = parse(declaration_path)
    except DeclarationError as error:
        print(f"{declaration_path}: {error}")
        return None
    try:
        layout, _ = read(layout_path)
    except LayoutError as error:
        print(f"{layout_path}: {error}")
        return None
    top = layout.cell(declaration.cell)
    if top is None:
        print(f"{layout_path}: no cell {declaration.cell}, which {declaration_path} declares")
        return None

    dbu = layout.dbu
    try:
        mirror = mirror_of(declaration.axis, dbu)
        in_dbu(declaration, dbu)
        drawn = {}
        for layer, (layer_number, datatype) in WIRING.items():
            index = layout.find_layer(layer_number, datatype)
            drawn[layer] = db.Region() if index is None else db.Region(top.shapes(index)).merged()
        direction, position = declaration.axis
        print(f"{layout_path}: {top.name} about {direction} = {position:.3f} um, as {declaration_path} declares")
        problems = []
        shapes = check_shapes(declaration, drawn, mirror, dbu, problems)
        instances = check_instances(declaration, layout, top, mirror, problems)
        check_departures(declaration, drawn, mirror, dbu, problems)
        check_equal(declaration, drawn, dbu, problems)
    except DeclarationError as error:
        print(f"{declaration_path}: {error}")
        return None
    return top.name, problems, shapes, instances, len(declaration.departures), len(declaration.equal)


def main(paths):
    if not paths or len(paths) % 2:
        print("usage: symmetry.py LAYOUT.gds DECLARATION [LAYOUT.gds DECLARATION ...]")
        print("symmetry: fail, no layout and declaration given" if not paths
              else "symmetry: fail, a layout without its declaration")
        return 1

    unchecked = 0
    results = []
    for layout_path, declaration_path in zip(paths[0::2], paths[1::2]):
        result = check_block(layout_path, declaration_path)
        if result is None:
            unchecked += 1
        else:
            results.append(result)

    problems = [f"{cell}: {problem}" for cell, found, *_ in results for problem in found]
    if unchecked:
        problems.append(f"{unchecked} of {len(paths) // 2} blocks cannot be checked")
    if problems:
        print(f"symmetry: fail, {'; '.join(problems)}")
        return 1
    for cell, _, shapes, instances, departures, equal in results:
        print(f"symmetry: {cell}: {plural(shapes, 'shape')} and {plural(instances, 'instance')} with their images, "
              f"{plural(departures, 'departure')} held, {plural(equal, 'equal route')} alike")
    print(f"symmetry: pass, {plural(len(results), 'block')}")
    return 0


def run(paths):
    return guarded(main, "symmetry", paths)


if __name__ == "__main__":
    start(main, "symmetry", globals())
