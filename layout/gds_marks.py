"""Add the resistor marks that Magic leaves out of its GDS.

Magic writes rppd and rhigh bodies without EXTBlock (111/0) and rhigh
without nSD (7/0), so every cell that holds a poly resistor gets them
here: EXTBlock over the resistor's poly, grown by 0.18 um (Rppd.d,
Rhi.e), and for a cell whose .mag paints xpolyres an nSD equal to its
pSD (Rhi.b). The files are rewritten in place.

usage: python3 layout/gds_marks.py MAG_DIR FILE.gds ...
"""

import os
import sys

import klayout.db as db

POLY = (5, 0)
PSD = (14, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses the poly by 0.18 um; gaps under 0.31 um are closed
# (EXTB.b) by growing and shrinking by half of that
ENCLOSE_UM = 0.18
CLOSE_UM = 0.155


def painted_types(mag_path):
    """The paint sections of a .mag file, or None if there is no file."""
    if not os.path.exists(mag_path):
        return None
    types = set()
    with open(mag_path) as handle:
        for line in handle:
            if line.startswith("<< ") and line.rstrip().endswith(" >>"):
                types.add(line.strip()[3:-3])
    return types


def mark(layout, mag_dir):
    """Add the marks to every cell of a layout; returns the cells marked."""
    dbu = layout.dbu
    layers = {key: layout.layer(*key) for key in (POLY, PSD, POLYRES, NSD, EXTBLOCK)}
    marked = []
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layers[POLYRES]))
        if bodies.is_empty():
            continue
        types = painted_types(os.path.join(mag_dir, cell.name + ".mag"))
        if types is None:
            raise SystemExit(f"gds_marks: {cell.name} holds a resistor but has no .mag in {mag_dir}")
        if not types & {"ppolyres", "xpolyres"}:
            raise SystemExit(f"gds_marks: {cell.name}.mag paints no ppolyres or xpolyres")

        poly = db.Region(cell.shapes(layers[POLY])).merged()
        heads_and_bodies = (poly + bodies).merged().interacting(bodies)
        grow = int(round(ENCLOSE_UM / dbu))
        close = int(round(CLOSE_UM / dbu))
        extblock = heads_and_bodies.sized(grow).sized(close).sized(-close)
        cell.shapes(layers[EXTBLOCK]).insert(extblock)

        if "xpolyres" in types:
            if "ppolyres" in types:
                raise SystemExit(f"gds_marks: {cell.name} mixes rppd and rhigh, which one nSD cannot tell apart")
            psd = db.Region(cell.shapes(layers[PSD])).merged().interacting(bodies)
            if psd.is_empty():
                raise SystemExit(f"gds_marks: {cell.name} has rhigh bodies without pSD")
            cell.shapes(layers[NSD]).insert(psd)
        marked.append(cell.name)
    return marked


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    mag_dir = argv[1]
    for path in argv[2:]:
        layout = db.Layout()
        layout.read(path)
        marked = mark(layout, mag_dir)
        layout.write(path)
        if marked:
            print(f"gds_marks: {os.path.basename(path)}: {' '.join(marked)}")


if __name__ == "__main__":
    main(sys.argv)
