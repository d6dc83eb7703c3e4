# Run as: PYTHON marker.py cell=NAME out=FILE.gds boxes="L/D X1 Y1 X2 Y2;..."
# PYTHON is a Python with KLayout's module (hop::python names it).
import os
import sys

import pya
from helper_arguments import key_values


def fail(message):
    sys.stderr.write("marker.py: %s\n" % message)
    sys.exit(2)


arguments = key_values(("cell", "out", "boxes"), fail)
cell_name = arguments.get("cell", "")
out = arguments.get("out", "")
text = arguments.get("boxes", "")
if not cell_name or not out or not text.strip():
    fail("cell, out and boxes are required")

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
for item in text.split(";"):
    words = item.split()
    if len(words) != 5 or "/" not in words[0]:
        fail("box '%s' is not 'L/D X1 Y1 X2 Y2'" % item.strip())
    try:
        number, datatype = (int(part) for part in words[0].split("/"))
        x1, y1, x2, y2 = (float(word) for word in words[1:])
    except ValueError:
        fail("box '%s' holds a field that is not a number" % item.strip())
    if x2 <= x1 or y2 <= y1:
        fail("box '%s' is empty" % item.strip())
    index = layout.layer(number, datatype)
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
partial = out + ".part"
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(partial, options)
os.replace(partial, out)
