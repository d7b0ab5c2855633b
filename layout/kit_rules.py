#!/usr/bin/env python3
"""Our own check of LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import math
import sys

import klayout.db as kdb

# GDS layer and datatype of the drawn layers, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0  # um, LU.b

# Wide-line spacing: (rule, layer, width the line must exceed, run the
# facing edges must exceed, minimum space), all in um.
# The kit applies the 0.6 um rule (M1.f, Mn.f) to Metal1 as well as to
# Metal2 to Metal5, each line wider than 10 um over a run above 10 um.
WIDE_SPACE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22),
                    ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_SPACE_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                         (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
# The kit leaves TopMetal2 inside an inductor (IND) out of the wide lines.
WIDE_SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# sides of the polygon that stands in for the 20 um circle of LU.b
CIRCLE_SIDES = 512


class CannotRun(Exception):
    """The check cannot run on this input."""


def load(path, cell_name=None):
    """Read the GDS and return (layout, cell)."""
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as err:  # klayout raises RuntimeError with its message
        raise CannotRun(f"cannot read {path}: {err}") from None
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CannotRun(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CannotRun(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise CannotRun(f"{path} has several top cells ({names}); name one")
        cell = tops[0]
    return layout, cell


def flat_region(layout, cell, name):
    """Merged, flattened shapes of one layer under cell."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def is_empty(layout, cell):
    for index in layout.layer_indexes():
        it = cell.begin_shapes_rec(index)
        it.shape_flags = kdb.Shapes.SRegions  # boxes, polygons, paths; no labels
        if not it.at_end():
            return False
    return True


def circle(radius):
    """Polygon inscribed in a circle of radius (dbu), with a corner on each
    axis, so that it reaches no farther than the circle does (to half a
    grid step): a point drawn beyond 20 um is never taken as reached."""
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return kdb.Polygon(points)


def point_polygon_distance(p, poly):
    """Euclidean distance in dbu from point p to polygon poly (0 inside)."""
    if poly.inside(p):
        return 0.0
    return min(_edge_distance(p, edge) for edge in poly.each_edge())


def nearest_tie(p, ties):
    """Distance in dbu from point p to the nearest of ties, a list of
    (bounding box, polygon); ties far by their box are skipped."""
    best = math.inf
    for box, poly in ties:
        gap = math.hypot(max(box.left - p.x, 0, p.x - box.right),
                         max(box.bottom - p.y, 0, p.y - box.top))
        if gap < best:
            best = min(best, point_polygon_distance(p, poly))
    return best


def polygon_distance(a, b):
    """Euclidean distance in dbu between two polygons that do not overlap."""
    return min(min(point_polygon_distance(e.p1, b) for e in a.each_edge()),
               min(point_polygon_distance(e.p1, a) for e in b.each_edge()))


def _edge_distance(p, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / length2))
    return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)


def check_lu_b(layout, cell):
    """Every part of an N+ area outside NWell lies within 20 um of a
    substrate tie.

    As the kit derives them: the p-well is the whole layout less
    PWell.block, NWell and the boundary of DigiSub; N+ Activ is Activ
    without pSD and without nSD.block (the channel under a gate counts as
    N+ Activ); a substrate tie is Activ with pSD inside the p-well (the kit
    asks no contact of it).  The kit flags only an N+ area that no tie
    reaches at all; we flag every part beyond the 20 um reach."""
    dbu = layout.dbu
    activ = flat_region(layout, cell, "Activ")
    if activ.is_empty():
        return []
    psd = flat_region(layout, cell, "pSD")
    digisub = flat_region(layout, cell, "DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    extent = kdb.Region(cell.bbox())
    pwell = extent - flat_region(layout, cell, "PWell.block") \
        - flat_region(layout, cell, "NWell") - digisub_edge
    nplus = (activ - (psd + flat_region(layout, cell, "nSD.block"))) & pwell
    if nplus.is_empty():
        return []
    ties = (activ & psd) & pwell
    reach = ties.minkowski_sum(circle(LU_B_REACH / dbu)).merged() + ties
    beyond = nplus - reach
    tie_polygons = [(t.bbox(), t) for t in ties.each()]
    found = []
    for part in beyond.each():
        # figures: how near the uncovered part comes to a tie, and how far
        # its farthest corner or side middle lies from any tie
        points = []
        for edge in part.each_edge():
            points += [edge.p1, kdb.Point((edge.p1.x + edge.p2.x) // 2,
                                          (edge.p1.y + edge.p2.y) // 2)]
        worst, worst_point = -1.0, points[0]
        for p in points:
            d = nearest_tie(p, tie_polygons)
            if d > worst:
                worst, worst_point = d, p
        box = part.bbox()
        nearest = min((polygon_distance(part, t) for b, t in tie_polygons
                       if math.hypot(max(b.left - box.right, 0, box.left - b.right),
                                     max(b.bottom - box.top, 0, box.bottom - b.top)) <= worst),
                      default=math.inf)
        where = f"({worst_point.x * dbu:.3f}, {worst_point.y * dbu:.3f})"
        if math.isinf(worst):
            figure = "no substrate tie in the layout"
        else:
            figure = (f"{nearest * dbu:.3f} to {worst * dbu:.3f} um from the nearest "
                      f"substrate tie")
        area = part.area() * dbu * dbu
        found.append(("LU.b", "N+Activ", where,
                      f"{figure}, {area:.3f} um2 beyond {LU_B_REACH:g} um"))
    return found


def _line(edge):
    """Key of the straight line through edge, and its direction (dx, dy)."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    g = math.gcd(abs(dx), abs(dy)) or 1
    dx, dy = dx // g, dy // g
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x), (dx, dy)


def _span(edge, direction):
    """Interval that edge covers along direction (in units of |direction|)."""
    dx, dy = direction
    t1 = edge.p1.x * dx + edge.p1.y * dy
    t2 = edge.p2.x * dx + edge.p2.y * dy
    return min(t1, t2), max(t1, t2)


def side_index(region):
    """The sides of region's polygons, as intervals on their lines."""
    index = {}
    for edge in region.edges().each():
        key, direction = _line(edge)
        index.setdefault(key, []).append(_span(edge, direction))
    return index


def wide_run(side, other, index):
    """Longest length (dbu) over which side lies on a side of the indexed
    region while facing other."""
    key, direction = _line(side)
    lo, hi = _span(side, direction)
    olo, ohi = _span(other, direction)
    lo, hi = max(lo, olo), min(hi, ohi)
    best = 0
    for wlo, whi in index.get(key, ()):
        best = max(best, min(hi, whi) - max(lo, wlo))
    return best / math.hypot(*direction)


def check_wide_space(layout, cell):
    """Space beside a wide line, each rule of WIDE_SPACE_RULES.

    The wide part of a layer is what survives shrinking it by half the
    width limit and growing it back (a line exactly at the limit vanishes,
    so only lines wider than the limit count).  We take every gap of the
    layer (between lines and in notches, not measured through a line in
    between, and so also the gap between two wide lines) narrower than the
    space over facing edges that run longer than the limit, and keep it
    where the side of a wide part faces the other edge over more than that
    run."""
    dbu = layout.dbu
    found = []
    for rule, name, width, run, space in WIDE_SPACE_RULES:
        metal = flat_region(layout, cell, name)
        if metal.is_empty():
            continue
        candidates = metal
        if name == "TopMetal2":
            candidates = metal - flat_region(layout, cell, "IND")
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_sides = side_index(wide)
        run_dbu = round(run / dbu)
        gaps = metal.space_check(round(space / dbu), False, kdb.Region.Projection,
                                 None, run_dbu + 1, None)
        for gap in gaps.each():
            best = max(wide_run(gap.first, gap.second, wide_sides),
                       wide_run(gap.second, gap.first, wide_sides))
            if best <= run_dbu:
                continue
            box = gap.bbox()
            where = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
            found.append((rule, name, where,
                          f"space {gap.distance() * dbu:.3f} um over a run of "
                          f"{best * dbu:.3f} um beside a line wider than {width:g} um "
                          f"(min {space:g} um)"))
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        if is_empty(layout, cell):
            raise CannotRun(f"cell {cell.name} of {argv[1]} is empty")
    except CannotRun as err:
        print(f"kit_rules: {err}; no rule checked", file=sys.stderr)
        return 2
    found = check_lu_b(layout, cell) + check_wide_space(layout, cell)
    for rule, name, where, figure in found:
        print(f"{rule} {name} at {where} um: {figure}")
    print(f"kit_rules: {len(found)} violation{'s' if len(found) != 1 else ''} in {cell.name}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
