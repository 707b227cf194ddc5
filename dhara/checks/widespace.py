"""Spacing of wide metal lines to the metal that faces them over a long run, from the GDS."""

import bisect
import sys
from dataclasses import dataclass

import klayout.db as db

from dhara import checks, pdk
from dhara.pdk import RULES

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "widespace.txt"

# kit rule names of each layer, with the RULES prefix of their width, run and space
LAYER_RULES = {
    "Metal1": (("M1.e", "m1_wide"), ("M1.f", "m1_very_wide")),
    **{f"Metal{n}": ((f"M{n}.e", "m2_wide"), (f"M{n}.f", "m2_very_wide")) for n in range(2, 6)},
    "TopMetal2": (("TM2.bR", "tm2_wide"),),
}

# Facing metal is looked for up to this far beyond a rule's space, so that a clean layer still
# reports how close it comes.
SEARCH = 1.0


class WidespaceError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    width: int
    run: int
    space: int


@dataclass(frozen=True)
class Pair:
    """A wide edge and a metal edge that face each other, in dbu; the midpoint is in um."""

    rule: str
    space: int
    run: int
    margin: int
    x: float
    y: float


@dataclass
class LayerResult:
    layer: str
    worst: Pair | None
    below: int
    note: str = ""
    broken: frozenset = frozenset()


@dataclass
class Result:
    cell: str
    layers: list

    @property
    def passed(self):
        return all(layer.worst is None or layer.worst.margin >= 0 for layer in self.layers)

    @property
    def worst_layer(self):
        judged = [layer for layer in self.layers if layer.worst is not None]
        return min(judged, key=lambda layer: _order(layer.worst), default=None)


def rules(layer):
    return [Rule(name, _dbu(RULES[f"{prefix}_width"]), _dbu(RULES[f"{prefix}_run"]), _dbu(RULES[f"{prefix}_space"]))
            for name, prefix in LAYER_RULES[layer]]


def _dbu(value):
    return round(value / pdk.DBU)


def _order(pair):
    return pair.margin, pair.x, pair.y, pair.rule


def check_cell(gds_path, cell_name):
    """The smallest margin of every judged layer of one cell."""
    layout, top = checks.read_flat(gds_path, cell_name, WidespaceError)
    results = []
    for name in LAYER_RULES:
        spec = pdk.LAYERS[name]
        metal = db.Region(top.begin_shapes_rec(layout.layer(spec.number, spec.drawing))).merged()
        results.append(judge_layer(name, metal))
    if all(layer.note == "no shapes" for layer in results):
        raise WidespaceError(f"no shape on {', '.join(LAYER_RULES)}, so there is nothing to judge")
    return Result(cell_name, results)


def judge_layer(layer, metal):
    if metal.is_empty():
        return LayerResult(layer, None, 0, "no shapes")
    slanted = [edge for edge in metal.edges() if edge.dx() and edge.dy()]
    if slanted:
        where = _point(slanted[0].p1.x, slanted[0].p1.y)
        raise WidespaceError(f"{layer} has {_count(len(slanted), 'edge')} off the 0 and 90 degree axes, the first"
                             f" from {where}, and this check measures Manhattan edges only")

    facing = _index(metal)
    pairs, wide = [], False
    judged = rules(layer)
    for rule in judged:
        # Opening by half the width keeps exactly the parts wider than it, as the kit's deck does.
        half = rule.width // 2
        lines = metal.sized(-half).sized(half)
        wide = wide or not lines.is_empty()
        pairs += _pairs(rule, lines, facing)

    if not wide:
        narrowest = min(rule.width for rule in judged)
        return LayerResult(layer, None, 0, f"no line wider than {_um(narrowest)} um")
    if not pairs:
        return LayerResult(layer, None, 0, f"no metal faces a wide line within {SEARCH:.3f} um beyond the rule space")
    below = [pair for pair in pairs if pair.margin < 0]
    return LayerResult(layer, min(pairs, key=_order), len(below), broken=frozenset(pair.rule for pair in below))


def _edge(edge):
    """(normal axis, outward sign, position, low, high) of a Manhattan edge, whose outside is on its left."""
    if edge.dy() == 0:
        return "y", 1 if edge.dx() > 0 else -1, edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
    return "x", -1 if edge.dy() > 0 else 1, edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)


def _index(metal):
    """Metal edges by the side their outside faces, sorted by position."""
    index = {}
    for edge in metal.edges():
        axis, sign, position, low, high = _edge(edge)
        index.setdefault((axis, sign), []).append((position, low, high))
    for edges in index.values():
        edges.sort()
    return {side: ([edge[0] for edge in edges], edges) for side, edges in index.items()}


def _pairs(rule, lines, facing):
    """Every wide edge and metal edge whose outsides face each other within the search window, over
    a run above the rule's."""
    # Nothing between the two edges hides a pair. The kit's deck runs its separation shielded, so it
    # drops two wide lines that face each other and a notch between wide arms of one polygon, and we
    # judge both.
    reach = rule.space + _dbu(SEARCH)
    found = []
    for edge in lines.edges():
        axis, sign, position, low, high = _edge(edge)
        positions, edges = facing.get((axis, -sign), ([], []))
        if sign > 0:
            start, stop = bisect.bisect_right(positions, position), bisect.bisect_right(positions, position + reach)
        else:
            start, stop = bisect.bisect_left(positions, position - reach), bisect.bisect_left(positions, position)
        for other, other_low, other_high in edges[start:stop]:
            begin, end = max(low, other_low), min(high, other_high)
            if end - begin <= rule.run:
                continue
            space = abs(other - position)
            along, across = (begin + end) / 2, (position + other) / 2
            x, y = (along, across) if axis == "y" else (across, along)
            found.append(Pair(rule.name, space, end - begin, space - rule.space, x * pdk.DBU, y * pdk.DBU))
    return found


def _point(x, y):
    return f"({x * pdk.DBU:.3f}, {y * pdk.DBU:.3f})"


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _um(value):
    return f"{value * pdk.DBU:.3f}"


def broken(result):
    """Names of the rules broken anywhere in a cell."""
    return set().union(*(layer.broken for layer in result.layers))


def describe_pair(pair):
    return (f"margin {_um(pair.margin)} um ({pair.rule}, space {_um(pair.space)} um over a {_um(pair.run)} um run)"
            f" at ({pair.x:.3f}, {pair.y:.3f})")


def format_result(result):
    verdict = "pass" if result.passed else "FAIL"
    worst = result.worst_layer
    if worst is None:
        lines = [f"{result.cell}: no wide line faces metal: {verdict}"]
    else:
        lines = [f"{result.cell}: smallest margin {_um(worst.worst.margin)} um on {worst.layer}: {verdict}"]
    empty = [layer.layer for layer in result.layers if layer.note == "no shapes"]
    for layer in result.layers:
        if layer.worst is not None:
            failing = f", FAIL with {_count(layer.below, 'pair')} below the space" if layer.worst.margin < 0 else ""
            lines.append(f"  {layer.layer}: smallest {describe_pair(layer.worst)}{failing}")
        elif layer.note != "no shapes":
            lines.append(f"  {layer.layer}: {layer.note}")
    if empty:
        lines.append(f"  no shapes on {', '.join(empty)}")
    return lines


def summary(results):
    judged = [(result, result.worst_layer) for result in results if result.worst_layer is not None]
    if not judged:
        return ["smallest margin over all cells: no wide line faces metal in any cell"]
    result, layer = min(judged, key=lambda item: item[1].worst.margin)
    pair = layer.worst
    return [f"smallest margin over all cells: {_um(pair.margin)} um ({pair.rule}) in {result.cell} on {layer.layer}"
            f" at ({pair.x:.3f}, {pair.y:.3f})"]


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv)
    return checks.judge_layouts("widespace", args, check_cell, format_result, WidespaceError, summary)


if __name__ == "__main__":
    sys.exit(main())
