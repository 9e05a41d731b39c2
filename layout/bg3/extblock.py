"""Adds EXTBlock over every rppd and rhigh, and nSD over every rhigh, to Magic's GDS."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
RESISTOR = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Rppd.d wants the block 0.18 um past the poly
MARGIN = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*RESISTOR)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(MARGIN / layout.dbu))
    count = 0

    # Magic keeps every resistor in its own generated cell, named after the device
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(marker))
        heads = db.Region(cell.shapes(poly))
        block = (heads + body).merged().interacting(body).sized(grow)
        if block.is_empty():
            sys.exit(f"{cell.name}: no resistor marker")
        cell.shapes(extblock).insert(block)
        if kind == "rhigh":
            cell.shapes(nsd).insert(block)
        count += 1

    if count == 0:
        sys.exit(f"{source}: no rppd or rhigh cell")
    layout.write(target)
    print(f"{target}: EXTBlock on {count} resistor cells")


if __name__ == "__main__":
    main(*sys.argv[1:3])
