"""Add the EXTBlock layer that Magic leaves out over every rppd of a GDS, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def main(path):
    layout = db.Layout()
    layout.read(path)
    target = layout.layer(*EXTBLOCK)
    # The block covers the whole resistor poly, heads included (Rppd.d)
    margin = round(0.18 / layout.dbu)
    for cell in layout.each_cell():
        body = region(cell, POLYRES) & region(cell, PSD) & region(cell, SALBLOCK)
        body -= region(cell, NSD)
        if body.is_empty():
            continue
        poly = (region(cell, POLY) + region(cell, POLYRES)).merged()
        cover = poly.interacting(body).sized(margin) - db.Region(cell.shapes(target))
        cell.shapes(target).insert(cover)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
