"""Build every primitive on the test grid into build/primitives."""

import argparse
import sys
import tomllib
from pathlib import Path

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


def grid(path=GRID):
    """Parameter sets of the grid, by generator."""
    data = tomllib.loads(Path(path).read_text())
    return {kind: [params(**entry) for entry in data.get(kind, [])]
            for kind, (params, _) in GENERATORS.items()}


def cell_names(path=GRID):
    return [params.name for entries in grid(path).values() for params in entries]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--grid", default=str(GRID))
    args = parser.parse_args(argv)

    for kind, entries in grid(args.grid).items():
        build = GENERATORS[kind][1]
        for params in entries:
            spice_path, gds_path = build(params, args.out)
            print(f"{params.name}: {spice_path.name} {gds_path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
