"""Adds EXTBlock (111/0) over every rppd body of a GDS, in the cell that holds it, in place.

Magic writes rppd without EXTBlock, and without it the kit's LVS and Magic reading the GDS
back find no resistor. EXTBlock is GatPoly or PolyRes where it touches PolyRes, grown 0.18 um.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (bodies + poly).merged().sized(grow)
        cell.shapes(extblock).insert(block)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    added = add_extblock(sys.argv[1])
    if added == 0:
        sys.exit(f"error: no PolyRes body in {sys.argv[1]}")
    print(f"EXTBlock added in {added} resistor cells")
