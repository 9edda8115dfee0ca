"""Substrate-tie reach (LU.b) and wide-metal space of a drawn block."""

from __future__ import annotations

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LU.b, N+ outside a well within this reach of a tie
TIE_REACH_UM = 20.0
REACH_STEP_UM = 0.5

# (layer, wider than, parallel run above, space at least), um
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"Metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


def load(path: str) -> tuple[db.Layout, db.Cell]:
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_reach_violations(layout: db.Layout, cell: db.Cell) -> db.Region:
    """The parts of N+ areas outside a well that lie beyond the reach of every tie."""
    activ, psd, nwell = (region(layout, cell, n) for n in ("Activ", "pSD", "NWell"))
    nplus = activ - psd - nwell
    reach = (activ & psd) - nwell
    step = int(round(REACH_STEP_UM / layout.dbu))
    for _ in range(int(round(TIE_REACH_UM / REACH_STEP_UM))):
        reach = reach.sized(step, step, 2)
    return nplus - reach


def wide_space_violations(layout: db.Layout, cell: db.Cell) -> db.EdgePairs:
    """Facing edges closer than a rule's space where one of them belongs to a part of
    the line wider than the rule's width, over a parallel run above the rule's run."""
    found = db.EdgePairs()
    dbu = layout.dbu
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, name)
        if metal.is_empty():
            continue
        half = int(round(width / 2 / dbu)) + 1  # strictly wider than width
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space / dbu)), whole_edges=False,
                                  metrics=db.Region.Projection,
                                  min_projection=int(round(run / dbu)) + 1)
        wide_edges = wide.edges()
        for pair in pairs.each():
            if any((db.Edges([edge]) & wide_edges).length() > 0 for edge in (pair.first, pair.second)):
                found.insert(pair)
    return found


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 layout/rules.py BLOCK.gds", file=sys.stderr)
        return 2
    try:
        layout, cell = load(args[0])
        lub = tie_reach_violations(layout, cell)
        wide = wide_space_violations(layout, cell)
    except ValueError as exc:
        print(f"rules failed: {exc}", file=sys.stderr)
        return 1
    for polygon in lub.each():
        print(f"# LU.b: N+ beyond {TIE_REACH_UM:g} um of a tie at {polygon.bbox().to_dtype(layout.dbu)}")
    for pair in wide.each():
        print(f"# wide-metal space: {pair.to_dtype(layout.dbu)}")
    print(f"lub_violations = {lub.count()}")
    print(f"wide_space_violations = {wide.count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
