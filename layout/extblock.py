# EXTBlock over poly resistors

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# Cover each resistor's poly by 0.18 um (Rppd.d), since Magic writes no EXTBlock
gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
resistors = (gatpoly.interacting(polyres) + polyres).merged()
if resistors.is_empty():
    sys.exit(f"extblock: no poly resistor in {source}")
block = resistors.sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)

layout.write(target)
print(f"extblock: {resistors.count()} resistor(s), wrote {target}")
