"""LU.b and the wide-metal spacing rules, measured on a flattened GDS cell."""

import math
import os
import sys

import klayout.db as db

# layer and datatype, as in the kit's DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
CIRCLE_POINTS = 64

# name, layers, wider than, run above, space (um)
WIDE_RULES = [
    ("m1_wide", [METAL1], 0.30, 1.0, 0.22),
    ("mx_wide", [METAL2, METAL3, METAL4, METAL5], 0.39, 1.0, 0.24),
    ("m_wide10", [METAL1, METAL2, METAL3, METAL4, METAL5], 10.0, 10.0, 0.60),
    ("tm2_wide", [TOPMETAL2], 5.0, 50.0, 5.0),
]

# The smallest space is looked for this many rule spaces away from a wide line.
WINDOW = 4

GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message, status=2):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(status)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        fail(f"can't read {path}: {error}")
    if header != GDS_HEADER:
        fail(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"no top cell in {path}")
    if len(tops) > 1:
        names = " ".join(sorted(top.name for top in tops))
        fail(f"several top cells in {path} ({names}), name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(region, radius):
    # The circle is an inscribed 64-gon, so distances come out long by at most 0.12 %, never short.
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle)


def latchup(layout, cell):
    dbu = layout.dbu
    activ, psd, nsd_block, nwell, pwell_block, digisub = (
        shapes(layout, cell, layer) for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB))

    # derived layers as in the kit's deck
    rim = max(1, round(0.001 / dbu))
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-rim))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    nplus.merge()
    ties.merge()

    if nplus.is_empty():
        fail("no N+ active in PWell, so LU.b has nothing to measure")
    figures = [("lu_b_nplus_regions", nplus.count()), ("lu_b_ties", ties.count())]
    if ties.is_empty():
        figures.append(("lu_b_violations", nplus.count()))
        return figures, "no pSD-PWell tie, so every N+ region violates LU.b"

    def uncovered(region, radius):
        near = ties.interacting(region.sized(radius))
        return region - grown(near, radius)

    # worst distance, doubling and then halving the radius
    low, high, rest = 0, round(1 / dbu), nplus
    while not (remaining := uncovered(rest, high)).is_empty():
        low, high, rest = high, 2 * high, remaining
    while high - low > 1:
        middle = (low + high) // 2
        remaining = uncovered(rest, middle)
        if remaining.is_empty():
            high = middle
        else:
            low, rest = middle, remaining
    figures.append(("lu_b_worst_um", high * dbu))

    limit = round(LU_B_UM / dbu)
    beyond = uncovered(nplus, limit) if high > limit else db.Region()
    figures.append(("lu_b_violations", nplus.interacting(beyond).count()))
    return figures, None


def wide_space(layout, cell, name, layers, width, run, space):
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    limit = round(space / dbu)
    lines = violations = 0
    distances = []

    for layer in layers:
        metal = shapes(layout, cell, layer)
        base = metal - shapes(layout, cell, IND) if layer == TOPMETAL2 else metal
        wide = base.sized(-half).sized(half)
        lines += wide.count()
        if wide.is_empty():
            continue

        # Shielding stays off because the wide copy lies on its own metal
        # and would hide every pair of two wide lines.
        pairs = metal.separation_check(
            wide, WINDOW * limit, False, db.Region.Projection, None, round(run / dbu) + 1, None, False)
        distances += [pair.distance() for pair in pairs.each()]
        violations += pairs.with_distance(0, limit, False).polygons().merged().count()

    figures = [(f"{name}_lines", lines)]
    if distances:
        figures.append((f"{name}_space_min_um", min(distances) * dbu))
    figures.append((f"{name}_space_violations", violations))
    return figures


def main(arguments):
    check = arguments[:1] == ["--check"]
    if check:
        arguments = arguments[1:]
    if len(arguments) not in (1, 2):
        fail("usage: layout_rules.py [--check] GDS [CELL]")
    layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)

    figures, problem = latchup(layout, cell)
    for rule in WIDE_RULES:
        figures += wide_space(layout, cell, *rule)

    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if problem:
        fail(problem, status=1)

    # With --check, any violation ends the run with status 1, so make can stop on it.
    violated = [f"{name} = {value}" for name, value in figures if name.endswith("_violations") and value]
    if check and violated:
        fail("rules violated: " + ", ".join(violated), status=1)


if __name__ == "__main__":
    main(sys.argv[1:])
