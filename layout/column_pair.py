# Two abutted columns

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "column.gds")
TARGET = os.path.join(ROOT, "build", "gds", "column_pair.gds")
LABELS = [(8, 25), (10, 25), (30, 25)]
SUPPLIES = ("VDD", "VSS")

layout = pya.Layout(True)
layout.read(SOURCE)
column = layout.cell("column")
if column is None:
    raise RuntimeError(f"{SOURCE} holds no cell named column")

# Place the columns at the pitch, which is the width of the column's box
pitch = column.bbox().width()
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

# Give every net but the supplies a side, so that the two columns keep their own names
renamed = 0
for layer in LABELS:
    shapes = pair.shapes(layout.layer(*layer))
    for shape in shapes.each():
        if not shape.is_text() or shape.text_string in SUPPLIES:
            continue
        side = "L" if shape.text_pos.x < pitch else "R"
        shape.text_string = f"{shape.text_string}_{side}"
        renamed += 1
print(f"renamed {renamed} labels")

layout.write(TARGET)
print(f"wrote {TARGET}")
