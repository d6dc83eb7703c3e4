# Run as: PYTHON pcell.py model=NAME cell=VARIANT out=FILE.gds [params="k=v k=v"]
# PYTHON is a Python with KLayout's module (hop::python names it), and KLAYOUT_PATH names the
# kit's libs.tech/klayout folder, whose sg13g2 technology and SG13_dev library are loaded here
# as KLayout's own start-up loads them. The module starts in about a fifth of the time that
# the klayout program takes, which a build pays once for each variant.
import os
import sys

import pya
from helper_arguments import key_values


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


arguments = key_values(("model", "cell", "out", "params"), fail)
model = arguments.get("model", "")
cell_name = arguments.get("cell", "")
out = arguments.get("out", "")
params = parse_params(arguments.get("params", ""))
if not model or not cell_name or not out:
    fail("model, cell and out are required")

# THE KIT
kit = os.environ.get("KLAYOUT_PATH", "")
technology_file = os.path.join(kit, "tech", "sg13g2.lyt")
library_folder = os.path.join(kit, "python")
if not kit or not os.path.isfile(technology_file) or not os.path.isdir(library_folder):
    fail("KLAYOUT_PATH '%s' is not the kit's klayout folder (no tech/sg13g2.lyt and python/)" % kit)
technology = pya.Technology.create_technology("sg13g2")
technology.load(technology_file)
sys.path.append(library_folder)
sys.path.append(os.path.join(library_folder, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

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
    fail("PCell %s drew nothing for '%s'" % (model, arguments.get("params", "")))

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
