#!/usr/bin/env python3
# ============================================================================
# rules.py  latch-up and wide-metal spacing checks on a GDS
# ============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------
# GDS layer and datatype as in the kit's layer table and KLayout DRC deck.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, width above, parallel run above, space at least (um)
WIDE_SPACING = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_top(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no such GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell named {top_name}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# LU.b substrate tie reach
# ----------------------------------------------------------------------------
# The kit's deck defines N+ as Activ outside pSD and nSD.block, the P-well as
# the layout extent outside NWell and PWell.block (less a one-grid ring at
# every DigiSub edge), and a substrate tie as Activ inside pSD on that P-well.
def latch_up(layout, top):
    def region(layer):
        return flat_region(layout, top, layer)

    digisub = region(DIGISUB)
    pwell = (db.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL)
             - (digisub - digisub.sized(-1)))
    activ = region(ACTIV)
    psd = region(PSD)
    nplus = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    # A polygon inscribed in the reach circle keeps the check on the safe
    # side, by under 7 nm between its vertices.
    reach = round(TIE_REACH / layout.dbu)
    steps = 128
    disc = db.Polygon([
        db.Point(round(reach * math.cos(2 * math.pi * k / steps)),
                 round(reach * math.sin(2 * math.pi * k / steps)))
        for k in range(steps)
    ])
    covered = ties.minkowski_sum(disc)

    found = []
    for polygon in (nplus - covered).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append(("LU.b", "Activ", box.center(), f"box {box}"))
    return found


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, top):
    dbu = layout.dbu
    found = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = flat_region(layout, top, METALS[name])
        lines = metal - flat_region(layout, top, IND) if name == "TopMetal2" else metal

        # Shrinking then growing by half the width keeps only the wide parts.
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        rest = metal - wide

        # Wide parts are checked among themselves and against the rest. Against
        # the whole metal, a wide line's own edges would shield its gap to
        # another wide line.
        limit = round(space / dbu)
        options = dict(metrics=db.Region.Projection, min_projection=round(run / dbu) + 1)
        pairs = wide.space_check(limit, **options)
        pairs += wide.separation_check(rest, limit, **options)

        for pair in pairs.each():
            place = pair.bbox().to_dtype(dbu).center()
            found.append((rule, name, place, f"edges {pair.to_dtype(dbu)}"))
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only one)")
    args = parser.parse_args(argv)

    try:
        layout, top = read_top(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    found = latch_up(layout, top) + wide_spacing(layout, top)
    for rule, layer, place, shape in found:
        print(f"{rule:<7} {layer:<10} x={place.x:10.3f} y={place.y:10.3f}  {shape}")

    rules = ["LU.b"] + [row[0] for row in WIDE_SPACING]
    counts = {rule: 0 for rule in rules}
    for violation in found:
        counts[violation[0]] += 1
    summary = "  ".join(f"{rule} {counts[rule]}" for rule in rules)
    print(f"{top.name}: {len(found)} violations  ({summary})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
