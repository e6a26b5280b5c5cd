#!/usr/bin/env python3
"""LU.b of the kit's layout rules (section 7.2, Latch-up) on one drawn block, part by part.

Every part of N+Activ outside NWell must lie within 20 um of a substrate tie (P+Activ outside
NWell). The kit's deck, which the sign-off command runs, passes a whole diffusion under LU.b
once any part of it comes within 20 um of a tie; here every part of it is held to the rule:

    nact  = Activ - pSD - nSD block, outside NWell and PWell block
    ptap  = Activ and pSD, outside NWell and PWell block
    miss  = nact - (ptap grown by 20 um, round corners)

The figure is the worst distance from any part of nact to a tie, found by halving the growth
until it is known within 10 nm. A block without N+Activ outside NWell (the capacitor array)
has nothing to judge, and says so. Exit 0 when no part is beyond the limit, 1 when one is,
2 when the input can't be judged (no file, no such cell, a cell without shapes).

    python3 scripts/latchup.py build/layout/fb_gm.gds fb_gm
"""
import argparse
import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
LIMIT_UM = 20.0
STEP_UM = 0.01


class Unjudged(Exception):
    """The input can't be judged."""


def layer(cell, spec):
    return cell.get_polygons(layer=spec[0], datatype=spec[1])


def regions(cell):
    """N+Activ outside NWell (nact) and substrate ties (ptap) of a flattened copy of cell."""
    flat = cell.copy(cell.name + "_flat", deep_copy=True).flatten()
    if not flat.polygons:
        raise Unjudged(f"{cell.name} holds no shapes")
    activ = layer(flat, ACTIV)
    outside = layer(flat, NWELL) + layer(flat, PWELL_BLOCK)
    psd = layer(flat, PSD)
    nactiv = gdstk.boolean(activ, psd + layer(flat, NSD_BLOCK), "not")
    nact = gdstk.boolean(nactiv, outside, "not")
    ptap = gdstk.boolean(gdstk.boolean(activ, psd, "and"), outside, "not")
    return nact, ptap


def beyond(nact, ptap, reach):
    """The parts of nact farther than reach from every tie."""
    if not ptap:
        return nact
    grown = gdstk.offset(ptap, reach, join="round", tolerance=0.001)
    return [part for part in gdstk.boolean(nact, grown, "not") if part.area() > 1e-4]


def worst_distance(nact, ptap):
    """The distance from the farthest part of nact to a tie, within STEP_UM; None without a tie."""
    if not ptap:
        return None
    low, high = 0.0, LIMIT_UM
    while beyond(nact, ptap, high):
        low, high = high, 2 * high
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if beyond(nact, ptap, middle):
            low = middle
        else:
            high = middle
    return high


def judge(path, name):
    """(worst distance, parts beyond the limit) of cell name in the GDS at path.

    The worst distance is None where no tie is drawn; both are None without N+Activ outside NWell.
    """
    if not Path(path).is_file():
        raise Unjudged(f"no file {path}")
    cell = next((one for one in gdstk.read_gds(str(path)).cells if one.name == name), None)
    if cell is None:
        raise Unjudged(f"{path} holds no cell {name}")
    nact, ptap = regions(cell)
    if not nact:
        return None, None
    return worst_distance(nact, ptap), beyond(nact, ptap, LIMIT_UM)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args()
    try:
        worst, misses = judge(args.gds, args.cell)
    except (Unjudged, OSError, RuntimeError) as error:
        print(f"latchup: {args.cell}: can't judge: {error}", file=sys.stderr)
        return 2
    if misses is None:
        print(f"latchup: {args.cell}: LU.b has nothing to judge: no N+Activ outside NWell")
        return 0
    shown = "no tie" if worst is None else f"{worst:.2f} um"
    print(f"latchup: {args.cell}: LU.b worst distance from N+Activ outside NWell to a substrate tie {shown}"
          f" (limit {LIMIT_UM:.1f} um), {len(misses)} parts beyond")
    for part in misses:
        (x0, y0), (x1, y1) = part.bounding_box()
        print(f"latchup: {args.cell}: LU.b part beyond the limit at ({(x0 + x1) / 2:.2f}, {(y0 + y1) / 2:.2f})")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
