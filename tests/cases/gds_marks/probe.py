"""Inputs and readings for tests/gds_marks.test.

usage: python3 probe.py make KIND OUT.gds
       python3 probe.py read FILE.gds CELL LAYER/DATATYPE
"""

import sys

import klayout.db as db

# one resistor body with its poly heads, in nm, at x
def resistor(cell, layout, x):
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    psd = layout.layer(14, 0)
    cell.shapes(poly).insert(db.Box(x, -430, x + 500, 5430))
    cell.shapes(body).insert(db.Box(x, 0, x + 500, 5000))
    cell.shapes(psd).insert(db.Box(x - 180, -610, x + 680, 5610))


def make(kind, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    core = layout.create_cell(kind)
    if kind == "apart":
        resistor(core, layout, 0)
        resistor(core, layout, 1500)
    elif kind != "plain":
        resistor(core, layout, 0)
        resistor(core, layout, 1000)
    else:
        core.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 500))
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    layout.write(out)


def read(path, cell_name, spec):
    layout = db.Layout()
    layout.read(path)
    layer, datatype = (int(v) for v in spec.split("/"))
    cell = layout.cell(cell_name)
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(cell.shapes(index)).merged()
    print(region.count(), region.bbox().to_s() if region.count() else "-")


if sys.argv[1] == "make":
    make(sys.argv[2], sys.argv[3])
else:
    read(sys.argv[2], sys.argv[3], sys.argv[4])
