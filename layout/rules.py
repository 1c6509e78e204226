#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of the kit, measured on a GDS file."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TIE_REACH = 20.0

# layer: (width above which a line is wide, space, parallel run above which the space applies), in um
WIDE = {
    "Metal1": [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)],
    "Metal2": [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)],
    "Metal3": [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)],
    "Metal4": [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)],
    "Metal5": [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)],
    "TopMetal2": [(5.0, 5.0, 50.0)],
}


class RuleError(RuntimeError):
    pass


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = [top for top in layout.top_cells() if cell is None or top.name == cell]
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell{' named ' + cell if cell else ''}, found "
                        f"{[top.name for top in layout.top_cells()]}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """Parts of N+ active outside the n-well that lie more than 20 um from every substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(round(TIE_REACH / dbu), round(TIE_REACH / dbu), 2)
    return nplus - reach


def wide_spacing(layout, top, name):
    """Edge pairs closer than the wide-line space, where one edge belongs to a part wider than the limit."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[name])
    found = db.EdgePairs()
    for width, space, run in WIDE[name]:
        half = round(width / 2 / dbu)
        # opening by half the width leaves only the parts wider than it
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                  round(run / dbu) + 1, None)
        wide_edges = wide.edges()
        for pair in pairs.each():
            first, second = db.Edges(pair.first), db.Edges(pair.second)
            if not first.interacting(wide_edges).is_empty() or not second.interacting(wide_edges).is_empty():
                found.insert(pair)
    return found


def check(path, cell=None):
    """Counts of each rule's violations in the GDS file."""
    layout, top = load(path, cell)
    counts = {"lu_b": lu_b(layout, top).count()}
    for name in WIDE:
        counts[f"wide_{name}"] = wide_spacing(layout, top, name).count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            counts = check(path, args.cell)
        except RuleError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        for name, count in counts.items():
            print(f"{Path(path).stem} {name}_violations = {count}")
            failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
