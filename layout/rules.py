#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# LAYERS (GDS number, datatype), as the kit's layer map gives them
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# RULES: name, layer, width above which a line is wide, least space beside it, run above which
# the space applies (um)
SPACING = [("M1.e", "Metal1", 0.3, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
for number in range(2, 6):
    SPACING += [("M%d.e" % number, "Metal%d" % number, 0.39, 0.24, 1.0),
                ("M%d.f" % number, "Metal%d" % number, 10.0, 0.6, 10.0)]
SPACING += [("TM2.wide", "TopMetal2", 5.0, 5.0, 50.0)]


def region(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, points=64):
    # inscribed polygon: it never reaches beyond the true distance
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def tie_distance(layout, cell):
    """N+ areas outside NWell with some part farther than 20 um from a contacted p+ tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return nplus.count()
    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu))
    reach.merge()
    far = nplus - reach
    return nplus.interacting(far).count()


def wide_spacing(layout, cell, layer, width, space, run):
    """Facing edges closer than space over a run longer than run, one of them on a line wider
    than width."""
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return 0
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Region.Projection,
                              None, None, None)
    step = 5
    count = 0
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if min(first.length(), second.length()) * layout.dbu <= run + 1e-9:
            continue
        if on_wide(first, metal, wide, step) or on_wide(second, metal, wide, step):
            count += 1
    return count


def on_wide(edge, metal, wide, step):
    # the metal side of the edge, a step in from its middle, lies on a wide line
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    for sign in (1, -1):
        inside = db.Point(round(middle.x - sign * dy / length * step), round(middle.y + sign * dx / length * step))
        probe = db.Region(db.Box(inside.x - 1, inside.y - 1, inside.x + 1, inside.y + 1))
        if not (probe & metal).is_empty():
            return not (probe & wide).is_empty()
    return False


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: %d top cells, expected one" % (path, len(tops)))
    cell = tops[0]
    counts = {"LU.b": tie_distance(layout, cell)}
    for name, layer, width, space, run in SPACING:
        counts[name] = wide_spacing(layout, cell, layer, width, space, run)
    return counts


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            counts = check(path)
        except Exception as error:
            print("%s: can't be checked: %s" % (path, error))
            failed = True
            continue
        total = sum(counts.values())
        print("%s: %d violations" % (path, total))
        for name, count in counts.items():
            print("  %-9s %d" % (name, count))
        failed = failed or total > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
