"""Resistor layers that Magic leaves out of its GDS"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLY = [(5, 0), (52, 0)]
ENCLOSURE = 0.18

# layers that each resistor cell gets over its poly; Magic may also hoist its pSD into the parent
ADDED = {"rhigh_": [PSD, NSD, EXTBLOCK], "rppd_": [PSD, EXTBLOCK]}


def fix(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    grow = int(round(ENCLOSURE / layout.dbu))
    fixed = 0
    for cell in layout.each_cell():
        added = next((layers for prefix, layers in ADDED.items() if cell.name.startswith(prefix)), None)
        if added is None:
            continue
        poly = db.Region()
        for layer in POLY:
            index = layout.find_layer(*layer)
            if index is not None:
                poly.insert(cell.shapes(index))
        if poly.is_empty():
            sys.exit(f"gds_fixup: resistor cell {cell.name} has no poly")
        body = db.Region(poly.bbox().enlarged(grow, grow))
        for layer in added:
            cell.shapes(layout.layer(*layer)).insert(body)
        fixed += 1
    layout.write(path_out)
    print(f"gds_fixup: {fixed} resistor cells given pSD and EXTBlock (and nSD on rhigh) in {path_out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_fixup.py IN.gds OUT.gds")
    fix(*sys.argv[1:])
