#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
LIMIT_UM = 20.0
SIDES = 64


class LatchupError(Exception):
    pass


def layers(path, top_name):
    # pwell, nact and ptap as the kit's deck derives them
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LatchupError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LatchupError(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nsd_block, nwell = (region(pair) for pair in (ACTIV, PSD, NSD_BLOCK, NWELL))
    pwell = db.Region(top.bbox()) - nwell
    nact = (activ - (psd + nsd_block)) & pwell
    ptap = activ & psd & pwell
    return layout.dbu, nact, ptap


def disc(radius):
    """A polygon inside the circle of this radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES) * math.cos(math.pi / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES) * math.cos(math.pi / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


# The kit's deck drops a whole N+Activ shape that a grown tie touches
# anywhere, which passes the far end of a tall finger. Here each part is
# judged: far = nact - (ptap + disc(d)), with the disc inside the circle of
# radius d, so no part further than d passes.
def far_parts(nact, ptap, radius):
    reach = ptap.minkowski_sum(disc(radius)) + ptap
    return nact - reach.merged()


def worst_distance(nact, ptap, dbu, step_um=0.05):
    """Smallest reach, to step_um, that leaves no part of nact too far."""
    low, high = 0.0, 1.0
    while not far_parts(nact, ptap, high / dbu).is_empty():
        low, high = high, 2 * high
        if high > 1e4:
            raise LatchupError("no reach up to 10 mm covers the N+Activ")
    while high - low > step_um:
        middle = (low + high) / 2
        if far_parts(nact, ptap, middle / dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up distance of a drawn layout (SG13G2 LU.b)")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to judge (default: the only top cell)")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um (LU.b: 20)")
    args = parser.parse_args(argv)
    try:
        dbu, nact, ptap = layers(args.gds, args.top)
        if nact.is_empty():
            raise LatchupError(f"{args.gds} has no N+Activ in the substrate to judge")
        if ptap.is_empty():
            raise LatchupError(f"{args.gds} has no substrate tie")
        far = far_parts(nact, ptap, args.limit / dbu)
        worst = worst_distance(nact, ptap, dbu)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    print(f"far_parts = {far.count()}")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"far: ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    print(f"worst_um = {worst:.2f}")  # largest distance of any part to a tie
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main())
