#!/usr/bin/env python3
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
# Rppd.d asks for 0.18 um around the whole resistor, heads included; Magic draws the body on PolyRes alone.
MARGIN_UM = 0.2

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, body = layout.find_layer(*GATPOLY), layout.find_layer(*POLY_RESISTOR)
if poly is None:
    sys.exit(f"{path} has no GatPoly")
if body is None:
    sys.exit(0)
target = layout.layer(*EXTBLOCK)
margin = round(MARGIN_UM / layout.dbu)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if not bodies.is_empty():
        resistors = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(target).insert(resistors.sized(margin))
layout.write(path)
