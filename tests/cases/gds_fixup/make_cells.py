"""Resistor cells for the GDS fix-up tests"""
import sys

import klayout.db as db

# write a layout with one rhigh, one rppd and one transistor cell, or with a resistor cell that holds no poly
path, kind = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
poly = layout.layer(5, 0)
salblock = layout.layer(28, 0)
for name, box in [("rhigh_A", (0, 0, 500, 10000)), ("rppd_B", (0, 0, 1000, 4000)), ("sg13_lv_nmos_C", (0, 0, 130, 1000))]:
    cell = layout.create_cell(name)
    if kind == "good" or not name.startswith("rppd"):
        cell.shapes(poly).insert(db.Box(*box))
    cell.shapes(salblock).insert(db.Box(*box))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(20000 * len(list(top.each_inst())), 0)))
layout.write(path)
