"""Latch-up spacing of a drawn cell: how far each part of its N+Activ in PWell lies from a substrate tie

The kit's rule LU.b allows at most 20 um from any portion of N+Activ outside NWell to a pSD-PWell tie.
The kit's KLayout deck checks it for each active shape as a whole (a shape passes when any of it comes
near a tie), so a long shape with one tied end passes there. This check takes every part of every
shape. The layers are derived as the kit's deck derives them: N+Activ is Activ outside pSD and the nSD
block, a tie is Activ under pSD, and PWell is the cell's box outside NWell and the PWell block.

Distances are measured against a 64-sided polygon drawn inside each circle, so a figure is at most 0.12%
over the true distance and a part is never passed that lies beyond the limit.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

from .measure import MeasurementError

LIMIT_UM = 20.0
SIDES = 64
STEP_NM = 5  # resolution of the farthest distance

# GDS layer and datatype, as in the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


def read(path):
    """The layout's one top cell, failing on a missing, unreadable or empty file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise MeasurementError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def regions(layout, top):
    """N+Activ in PWell and the substrate ties, as merged regions in database units."""

    def shapes(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    if not shapes(DIGISUB).is_empty():
        raise MeasurementError(f"{top.name} draws DigiSub, whose separate substrate this check does not model")
    pwell = db.Region(top.bbox()) - shapes(NWELL) - shapes(PWELL_BLOCK)
    activ = shapes(ACTIV)
    nactiv = (activ - (shapes(PSD) + shapes(NSD_BLOCK))) & pwell
    ties = (activ & shapes(PSD)) & pwell
    return nactiv.merged(), ties.merged()


def beyond(nactiv, ties, radius, dbu):
    """The parts of nactiv farther than radius (um) from every tie."""
    if ties.is_empty():
        return nactiv.dup()
    r = radius / dbu
    disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)), round(r * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    return nactiv - ties.minkowski_sum(disc)


def farthest(path):
    """(cell name, farthest distance in um from a tie over all N+Activ in PWell, box of the part beyond the
    limit or None). The distance is None where the cell has no N+Activ in PWell, and infinite where it
    has no tie."""
    layout, top = read(path)
    dbu = layout.dbu
    nactiv, ties = regions(layout, top)
    if nactiv.is_empty():
        return top.name, None, None
    far = beyond(nactiv, ties, LIMIT_UM, dbu)
    where = far.bbox().to_dtype(dbu) if not far.is_empty() else None
    if ties.is_empty():
        return top.name, math.inf, where
    low, high = 0.0, (top.bbox().width() + top.bbox().height()) * dbu
    while high - low > STEP_NM / 1000:
        middle = (low + high) / 2
        if beyond(nactiv, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return top.name, high, where


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m kenthal.latchup CELL.gds [...]", file=sys.stderr)
        sys.exit(2)
    failed = False
    for path in paths:
        try:
            name, distance, where = farthest(path)
        except MeasurementError as error:
            print(f"{path}: latch-up spacing not measured: {error}", file=sys.stderr)
            failed = True
            continue
        if distance is None:
            print(f"{name}: no N+Activ in PWell")
        elif where is None:
            print(f"{name}: farthest N+Activ in PWell is {distance:.2f} um from a substrate tie (LU.b: at most {LIMIT_UM:g} um)")
        else:
            print(f"{name}: FAIL: N+Activ in PWell at ({where.left:.3f}, {where.bottom:.3f}; {where.right:.3f}, {where.top:.3f}) um"
                  f" is up to {distance:.2f} um from a substrate tie (LU.b: at most {LIMIT_UM:g} um)")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
