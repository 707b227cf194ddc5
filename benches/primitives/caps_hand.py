"""Post step of the caps bench: its C1 against the kit's area and perimeter capacitance of the drawn units."""

import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from dhara import build, pdk  # noqa: E402
from dhara.cells import caparray, common  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(Exception):
    pass


def bench_value(log_text, name):
    """The one value that the deck printed under name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise HandError(f"expected one {name} in the bench output, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise HandError(f"{name} = {found[0]} is not a number")
    return float(found[0])


def area_factor(corner):
    """cap_carea of the kit's corner section against its typical one."""
    if corner not in ("typ", "wcs", "bcs"):
        raise HandError(f"unknown capacitor corner {corner!r}")
    text = (pdk.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib").read_text()

    def carea(section):
        body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
        match = body and re.search(rf"^\.param cap_carea\s*=\s*({NUMBER}(?:\*{NUMBER})*)\s*$", body.group(1), re.M)
        if not match:
            raise HandError(f"cornerCAP.lib: no cap_carea in section {section}")
        value = 1.0
        for factor in match.group(1).split("*"):
            value *= float(factor)
        return value

    return carea(f"cap_{corner}") / carea("cap_typ")


def hand_c1(params, corner="typ"):
    """C1 in fF from the kit's area and perimeter capacitance and the drawn plate side."""
    area, perimeter = pdk.cmim_density()
    side = caparray.side(params.unit)
    unit = area * area_factor(corner) * side ** 2 + perimeter * 4 * side
    return common.doubled(params.counts)[0] * unit


def canonical(grid_path=build.GRID):
    name = tomllib.loads(Path(grid_path).read_text())["canonical"]["caparray"]
    for params in build.grid(grid_path)["caparray"]:
        if params.name == name:
            return params
    raise HandError(f"the canonical array {name} is not on the grid")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CAP"]
    except KeyError as error:
        print(f"caps_hand: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise HandError(f"{log}: no bench output")
        measured = bench_value(log.read_text(), "c1_ff")
        expected = hand_c1(canonical(), corner)
    except HandError as error:
        print(f"caps_hand: {error}", file=sys.stderr)
        return 1
    print(f"c1_hand_ff = {expected:.6g}")
    print(f"c1_hand_error_pct = {(measured / expected - 1) * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
