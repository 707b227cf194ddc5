import argparse
import importlib
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhara import build, pdk

ROOT = Path(__file__).resolve().parent.parent.parent


BLOCKS = ("ota",)


def arguments(description, report, argv=None, blocks=True):
    """Command line of a grid check: the grid file, the built cells and the report."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--grid", default=str(build.GRID))
    parser.add_argument("--build", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--report", default=str(report))
    parser.add_argument("--layout", action="append", default=[], metavar="GDS",
                        help="a further layout, judged in its top cell named as the file (repeatable)")
    if blocks:
        parser.add_argument("--blocks", nargs="*", choices=BLOCKS, default=list(BLOCKS), metavar="BLOCK",
                            help="blocks beyond the grid, read from beside the --build folder (default: all of"
                                 f" {', '.join(BLOCKS)}); give the option alone to judge the grid only")
    return parser.parse_args(argv)


class BlockError(Exception):
    pass


@dataclass
class Block:
    """A block built beyond the grid from its own parameters and layout generator.

    problem says why the block can't be judged, for example a generator that does not import."""

    name: str
    gds: Path
    spice: Path
    params: object = None
    generator: object = None
    problem: str = ""

    def declared(self, *attributes):
        """What the generator declares for the block under each attribute, in order; raises BlockError
        when the block can't be judged or an attribute is not declared."""
        if self.problem:
            raise BlockError(self.problem)
        found = []
        for attribute in attributes:
            declare = getattr(self.generator, attribute, None)
            if declare is None:
                raise BlockError(f"{self.generator.__name__} declares no {attribute}, so there is nothing to check")
            try:
                found.append(declare(self.params))
            except Exception as failure:
                raise BlockError(f"{self.generator.__name__}.{attribute} failed ({type(failure).__name__}:"
                                 f" {failure})") from None
        return found


def _ota(build_dir):
    folder = Path(build_dir) / "ota"
    block = Block("ota", folder / "gds" / "ota.gds", folder / "netlist" / "ota.spice")

    # Both are imported here: the layout may not exist yet, and the sizing takes a second.
    try:
        block.generator = importlib.import_module("dhara.ota.layout")
    except Exception as failure:
        block.problem = f"cannot import dhara.ota.layout ({type(failure).__name__}: {failure})"
        return block
    try:
        from dhara.ota import sizing
        block.params = sizing.size().params
    except Exception as failure:
        block.problem = f"cannot size the OTA ({type(failure).__name__}: {failure})"
    return block


LOADERS = {"ota": _ota}


def blocks(build_dir=ROOT / "build", names=BLOCKS):
    """The named blocks, each with its GDS and netlist under build_dir/NAME. Every block is listed,
    including one that can't be judged."""
    return [LOADERS[name](build_dir) for name in names]


def block_cells(args, *attributes):
    """(cells, lines) over the blocks asked for on the command line: (name, gds, spice, declared...)
    of every block that can be judged, and a FAIL line for every other one."""
    cells, lines = [], []
    for block in blocks(Path(args.build).parent, getattr(args, "blocks", ())):
        try:
            cells.append((block.name, block.gds, block.spice, *block.declared(*attributes)))
        except BlockError as failure:
            lines.append(f"{block.name}: FAIL {failure}")
    return cells, lines


def built_layouts(grid_path, build_dir, extra=()):
    """(cell, gds) of every grid cell in build_dir/gds, then of each extra layout, whose cell has the
    file's stem as its name. A grid that can't be read raises build.GridError."""
    cells = [(name, Path(build_dir) / "gds" / f"{name}.gds") for name in build.cell_names(grid_path)]
    return cells + [(Path(path).stem, Path(path)) for path in extra]


def finish(check, lines, cells, failed, report, summary=()):
    """Write the report, print its failures, the summary lines and the verdict; returns the exit status."""
    lines += summary
    lines.append(f"{check}: {cells} cells, {failed} failures: {'FAIL' if failed else 'PASS'}")
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if "FAIL" in line or line in summary or line.startswith(f"{check}:")))
    return 1 if failed else 0


def judge_cells(cells, judge, describe, error):
    """Report lines and the failure count of judge over cells, each (name, inputs...).

    judge returns a list of results with a passed flag; error is the exception class of a cell
    that can't be judged, which counts as a failure."""
    lines, failed = [], 0
    for name, *inputs in cells:
        try:
            results = judge(name, *inputs)
        except error as failure:
            lines.append(f"{name}: FAIL {failure}")
            failed += 1
            continue
        for result in results:
            lines += describe(result)
            failed += not result.passed
    return lines, failed


def read_flat(gds_path, cell_name, error):
    """The layout and its flattened top cell; raises error for a missing, empty or unreadable
    file, a missing cell or a foreign database unit."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise error(f"{gds_path}: no such layout")
    if gds_path.stat().st_size == 0:
        raise error(f"{gds_path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as failure:
        raise error(f"{gds_path}: cannot read it ({str(failure).splitlines()[0]})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise error(f"{gds_path}: no cell {cell_name}")
    if abs(layout.dbu - pdk.DBU) > 1e-12:
        raise error(f"{gds_path}: database unit {layout.dbu} um, not {pdk.DBU} um")
    top.flatten(-1, True)
    return layout, top


def declared(grid_path, attribute):
    """(params, what the generator declares) for every grid cell whose generator has attribute."""
    cells = []
    for kind, entries in build.grid(grid_path).items():
        declare = getattr(sys.modules[build.GENERATORS[kind][1].__module__], attribute, None)
        if declare is not None:
            cells += [(params, declare(params)) for params in entries]
    return cells


def extractor(layout, top):
    """A LayoutToNetlist over the flattened top cell, and a function that makes a named drawn layer in it."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        spec = pdk.LAYERS[name]
        return extraction.make_layer(layout.layer(spec.number, spec.drawing), name)

    return extraction, drawn


def net_names(net):
    """The label names of an extracted net, which KLayout joins with commas."""
    return frozenset(net.name.split(",")) if net is not None and net.name else frozenset()


def judge_layouts(check, args, judge, describe, error, summarize):
    """Judge every built layout, each one given with --layout and each block, write the report and return
    the exit status.

    judge(gds, cell) returns one result with a passed flag, describe(result) its report lines, and
    summarize(results) the summary lines over the cells judged."""
    try:
        cells = built_layouts(args.grid, args.build, args.layout)
    except (TypeError, ValueError) as failure:
        return finish(check, [f"FAIL cannot read the grid ({failure})"], 0, 1, args.report)
    found, unjudged = block_cells(args)
    cells += [(name, gds) for name, gds, _ in found]

    results = []

    def keep(name, gds):
        results.append(judge(gds, name))
        return results[-1:]

    lines, failed = judge_cells(cells, keep, describe, error)
    lines += unjudged
    failed += len(unjudged)
    if not cells and not unjudged:
        lines.append("FAIL no layout to judge: the grid is empty and no layout was given")
        failed += 1
    return finish(check, lines, len(cells) + len(unjudged), failed, args.report,
                  summarize(results) if results else [])
