# Run as: klayout -zz -r pcell.py -rd model=NAME -rd cell=VARIANT -rd out=FILE.gds [-rd params="k=v k=v"]
import os
import sys

import pya


def fail(message):
    sys.stderr.write("pcell.py: %s\n" % message)
    sys.exit(2)


def parse_params(text):
    params = {}
    for word in text.split():
        if "=" not in word:
            fail("parameter '%s' is not key=value" % word)
        key, value = word.split("=", 1)
        if not key or not value:
            fail("parameter '%s' is not key=value" % word)
        params[key] = value
    return params


# KLayout hands -rd values in as globals
model = globals().get("model", "")
cell_name = globals().get("cell", "")
out = globals().get("out", "")
params = parse_params(globals().get("params", ""))
if not model or not cell_name or not out:
    fail("model, cell and out are required")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("library SG13_dev not found, check KLAYOUT_PATH")
if model not in library.layout().pcell_names():
    fail("model '%s' is not a PCell of SG13_dev" % model)

declaration = library.layout().pcell_declaration(model)
known = {p.name: p for p in declaration.get_parameters()}
for key in params:
    if key not in known:
        fail("model '%s' has no parameter '%s'" % (model, key))

# integer parameters must arrive as numbers, the rest as strings
typed = {}
for key, value in params.items():
    if known[key].type == pya.PCellParameterDeclaration.TypeInt:
        try:
            typed[key] = int(value)
        except ValueError:
            fail("parameter %s=%s is not a whole number" % (key, value))
    else:
        typed[key] = value

layout = pya.Layout()
layout.technology_name = "sg13g2"
try:
    proxy = layout.create_cell(model, "SG13_dev", typed)
except Exception as error:
    fail("PCell %s failed: %s" % (model, error))
if proxy is None:
    fail("PCell %s returned no cell" % model)

static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
layout.delete_cell(proxy.cell_index())
if static.bbox().empty():
    fail("PCell %s drew nothing for '%s'" % (model, globals().get("params", "")))

# named after the variant, so two variants of one model never share a cell name
static.name = cell_name
for other in list(layout.each_cell()):
    if other.cell_index() != static.cell_index() and other.is_top():
        layout.delete_cell(other.cell_index())

# EXTENTS FOR PLACEMENT
# Magic does not see implants and marker layers, so the true extents come from here.
def box_text(box):
    box = box.to_dtype(layout.dbu)
    return "{%.4f %.4f %.4f %.4f}" % (box.left, box.bottom, box.right, box.top)


lines = ["bbox %s" % box_text(static.bbox())]
layer_boxes = []
pin_boxes = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    shapes = static.shapes(index)
    region = pya.Region(shapes)
    if region.is_empty():
        continue
    key = "%d/%d" % (info.layer, info.datatype)
    layer_boxes.append("%s %s" % (key, box_text(region.bbox())))
    if info.datatype == 2:
        for polygon in region.each():
            pin_boxes.append("{%s %s}" % (key, box_text(polygon.bbox())[1:-1]))
lines.append("layers {%s}" % " ".join(layer_boxes))
lines.append("pins {%s}" % " ".join(pin_boxes))

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
partial = out + ".part"
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(partial, options)
with open(partial + ".info", "w") as handle:
    handle.write("\n".join(lines) + "\n")
os.replace(partial + ".info", os.path.splitext(out)[0] + ".info")
os.replace(partial, out)
