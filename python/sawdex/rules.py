"""Latch-up tie reach and wide-metal spacing on an IHP SG13G2 GDS."""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# metal layer, wider than, space over a run above 1 um, and the 10 um step
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 0.22, None),
    ("Metal2", (10, 0), 0.39, 0.24, 0.60),
    ("Metal3", (30, 0), 0.39, 0.24, 0.60),
    ("Metal4", (50, 0), 0.39, 0.24, 0.60),
    ("Metal5", (67, 0), 0.39, 0.24, 0.60),
]
TOPMETAL2 = (134, 0)
TIE_REACH = 20.0


class RuleError(Exception):
    """A GDS that the rules cannot be measured on."""


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} holds no cell {cell_name}")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_reach(layout, cell, reach=TIE_REACH):
    """Return the N+ areas outside a well that lie farther than reach from a substrate tie.

    A tie is P+ active (Activ under pSD) outside NWell. The reach is grown with
    octagonal corners, which lie inside the true circle, so a corner case errs strict.
    """
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    nplus = active - psd - well
    if nplus.is_empty():
        raise RuleError("the GDS has no N+ active outside a well, so LU.b has nothing to measure")
    ties = (active & psd) - well
    covered = ties.sized(int(round(reach / dbu)), int(round(reach / dbu)), 2)
    return [polygon.bbox().to_dtype(dbu) for polygon in (nplus - covered).each_merged()]


def wide_spacing(layout, cell):
    """Return (metal, rule, edge pair) for each space beside a wide line that is too small."""
    dbu = layout.dbu
    misses = []
    found = False
    checks = [(name, spec, wide, space, 1.0) for name, spec, wide, space, _ in WIDE_RULES]
    checks += [(name, spec, 10.0, step, 10.0) for name, spec, _, _, step in WIDE_RULES if step]
    checks += [("TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0)]
    for name, spec, wide, space, run in checks:
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        found = True
        half = int(round(wide / 2 / dbu))

        # keep the parts wider than the limit, by opening with half the width
        wide_parts = metal.sized(-half - 1).sized(half + 1) & metal
        if wide_parts.is_empty():
            continue
        wide_edges = wide_parts.edges()
        pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                  int(round(run / dbu)))
        for pair in pairs.each():
            first = db.Edges([pair.first])
            second = db.Edges([pair.second])
            if (first & wide_edges).is_empty() and (second & wide_edges).is_empty():
                continue
            misses.append((name, f"{space:g} um beside a line wider than {wide:g} um over {run:g} um",
                           pair.to_dtype(dbu)))
    if not found:
        raise RuleError("the GDS has no metal, so the wide-metal spacing has nothing to measure")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    print(f"rules: reading {args.gds}, cell {args.cell}")
    try:
        layout, cell = load(args.gds, args.cell)
        far = tie_reach(layout, cell)
        close = wide_spacing(layout, cell)
    except RuleError as error:
        print(f"rules: {error}")
        return 2
    for box in far[:10]:
        print(f"rules: LU.b: N+ farther than {TIE_REACH:g} um from a tie at {box}")
    for name, rule, pair in close[:10]:
        print(f"rules: {name}: {rule} at {pair}")
    print(f"lu_b_violations = {len(far)}")
    print(f"wide_space_violations = {len(close)}")
    return 1 if far or close else 0


if __name__ == "__main__":
    sys.exit(main())
