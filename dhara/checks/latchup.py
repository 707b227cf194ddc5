"""Latch-up rule LU.b from the GDS: every part of an N+ area outside a well must lie within a fixed distance
of a substrate tie. Unlike the kit's deck, which passes an N+ shape once any edge of it is near a tie, we
measure the farthest point of the N+ area."""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

from dhara import checks, pdk
from dhara.pdk import RULES

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "latchup.txt"

# The distance search runs on a grid SCALE times finer than the dbu, where the polygon that stands in for
# a circle may sag inside it by SAG fine units at most.
SCALE = 16
SAG = 4


class LatchupError(Exception):
    pass


@dataclass
class Result:
    """nplus is the N+ area outside a well in um2 and distance the farthest part's distance from a tie in
    dbu, rounded up, which is None where there is no N+ or no tie; far and tie are places in um."""

    cell: str
    nplus: float
    distance: int | None
    far: db.DPoint | None
    tie: db.DPoint | None
    faults: list

    @property
    def passed(self):
        return not self.faults


def read_regions(gds_path, cell_name):
    """N+ area outside a well and substrate ties of the flattened cell, merged, in dbu."""
    layout, top = checks.read_flat(gds_path, cell_name, LatchupError)
    if top.bbox().empty():
        raise LatchupError(f"{gds_path}: cell {cell_name} holds no shapes")

    def drawn(name):
        spec = pdk.LAYERS[name]
        return db.Region(top.begin_shapes_rec(layout.layer(spec.number, spec.drawing)))

    activ, psd, nwell = drawn("Activ"), drawn("pSD"), drawn("NWell")
    return (activ - psd - nwell).merged(), ((activ & psd) - nwell).merged()


def _circle(radius, aims=()):
    """A polygon inside the circle of radius round the origin, with a vertex on each axis and one towards
    each aim (a vector), whose edges sag at most SAG inside the circle before the vertices are truncated
    towards the centre."""
    quarter = 4
    if radius > SAG:
        quarter = max(quarter, math.ceil(math.pi / 2 / math.acos(1 - SAG / radius)))
    arc = [(radius, 0)]
    for step in range(1, quarter):
        angle = math.pi / 2 * step / quarter
        arc.append((int(radius * math.cos(angle)), int(radius * math.sin(angle))))

    # the other three quarters are the first one turned, so the axis vertices stay exact
    points = []
    for x, y in ((1, 0), (0, 1), (-1, 0), (0, -1)):
        points += [(x * u - y * v, y * u + x * v) for u, v in arc]

    # radius * x / length is exact for a whole-numbered aim of whole length, such as (3, 4) x 4000 dbu
    for aim in aims:
        length = math.hypot(aim.x, aim.y)
        if length:
            points.append((int(radius * aim.x / length), int(radius * aim.y / length)))
    points.sort(key=lambda point: math.atan2(point[1], point[0]))
    return db.Polygon([db.Point(x, y) for x, y in points])


def _grown(ties, radius, aims=()):
    """The ties grown by the polygonal circle of radius (their Minkowski sum), all in fine units.

    We build the sum from a circle on every vertex and a band along every edge as wide as the circle
    across it, because KLayout's own sum with a circle of a thousand vertices takes seconds a call."""
    circle = _circle(radius, aims)
    points = list(circle.each_point_hull())
    grown = db.Region()
    grown += ties
    for polygon in ties.each():
        for edge in polygon.each_edge():
            grown.insert(circle.moved(edge.p1.x, edge.p1.y))
            if edge.dy() == 0:
                side = db.Vector(0, radius)
            elif edge.dx() == 0:
                side = db.Vector(radius, 0)
            else:
                side = db.Vector(max(points, key=lambda point: point.x * edge.dy() - point.y * edge.dx()))
            grown.insert(db.Polygon([edge.p1 + side, edge.p2 + side, edge.p2 - side, edge.p1 - side]))
    return grown


def _uncovered(area, edges, ties, radius, aims=()):
    """The parts of area and of its edges that the ties grown by the polygonal circle of radius do not
    cover; all in fine units.

    The edges are judged as well because a boolean drops a sliver under one fine unit wide, which is all
    that is left of an acute corner just before it is covered."""
    window = db.Region((area.bbox() + edges.bbox()).enlarged(radius, radius))
    near = ties.interacting(window)
    if near.is_empty():
        return area, edges
    grown = _grown(near, radius, aims)
    return area - grown, edges - grown


def _covered(parts):
    return all(part.is_empty() for part in parts)


def farthest(nplus, ties):
    """The distance in dbu from the farthest point of nplus to the nearest tie, rounded up, that point and
    the nearest tie point to it (None where not found), both in dbu; ties must not be empty.

    We grow the ties by a polygon inside a circle and bisect on its radius, on a grid SCALE times finer
    than the dbu, for the least radius at which nplus and its edges are covered. The polygon lies inside
    the circle and has a vertex on each axis, so the answer is exact where the farthest part squarely
    faces a tie edge (a Manhattan separation). In other directions the sag, the truncated vertices and
    the last bisection step can leave it 6.5 fine units (0.41 dbu) high, and 1.41 dbu once rounded up.
    So we then measure the uncovered corners of nplus exactly. The answer is raised to the farthest
    corner's distance, rounded up, or lowered to it when all of nplus is covered there by a polygon with
    a further vertex towards each far corner's nearest tie point. That makes it exact as well where a
    corner of nplus is farthest, as when a box faces a tie's corner diagonally. Where the farthest point
    lies along an edge or inside nplus and no tie edge faces it squarely, the answer may still be up to
    1.41 dbu high, or 1/16 dbu low, because a boolean drops a part less than a fine unit outside the
    grown ties."""
    scale = db.ICplxTrans(float(SCALE), 0, False, 0, 0)
    area, fine_ties = nplus.transformed(scale), ties.transformed(scale)
    rest = (area, area.edges())

    # Every part of rest lies farther than low from the ties (up to the sag), and what left rest
    # lies within low, so rest is all that a larger radius needs to cover.
    low, high = 0, round(1 / pdk.DBU) * SCALE
    beyond = _uncovered(*rest, fine_ties, high)
    while not _covered(beyond):
        low, high, rest = high, 2 * high, beyond
        beyond = _uncovered(*rest, fine_ties, high)
    while high - low > 1:
        middle = (low + high) // 2
        beyond = _uncovered(*rest, fine_ties, middle)
        if _covered(beyond):
            high = middle
        else:
            low, rest = middle, beyond
    distance = -(-high // SCALE)

    left, edges = rest
    if edges.is_empty():
        centre = max(left.each_merged(), key=lambda polygon: polygon.area()).bbox().center()
    else:
        edge = max(edges.each(), key=lambda edge: edge.length())
        centre = db.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
    far = db.DPoint(centre.x / SCALE, centre.y / SCALE)

    # corners left uncovered, measured exactly
    window = (left.bbox() + edges.bbox()).enlarged(2, 2)
    corners = []
    for polygon in nplus.each():
        for edge in polygon.each_edge():
            corner = db.DPoint(edge.p1)
            tie = nearest_tie(ties, corner, distance + 1) if window.contains(edge.p1 * SCALE) else None
            if tie is not None:
                corners.append((corner.distance(tie), corner, tie))
    if not corners:
        return distance, far, None
    reach, corner, tie = max(corners, key=lambda found: found[0])
    rounded = math.ceil(reach - 1e-9)
    if rounded >= distance:
        return rounded, corner, tie
    aims = [found[1] - found[2] for found in corners if found[0] > rounded - 0.5]
    if _covered(_uncovered(area, area.edges(), fine_ties, rounded * SCALE, aims)):
        return rounded, corner, tie
    return distance, far, None


def nearest_tie(ties, point, reach):
    """The point of the ties (dbu) nearest to point (dbu, a DPoint), searched within reach dbu."""
    box = db.DBox(point.x - reach, point.y - reach, point.x + reach, point.y + reach)
    best, found = None, None
    for polygon in ties.interacting(db.Region(box.to_itype(1.0).enlarged(2, 2))).each():
        for edge in polygon.each_edge():
            start, end = db.DPoint(edge.p1), db.DPoint(edge.p2)
            along = end - start
            length = along.sq_length()
            share = 0.0 if length == 0 else min(1.0, max(0.0, (point - start).sprod(along) / length))
            foot = start + along * share
            if best is None or foot.sq_distance(point) < best:
                best, found = foot.sq_distance(point), foot
    return found


def check_cell(gds_path, cell_name):
    nplus, ties = read_regions(gds_path, cell_name)
    if nplus.is_empty():
        return Result(cell_name, 0.0, None, None, None, [])
    area = nplus.area() * pdk.DBU ** 2
    if ties.is_empty():
        where = _box(nplus.bbox().to_dtype(pdk.DBU))
        return Result(cell_name, area, None, None, None,
                      [f"no substrate tie, so nothing holds down the {area:.3f} um2 of N+ at {where} um"])

    distance, far, tie = farthest(nplus, ties)
    if tie is None:
        tie = nearest_tie(ties, far, distance + 2)
    far, tie = far * pdk.DBU, tie * pdk.DBU if tie is not None else None
    limit = round(RULES["latchup_tie_distance"] / pdk.DBU)
    faults = []
    if distance > limit:
        faults.append(f"N+ at {_point(far)} um lies {distance * pdk.DBU:.3f} um from the nearest substrate tie,"
                      f" more than {limit * pdk.DBU:.3f} um")
    return Result(cell_name, area, distance, far, tie, faults)


def broken(result):
    """LU.b where the cell breaks it, else nothing."""
    return set() if result.passed else {"LU.b"}


def _point(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def _box(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def format_result(result):
    verdict = "pass" if result.passed else "FAIL"
    if result.nplus == 0:
        return [f"{result.cell}: no N+ area outside a well: {verdict}"]
    if result.distance is None:
        heading = f"{result.cell}: {result.nplus:.3f} um2 of N+ outside a well, no substrate tie: {verdict}"
    else:
        tie = f", nearest tie at {_point(result.tie)} um" if result.tie is not None else ""
        heading = (f"{result.cell}: farthest N+ {result.distance * pdk.DBU:.3f} um from a substrate tie, at"
                   f" {_point(result.far)} um{tie}: {verdict}")
    return [heading, *(f"  FAIL {fault}" for fault in result.faults)]


def worst(results):
    """The cell whose N+ lies farthest from a tie, in words, where no tie counts as farthest."""
    measured = [result for result in results if result.nplus]
    if not measured:
        return "no N+ area outside a well in any cell"
    far = max(measured, key=lambda result: math.inf if result.distance is None else result.distance)
    if far.distance is None:
        return f"{far.cell}, no substrate tie"
    return f"{far.cell}, {far.distance * pdk.DBU:.3f} um"


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv)
    return checks.judge_layouts("latchup", args, check_cell, format_result, LatchupError,
                                lambda results: [f"farthest over all cells: {worst(results)}"])


if __name__ == "__main__":
    sys.exit(main())
