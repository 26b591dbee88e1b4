import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TIE_DISTANCE = 20.0

# rule, metals, width that makes a line wide, parallel run, least space beside it
SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell or --cell, found {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def substrate_ties(layout, cell):
    """P+ active outside every n-well, and the N+ active that must lie near it."""
    active, psd, nwell = (shapes(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    ties = (active & psd) - nwell
    nplus = (active - psd) - nwell
    return ties, nplus


def latchup(layout, cell, distance=TIE_DISTANCE):
    """LU.b: every part of N+ active outside an n-well lies within distance of a substrate tie."""
    ties, nplus = substrate_ties(layout, cell)
    if nplus.is_empty():
        return []

    # a 64-gon inside the circle, so the reach never exceeds the distance
    radius = distance / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [f"LU.b: N+ active at {place(layout, polygon.bbox())} lies more than {distance:g} um from a substrate tie"
            for polygon in far.each()]


def farthest_tie(layout, cell, resolution=0.05):
    """The distance within which every N+ area outside a well has a substrate tie, to the resolution."""
    low, high = 0.0, TIE_DISTANCE
    if substrate_ties(layout, cell)[1].is_empty() or latchup(layout, cell, high):
        return None
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (middle, high) if latchup(layout, cell, middle) else (low, middle)
    return high


def wide_spacing(layout, cell, rules=SPACING):
    """Space beside a wide line, over a parallel run longer than the rule's."""
    found = []
    for rule, names, width, run, space in rules:
        for name in names:
            metal = shapes(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                           round(run / layout.dbu) + 1, None)
            for pair in pairs.each():
                gap = pair.distance() * layout.dbu
                found.append(f"{rule}: {name} at {place(layout, pair.bbox())} is {gap:.3f} um from a line wider than "
                             f"{width:g} um, under {space:g} um")
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return latchup(layout, cell) + wide_spacing(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    if not violations:
        layout, cell = load(args.gds, args.cell)
        reach = farthest_tie(layout, cell)
        if reach is not None:
            print(f"LU.b: every N+ area outside a well lies within {reach:.2f} um of a substrate tie")
    print(f"{len(violations)} violation{'s' * (len(violations) != 1)} of LU.b and the wide-metal spacing rules in {args.gds}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
