# Two abutted columns

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "column.gds")
TARGET = os.path.join(ROOT, "build", "gds", "column_pair.gds")
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25)]
WORDLINES = (30, 0)

# Nets that each column keeps for itself; every other label names a net that
# the two columns share through abutment
OWN = ("WBL", "WBLB", "RBL", "SA_OUT", "xcell15_Q", "xcell15_QB")

layout = pya.Layout(True)
layout.read(SOURCE)
column = layout.cell("column")
array = layout.cell("column_array")
if column is None or array is None:
    raise RuntimeError(f"{SOURCE} holds no column made of tiles")

# Place the columns at the pitch, which is the length of the wordlines
pitch = array.bbox_per_layer(layout.layer(*WORDLINES)).width()
pair = layout.create_cell("column_pair")
pair.insert(pya.CellInstArray(column.cell_index(), pya.Trans()))
pair.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pitch, 0)))
print(f"column pitch is {pitch * layout.dbu:.3f} um")

# Flatten, so that the extraction sees one cell
pair.flatten(-1, True)

# Drop the PCells' own texts, because Magic takes "sub!" for a global net
labels = [layout.layer(*layer) for layer in LABELS]
for layer in layout.layer_indexes():
    if layer not in labels:
        for shape in list(pair.shapes(layer).each(pya.Shapes.STexts)):
            shape.delete()

# Give each column's own nets a side
renamed = 0
for layer in LABELS:
    for shape in pair.shapes(layout.layer(*layer)).each():
        if not shape.is_text() or shape.text_string not in OWN:
            continue
        side = "L" if shape.text_pos.x < pitch else "R"
        shape.text_string = f"{shape.text_string}_{side}"
        renamed += 1
print(f"gave {renamed} labels a side")

layout.write(TARGET)
print(f"wrote {TARGET}")
