"""Build every primitive on the test grid into build/primitives, and the OTA's schematic beside it in build/ota."""

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

from dhara import pdk
from dhara.cells import caparray, diffpair, guardring, mirror, switch

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tests" / "cases" / "primitives.toml"

GENERATORS = {
    "diffpair": (diffpair.DiffPairParams, diffpair.build),
    "mirror": (mirror.MirrorParams, mirror.build),
    "guardring": (guardring.GuardRingParams, guardring.build),
    "caparray": (caparray.CapArrayParams, caparray.build),
    "switch": (switch.SwitchParams, switch.build),
}


class GridError(ValueError):
    """A grid file that can't be read, or an entry that a generator refuses."""


def entries(path=GRID):
    """(kind, number from 1, table) of every entry in a grid file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"grid {path}: {error}") from None
    unknown = sorted(key for key, value in data.items() if isinstance(value, list) and key not in GENERATORS)
    if unknown:
        raise GridError(f"grid {path}: no generator for {', '.join(unknown)}")
    for kind in GENERATORS:
        tables = data.get(kind, [])
        if not isinstance(tables, list) or not all(isinstance(entry, dict) for entry in tables):
            raise GridError(f"grid {path}: {kind} must be an array of tables ([[{kind}]])")
    return [(kind, number, entry) for kind in GENERATORS
            for number, entry in enumerate(data.get(kind, []), start=1)]


def params_of(kind, entry):
    """The checked parameter set of one entry; ParameterError when its generator refuses it."""
    params = GENERATORS[kind][0]
    names = {field.name for field in dataclasses.fields(params)}
    extra = sorted(set(entry) - names)
    if extra:
        raise pdk.ParameterError(f"unknown parameter {', '.join(extra)}; {kind} takes {', '.join(sorted(names))}")
    chosen = params(**entry)
    chosen.check()
    return chosen


def describe(kind, number, entry):
    values = ", ".join(f"{key} = {value!r}" for key, value in entry.items())
    return f"{kind} entry {number} {{{values}}}"


def grid(path=GRID):
    """Parameter sets of the grid, by generator; a refused entry raises GridError."""
    found = {kind: [] for kind in GENERATORS}
    for kind, number, entry in entries(path):
        try:
            found[kind].append(params_of(kind, entry))
        except pdk.ParameterError as error:
            raise GridError(f"refused: {describe(kind, number, entry)}: {error}") from None
    return found


def cell_names(path=GRID):
    return [params.name for entries in grid(path).values() for params in entries]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--grid", default=str(GRID))
    args = parser.parse_args(argv)

    try:
        listed = entries(args.grid)
    except GridError as error:
        print(error, file=sys.stderr)
        return 1

    # every entry is tried, so that one run names every refusal
    refused = 0
    for kind, number, entry in listed:
        try:
            params = params_of(kind, entry)
        except pdk.ParameterError as error:
            print(f"refused: {describe(kind, number, entry)}: {error}", file=sys.stderr)
            refused += 1
            continue
        spice_path, gds_path = GENERATORS[kind][1](params, args.out)
        print(f"{params.name}: {spice_path.name} {gds_path.name}")
    if refused:
        return 1

    # imported here, because the sizing reads the grid's canonical pair
    from dhara.ota import layout, sizing
    try:
        params = sizing.size().params
    except (sizing.SpecError, pdk.ParameterError) as error:
        print(f"refused: the OTA: {error}", file=sys.stderr)
        return 1
    try:
        spice_path, gds_path = layout.build(params, Path(args.out).parent / "ota")
    except (pdk.ParameterError, layout.LayoutError) as error:
        print(f"refused: the OTA's layout: {error}", file=sys.stderr)
        return 1
    print(f"{params.name}: {spice_path.name} {gds_path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
