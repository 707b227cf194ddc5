"""Foreign metal over or under the plates of a capacitor array, crossings of one group's bottom plate
with another group's top plate, and the dummy ring, from the GDS."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhara import build, checks, pdk
from dhara.checks import mim
from dhara.pdk import RULES

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "plates.txt"


class PlatesError(Exception):
    pass


SIDES = (("left", -1, 0), ("right", 1, 0), ("bottom", 0, -1), ("top", 0, 1))


@dataclass
class Result:
    cell: str
    worst: tuple
    faults: list
    judged: int = 0
    crossing: tuple = (0, None, None, None, None, None)

    @property
    def passed(self):
        return not self.faults


def check_cell(gds_path, cell_name, pairs, pitch):
    """The three rules of a capacitor array whose groups are the declared (top, bottom) pairs.

    A unit's footprint is its MIM plate grown by the Metal5 enclosure, and no metal of another net
    may cover the footprint of a unit of a declared pair. Units whose plates are shorted together
    (dummies) are not judged. Every other unit must belong to a declared pair and must have a unit
    of its own size at exactly pitch um on each of its four sides. Anywhere in the cell, no
    bottom-plate net may overlap another group's top-plate net (MIM included) in plan."""
    if not pairs:
        raise PlatesError(f"{cell_name}: no plate pair declared, so there is nothing to check")
    step = _pitch(cell_name, pitch)
    try:
        array = mim.read(gds_path, cell_name)
    except mim.ArrayError as error:
        raise PlatesError(str(error)) from None

    worst, faults = _footprints(array, pairs)
    judged, ring_faults = _ring(array, step)
    crossing, crossing_faults = _crossings(array, pairs)
    return Result(cell_name, worst, faults + ring_faults + crossing_faults, judged, crossing)


def _pitch(cell_name, pitch):
    """The declared pitch in dbu; anything but a positive length on the database grid fails."""
    if pitch is None:
        raise PlatesError(f"{cell_name}: no unit pitch declared, so the dummy ring can't be judged")
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not math.isfinite(pitch) or pitch <= 0:
        raise PlatesError(f"{cell_name}: the unit pitch must be a positive length in um, got {pitch!r}")
    step = round(pitch / pdk.DBU)
    if abs(step * pdk.DBU - pitch) > 1e-9:
        raise PlatesError(f"{cell_name}: the unit pitch {pitch!r} um is not a whole number of dbu")
    return step


def _footprints(array, pairs):
    margin = round(RULES["m5_over_mim"] / pdk.DBU)
    declared = {(frozenset({top}), frozenset({bottom})) for top, bottom in pairs}
    found, faults = set(), []
    worst = (0, None, None, None)
    for unit in _active(array):
        where = _where(unit.box.center())
        if (unit.top, unit.bottom) not in declared:
            faults.append(f"unit at {where} has plates {_net(unit.top)}/{_net(unit.bottom)},"
                          f" which is no declared pair")
            continue
        found.add((unit.top, unit.bottom))
        footprint = db.Region(unit.box.enlarged(margin, margin))
        own = unit.top | unit.bottom
        for net, layers in sorted(array.metal.items()):
            if net in own:
                continue
            for layer, region in sorted(layers.items()):
                area = (region & footprint).area()
                if area:
                    faults.append(f"{net} on {layer} covers {area * pdk.DBU ** 2:.6f} um2 of the"
                                  f" {_net(unit.top)}/{_net(unit.bottom)} unit at {where}")
                if area > worst[0]:
                    worst = (area, net, layer, where)
    for top, bottom in sorted(declared - found, key=lambda pair: sorted(pair[0])):
        faults.append(f"no unit has plates {_net(top)}/{_net(bottom)}")
    return worst, faults


def _ring(array, step):
    """Active units judged, and a fault for each one that lacks a neighbour on some side."""
    plates = {(unit.box.left, unit.box.bottom, unit.box.right, unit.box.top) for unit in array.units}
    active = list(_active(array))
    if not active:
        return 0, ["no active unit, so the dummy ring can't be judged"]
    faults = []
    for unit in active:
        box = unit.box
        missing = [name for name, dx, dy in SIDES
                   if (box.left + dx * step, box.bottom + dy * step, box.right + dx * step, box.top + dy * step)
                   not in plates]
        if missing:
            faults.append(f"{_net(unit.top)}/{_net(unit.bottom)} unit at {_where(box.center())} has no unit"
                          f" {step * pdk.DBU:.3f} um away on its {_sides(missing)}")
    return len(active), faults


def _crossings(array, pairs):
    """The largest overlap in plan of a bottom-plate net with another group's top-plate net, and a
    fault for every piece of such overlap."""
    worst = (0, None, None, None, None, None)
    faults = []
    for group, (_, bottom) in enumerate(pairs):
        for other, (top, _) in enumerate(pairs):
            if other == group:
                continue
            top_layers = dict(array.metal.get(top, {}))
            if top in array.plates:
                top_layers["MIM"] = array.plates[top]
            for bottom_layer, bottom_region in sorted(array.metal.get(bottom, {}).items()):
                for top_layer, top_region in sorted(top_layers.items()):
                    if top_layer == bottom_layer:
                        continue
                    for piece in (bottom_region & top_region).merged().each():
                        area = piece.area()
                        where = _where(piece.bbox().center())
                        faults.append(f"{bottom} on {bottom_layer} crosses {top} on {top_layer},"
                                      f" {area * pdk.DBU ** 2:.6f} um2 at {where}")
                        if area > worst[0]:
                            worst = (area, bottom, bottom_layer, top, top_layer, where)
    return worst, faults


def _active(array):
    return (unit for unit in array.units if unit.top != unit.bottom)


def _where(point):
    return f"({point.x * pdk.DBU:.3f}, {point.y * pdk.DBU:.3f})"


def _sides(names):
    if len(names) == 1:
        return f"{names[0]} side"
    return f"{', '.join(names[:-1])} and {names[-1]} sides"


def _net(names):
    return ",".join(sorted(names)) or "unnamed"


def grid_cells(grid_path=build.GRID, out_dir=ROOT / "build" / "primitives"):
    """(name, gds, pairs, pitch) of every grid cell whose generator declares plate pairs; pitch is
    None where the generator declares no unit pitch."""
    out_dir = Path(out_dir)
    try:
        pitches = {params.name: pitch for params, pitch in checks.declared(grid_path, "unit_pitch")}
        return [(params.name, out_dir / "gds" / f"{params.name}.gds", pairs, pitches.get(params.name))
                for params, pairs in checks.declared(grid_path, "plates")]
    except (OSError, tomllib.TOMLDecodeError, TypeError, ValueError) as error:
        raise PlatesError(f"{grid_path}: cannot read the grid ({error})") from None


def format_result(result):
    area, net, layer, where = result.worst
    worst = f"largest foreign overlap {area * pdk.DBU ** 2:.6f} um2" + (f" ({net} on {layer} at {where})" if net else "")
    area, bottom, bottom_layer, top, top_layer, where = result.crossing
    crossing = f"largest B/T crossing {area * pdk.DBU ** 2:.6f} um2" + (
        f" ({bottom} on {bottom_layer} with {top} on {top_layer} at {where})" if bottom else "")
    verdict = "pass" if result.passed else "FAIL"
    lines = [f"{result.cell}: {result.judged} units judged, {worst}, {crossing}: {verdict}"]
    lines += [f"  FAIL {fault}" for fault in result.faults]
    return lines


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv, blocks=False)

    lines, failed = [], 0
    try:
        cells = grid_cells(args.grid, args.build)
    except PlatesError as error:
        lines.append(f"FAIL {error}")
        return checks.finish("plates", lines, 0, 1, args.report)
    if not cells:
        lines.append("FAIL no grid cell declares plate pairs")
        failed += 1
    judged, count = checks.judge_cells(cells, lambda name, gds, pairs, pitch: [check_cell(gds, name, pairs, pitch)],
                                       format_result, PlatesError)
    lines += judged
    failed += count
    return checks.finish("plates", lines, len(cells), failed, args.report)


if __name__ == "__main__":
    sys.exit(main())
