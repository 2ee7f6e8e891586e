# ============================================================================
# latchup.py   tie distances of the drawn cells (LU.a and LU.b)
# ============================================================================

# The kit's latch-up rules bound the distance from any part of a source or
# drain to a tie of its well or of the substrate:
#   LU.a  P+Activ inside NWell to an nSD tie in the same NWell, 20 um at most
#   LU.b  N+Activ outside NWell to a pSD substrate tie, 20 um at most
# The kit's KLayout deck, which the sign-off runs, flags only an active that
# lies wholly beyond reach, so a long active with one end near a tie passes
# there. Here every part counts: each tie is grown by a 64-sided polygon
# inscribed in a circle of the reach, which reaches 0.025 um short at most
# and so never hides a part that lies too far, and what of each active is
# left outside is reported.

import math
import sys

import klayout.db as db

REACH = 20.0          # um, LU.a and LU.b
SIDES = 64
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}


def disc(reach, dbu):
    """A polygon inscribed in a circle of the reach, in database units."""
    radius = reach / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def grown(ties, shape):
    """The ties and all within reach of them; the shape holds its origin."""
    return ties.minkowski_sum(shape).merged()


def far_parts(layout, cell, reach=REACH):
    """The parts of actives beyond reach of their ties, as (rule, x, y, width,
    height) of each part's bounding box in um."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    p_activ, n_activ = activ & psd, activ - psd
    shape = disc(reach, layout.dbu)
    found = []

    # LU.b: the substrate is one, so any substrate tie serves
    substrate_ties = p_activ - nwell
    found += [("LU.b", part) for part in ((n_activ - nwell) - grown(substrate_ties, shape)).each()]

    # LU.a: each NWell is served only by its own ties
    for well in nwell.each():
        inside = db.Region(well)
        ties = n_activ & inside
        found += [("LU.a", part) for part in ((p_activ & inside) - grown(ties, shape)).each()]

    parts = []
    for rule, part in found:
        box = part.bbox().to_dtype(layout.dbu)
        parts.append((rule, round(box.center().x, 3), round(box.center().y, 3),
                      round(box.width(), 3), round(box.height(), 3)))
    return sorted(parts)


def check_file(path, reach=REACH):
    layout = db.Layout()
    layout.read(str(path))
    return far_parts(layout, layout.top_cell(), reach)


def main(paths):
    if not paths:
        print("usage: python3 -m roastrip.latchup CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        parts = check_file(path)
        for rule, x, y, width, height in parts:
            print(f"{path}: {rule}: part of {width} x {height} um at ({x}, {y}) lies beyond {REACH} um of a tie")
        print(f"{path}: {len(parts)} parts beyond reach")
        status |= bool(parts)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
