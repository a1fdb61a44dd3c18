# ----------------------------------------------------------------------------
# rule_cases.py  Small GDS cases for the layout rule tests
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE tests/rule_cases.py DIRECTORY

import os
import sys

import klayout.db as db

# the layer numbers are the checker's own, so the cases draw what it reads
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from layout_rules import ACTIV, CONT, PSD, NWELL, METAL1, METAL2, METAL3, TOPMETAL2  # noqa: E402


def write(directory, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for pair, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(directory, name + ".gds"))


def tie(x, y, contact=True):
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, x, y, x + width, y + height)]


# Two lines on one layer, side by side: width of the first, gap, run
def lines(pair, width, gap, run, other=0.5):
    return [(pair, 0, 0, run, width), (pair, 0, width + gap, run, width + gap + other)]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py DIRECTORY")
    directory = sys.argv[1]
    os.makedirs(directory, exist_ok=True)

    # LU.b, the tie's near edge at x = 0
    write(directory, "lub_near",  tie(-1, 0) + nplus(11, 0))
    write(directory, "lub_far",   tie(-1, 0) + nplus(24, 0))
    write(directory, "lub_part",  tie(-1, 0) + nplus(5, 0, width=25))
    write(directory, "lub_open",  tie(-1, 0, contact=False) + nplus(5, 0))
    write(directory, "lub_well",  tie(-1, 0) + nplus(30, 0)
          + [(NWELL, 29, -1, 32, 2)])
    write(directory, "lub_order_far_first",  tie(-1, 0) + nplus(13, 0) + nplus(7, 3))
    write(directory, "lub_order_near_first", tie(-1, 0) + nplus(7, 3) + nplus(13, 0))

    # wide-line space
    write(directory, "m1_wide_clear",  lines(METAL1, 0.5, 0.25, 5))
    write(directory, "m1_wide_close",  lines(METAL1, 0.5, 0.20, 5))
    write(directory, "m1_narrow",      lines(METAL1, 0.3, 0.20, 5, other=0.3))
    write(directory, "m1_short_run",   lines(METAL1, 0.5, 0.20, 0.8))
    write(directory, "m3_wide_clear",  lines(METAL3, 0.5, 0.25, 5))
    write(directory, "m3_wide_close",  lines(METAL3, 0.5, 0.23, 5))
    write(directory, "m2_huge_clear",  lines(METAL2, 12, 0.60, 12, other=12))
    write(directory, "m2_huge_close",  lines(METAL2, 12, 0.50, 12, other=12))
    write(directory, "tm2_wide_clear", lines(TOPMETAL2, 6, 5.0, 60, other=2))
    write(directory, "tm2_wide_close", lines(TOPMETAL2, 6, 4.5, 60, other=2))

    # not a layout
    with open(os.path.join(directory, "garbled.gds"), "w") as handle:
        handle.write("VREF = 1.2134\n")


if __name__ == "__main__":
    main()
