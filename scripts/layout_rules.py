# ----------------------------------------------------------------------------
# layout_rules.py  Latch-up tie distance and wide-line space of a GDS
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE scripts/layout_rules.py LAYOUT.gds [CELL]
#
# Exit status: 0 clean, 1 on a violation, 2 when the layout cannot be read.

import math
import sys

import klayout.db as db

ACTIV    = (1, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
METAL4   = (50, 0)
METAL5   = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b: every part of an N+ area outside NWell within this of a tie
TIE_DISTANCE_UM = 20.0

# Wide-line space: layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("Metal1",    METAL1,    0.30,  1.0, 0.22),
    ("Metal1",    METAL1,    10.0, 10.0, 0.60),
    ("Metal2",    METAL2,    0.39,  1.0, 0.24),
    ("Metal2",    METAL2,    10.0, 10.0, 0.60),
    ("Metal3",    METAL3,    0.39,  1.0, 0.24),
    ("Metal3",    METAL3,    10.0, 10.0, 0.60),
    ("Metal4",    METAL4,    0.39,  1.0, 0.24),
    ("Metal4",    METAL4,    10.0, 10.0, 0.60),
    ("Metal5",    METAL5,    0.39,  1.0, 0.24),
    ("Metal5",    METAL5,    10.0, 10.0, 0.60),
    ("TopMetal2", TOPMETAL2, 5.00, 50.0, 5.00),
]

# The tie reach is a 32-gon inscribed in the circle, so it errs strict
# (by 0.5 %, 0.1 um at 20 um).
CIRCLE_POINTS = 32


def fail(message):
    print(f"layout_rules: {message}")
    sys.exit(2)


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if name:
        if not layout.has_cell(name):
            fail(f"no cell {name} in {path}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = activ - psd - well
    ties = (activ & psd - well).interacting(region(layout, cell, CONT))

    limit = int(round(TIE_DISTANCE_UM / dbu))
    if nplus.is_empty():
        return nplus.count(), ties.count(), 0, 0.0
    if ties.is_empty():
        return nplus.count(), 0, nplus.count(), math.inf

    # worst distance by bisection on the reach, to 10 nm
    outside = nplus - reach(ties, limit)
    low, high = 0, limit
    if not outside.is_empty():
        low, high = limit, 2 * limit
        while not (nplus - reach(ties, high)).is_empty():
            low, high = high, 2 * high
    while high - low > int(round(0.01 / dbu)):
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return nplus.count(), ties.count(), outside.count(), high * dbu


# ----------------------------------------------------------------------------
# Wide-line space
# ----------------------------------------------------------------------------
def wide_space(layout, metal, width, run, space):
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, 0
    on_wide = metal.edges().inside_part(wide.sized(1))

    pairs = metal.space_check(int(round(space / dbu)), False, db.Region.Projection,
                              None, int(round(run / dbu)) + 1, None)
    violations = 0
    run_dbu = int(round(run / dbu))
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            along = db.Edges([edge]) & on_wide
            if along.length() > run_dbu:
                violations += 1
                break
    return wide.count(), violations


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: layout_rules.py LAYOUT.gds [CELL]")
    layout, cell = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    total = 0

    areas, ties, far, worst = latchup(layout, cell)
    print(f"LU.b  N+ areas {areas}  ties {ties}  beyond {TIE_DISTANCE_UM:g} um {far}"
          f"  worst {worst:.2f} um")
    total += far

    for name, pair, width, run, space in WIDE_RULES:
        metal = region(layout, cell, pair)
        wide, violations = wide_space(layout, metal, width, run, space)
        print(f"{name:<9} width > {width:<5g} run > {run:<4g} space {space:<4g}"
              f"  wide shapes {wide}  violations {violations}")
        total += violations

    print(f"violations = {total}")
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main()
