# ----------------------------------------------------------------------------
# extblock.py  Adds EXTBlock over the rppd units of a GDS
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/extblock.py INPUT.gds OUTPUT.gds
#
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS
# need. One merged shape covers every unit: separate ones would sit 0.12 um
# apart, under the 0.31 um EXTBlock space.

import sys

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.25

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py INPUT.gds OUTPUT.gds")

layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as error:
    sys.exit(f"extblock: cannot read {sys.argv[1]}: {error}")
top = layout.top_cell()
if top is None:
    sys.exit(f"extblock: no top cell in {sys.argv[1]}")


def region(pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


bodies = region(POLYRES)
resistors = (region(GATPOLY) + bodies).merged().interacting(bodies)
if resistors.is_empty():
    layout.write(sys.argv[2])
    print("extblock: no rppd, copied unchanged")
    sys.exit(0)

grow = int(round(GROW_UM / layout.dbu))
block = resistors.sized(grow).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(sys.argv[2])
print(f"extblock: {block.count()} shape(s) over {bodies.count()} rppd bodies")
