#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of drawn SG13G2 cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# layers (SG13G2 Layout Rules, chapter 2)
ACTIV, NSD, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# rule: metal, space, width above which it applies, parallel run above which it applies (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
] + [
    (f"Mn.e {name}", name, 0.24, 0.39, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")
] + [
    (f"Mn.f {name}", name, 0.60, 10.0, 10.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """Worst distance in um from N+ Activ in the p-well to a substrate tie, and the polygons past 20 um."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    world = db.Region(top.bbox().enlarged(1, 1))
    nsd = (world - psd - region(layout, top, NSD_BLOCK)) + region(layout, top, NSD)
    pwell = world - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise RuleError("N+ Activ in the p-well but no substrate tie")
    far = nplus - ties.sized(round(LU_B_UM / dbu))
    # bisect the tie reach that just covers every N+ area, to 10 nm
    low, high = 0.0, max(top.bbox().width(), top.bbox().height()) * dbu
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - ties.sized(round(middle / dbu))).is_empty():
            high = middle
        else:
            low = middle
    return high, far.count()


def wide_spacing(layout, top):
    """Violations of each wide-metal spacing rule, by rule name."""
    dbu = layout.dbu
    counts = {}
    for rule, metal, space, width, run in WIDE_RULES:
        shapes = region(layout, top, METALS[metal])
        half = round(width / 2 / dbu) + 1
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            counts[rule] = 0
            continue
        pairs = shapes.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None)
        counts[rule] = pairs.polygons(1).interacting(wide).count()
    return counts


def check(path):
    layout, top = load(path)
    worst, far = lu_b(layout, top)
    return top.name, worst, far, wide_spacing(layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    # Print nothing until every cell is read, so a failure leaves no partial result.
    try:
        results = [check(path) for path in args.gds]
    except RuleError as error:
        sys.exit(f"rules: {error}")
    lines = []
    for name, worst, far, counts in results:
        lines.append(f"lu_b_worst_um_{name} = {worst:.3f}")
        lines.append(f"lu_b_violations_{name} = {far}")
        lines.append(f"wide_space_violations_{name} = {sum(counts.values())}")
        for rule, count in counts.items():
            if count:
                print(f"{name}: {count} violations of {rule}", file=sys.stderr)
    lines.append(f"lu_b_worst_um = {max(r[1] for r in results):.3f}")
    lines.append(f"lu_b_violations = {sum(r[2] for r in results)}")
    lines.append(f"wide_space_violations = {sum(sum(r[3].values()) for r in results)}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
