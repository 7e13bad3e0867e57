"""Add EXTBlock (111/0) over every rppd that Magic wrote without it (run by `make layout`)."""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    res = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(res))
        # the kit's rule Rppd.d: 0.18 um round the resistor's poly, heads included
        cell.shapes(block).insert(body.merged().sized(int(0.18 / layout.dbu)))
        added += 1
    if added:
        layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
