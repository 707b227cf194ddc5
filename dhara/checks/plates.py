"""Foreign metal over or under the plates of a capacitor array, from the GDS."""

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


@dataclass
class Result:
    cell: str
    worst: tuple
    faults: list

    @property
    def passed(self):
        return not self.faults


def check_cell(gds_path, cell_name, pairs):
    """Each unit of a declared (top, bottom) pair may have no metal of another net over or under it.

    A unit's footprint is its MIM plate grown by the Metal5 enclosure. Units whose plates are
    shorted together (dummies) are not judged; any other unit must belong to a declared pair."""
    if not pairs:
        raise PlatesError(f"{cell_name}: no plate pair declared, so there is nothing to check")
    try:
        array = mim.read(gds_path, cell_name)
    except mim.ArrayError as error:
        raise PlatesError(str(error)) from None

    margin = round(RULES["m5_over_mim"] / pdk.DBU)
    declared = {(frozenset({top}), frozenset({bottom})) for top, bottom in pairs}
    found = set()
    faults = []
    worst = (0, None, None, None)
    for unit in array.units:
        if unit.top == unit.bottom:
            continue
        where = f"({unit.box.center().x * pdk.DBU:.3f}, {unit.box.center().y * pdk.DBU:.3f})"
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
    return Result(cell_name, worst, faults)


def _net(names):
    return ",".join(sorted(names)) or "unnamed"


def grid_cells(grid_path=build.GRID, out_dir=ROOT / "build" / "primitives"):
    """(name, gds, pairs) of every grid cell whose generator declares plate pairs."""
    out_dir = Path(out_dir)
    try:
        return [(params.name, out_dir / "gds" / f"{params.name}.gds", pairs)
                for params, pairs in checks.declared(grid_path, "plates")]
    except (OSError, tomllib.TOMLDecodeError, TypeError, ValueError) as error:
        raise PlatesError(f"{grid_path}: cannot read the grid ({error})") from None


def format_result(result):
    area, net, layer, where = result.worst
    worst = f"largest foreign overlap {area * pdk.DBU ** 2:.6f} um2" + (f" ({net} on {layer} at {where})" if net else "")
    lines = [f"{result.cell}: {worst}: {'pass' if result.passed else 'FAIL'}"]
    lines += [f"  FAIL {fault}" for fault in result.faults]
    return lines


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv)

    lines, failed = [], 0
    try:
        cells = grid_cells(args.grid, args.build)
    except PlatesError as error:
        lines.append(f"FAIL {error}")
        return checks.finish("plates", lines, 0, 1, args.report)
    if not cells:
        lines.append("FAIL no grid cell declares plate pairs")
        failed += 1
    judged, count = checks.judge_cells(cells, lambda name, gds, pairs: [check_cell(gds, name, pairs)],
                                       format_result, PlatesError)
    lines += judged
    failed += count
    return checks.finish("plates", lines, len(cells), failed, args.report)


if __name__ == "__main__":
    sys.exit(main())
