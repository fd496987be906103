#!/usr/bin/env python3
# ==============================================================================================
# latchup.py: farthest N+ Activ from a substrate tie
# ==============================================================================================
"""The largest distance from any part of N+ Activ in PWell to a pSD-PWell tie (rule LU.b of
the kit's design rules, section 7.2 Latch-up: 20.0 um at most), and where it lies.

    python3 layout/latchup.py GDS CELL     prints the figure; exit 1 over the limit or unmeasured

The kit's KLayout deck flags only a shape of N+ Activ that lies wholly beyond the limit; the
rule's text bounds every part of it, so a long device can pass the deck and break the rule."""

import sys

import klayout.db as db

LIMIT_UM = 20.0     # LU.b, the kit's design rules, 7.2
STEP_UM = 0.005     # the layout grid
# GDS layers, as the kit's deck reads them
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def regions(layout, cell):
    """(N+ Activ in PWell, pSD-PWell ties), derived as the kit's deck derives them."""
    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()
    activ, psd = layer(ACTIV), layer(PSD)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    return nactiv & pwell, (activ & psd) & pwell


def beyond(nfet, ties, um, dbu):
    """The parts of nfet farther than um from every tie, the ties grown into octagons as the deck
    grows them (mode 1, its octagon_limit): up to 8 % more than the true distance on a diagonal."""
    return nfet - ties.sized(round(um / dbu), 1)


def farthest(gds, name):
    """(largest distance in um, its place (x, y) in um); ValueError where it can't be measured."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{gds}: not readable: {error}") from None
    if not layout.has_cell(name):
        raise ValueError(f"{gds}: no cell {name}")
    nfet, ties = regions(layout, layout.cell(name))
    if nfet.is_empty():
        raise ValueError(f"{name}: no N+ Activ in PWell")
    if ties.is_empty():
        raise ValueError(f"{name}: no substrate tie")
    dbu = layout.dbu
    # bisection in grid steps: beyond lo something is left (nfet and ties are disjoint), beyond hi nothing
    lo, hi = 0, 1
    while not beyond(nfet, ties, hi * STEP_UM, dbu).is_empty():
        lo, hi = hi, hi * 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(nfet, ties, mid * STEP_UM, dbu).is_empty():
            hi = mid
        else:
            lo = mid
    # the place: the lowest-left of the parts still left one step short
    part = min((p.bbox() for p in beyond(nfet, ties, lo * STEP_UM, dbu).each()), key=lambda b: (b.left, b.bottom))
    return hi * STEP_UM, (part.center().x * dbu, part.center().y * dbu)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, name = argv[1:]
    try:
        um, (x, y) = farthest(gds, name)
    except ValueError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1
    verdict = "within" if um <= LIMIT_UM else "OVER"
    print(f"latchup: {name}: farthest N+ Activ from a substrate tie {um:.3f} um near ({x:.3f}, {y:.3f}), "
          f"{verdict} the limit of {LIMIT_UM} um (LU.b)")
    return 0 if um <= LIMIT_UM else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
