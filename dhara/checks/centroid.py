"""Common-centroid check of the drawn transistor and capacitor groups, from the GDS."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dhara import build, checks, pdk, spice
from dhara.cells.common import Grouping
from dhara.checks import mim

ROOT = checks.ROOT
REPORT = ROOT / "build" / "checks" / "centroid.txt"
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
CAPACITORS = {"cap_cmim"}
RESISTORS = {"rppd", "rsil", "rhigh"}
PLATES = {"T", "B"}


class CentroidError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    x: int
    y: int
    nets: dict


def read_devices(gds_path, cell_name):
    """Transistors of the flattened cell, at their gate centres in dbu, with their terminal nets."""
    layout, top = checks.read_flat(gds_path, cell_name, CentroidError)
    extraction, drawn = checks.extractor(layout, top)

    activ, poly, contact, psd = drawn("Activ"), drawn("GatPoly"), drawn("Cont"), drawn("pSD")
    metals = [drawn(name) for name in mim.METALS]
    vias = [drawn(name) for name in mim.VIAS]

    gate = activ & poly
    diffusion = activ - poly
    kinds = {
        "n": (gate - psd, diffusion - psd),
        "p": (gate & psd, diffusion & psd),
    }
    for kind, (gates, sides) in kinds.items():
        extractor = db.DeviceExtractorMOS3Transistor(f"MOS_{kind}")
        extraction.extract_devices(extractor, {"SD": sides, "G": gates, "P": poly})
        extraction.connect(sides)
        extraction.connect(gates)
        extraction.connect(sides, contact)
        extraction.connect(gates, poly)

    # Nets are traced and named up to TopMetal2, because a block such as the OTA joins its parts and
    # carries its labels above Metal3.
    for layer in (poly, contact, *metals, *vias):
        extraction.connect(layer)
    extraction.connect(poly, contact)
    extraction.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        extraction.connect(lower, via)
        extraction.connect(via, upper)
    for name, metal in zip(mim.METALS, metals):
        spec = pdk.LAYERS[name]
        for datatype in {spec.pin, spec.text} - {None}:
            labels = extraction.make_text_layer(layout.layer(spec.number, datatype), f"{name}_{datatype}")
            extraction.connect(metal, labels)

    extraction.extract_netlist()
    circuit = extraction.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise CentroidError(f"{gds_path}: extraction gave no circuit {cell_name}")
    devices = []
    for device in circuit.each_device():
        position = device.trans.disp
        nets = {terminal: set(checks.net_names(device.net_for_terminal(terminal))) for terminal in ("S", "G", "D")}
        devices.append(Device(round(position.x / layout.dbu), round(position.y / layout.dbu), nets))
    if not devices:
        raise CentroidError(f"{gds_path}: no transistor in cell {cell_name}")
    return devices


def read_capacitors(gds_path, cell_name):
    """MIM units of the flattened cell at their centres in dbu, with their plate nets, and the centre
    of the whole array (dummies included)."""
    try:
        array = mim.read(gds_path, cell_name)
    except mim.ArrayError as error:
        raise CentroidError(str(error)) from None
    units = [Device((unit.box.left + unit.box.right) / 2, (unit.box.bottom + unit.box.top) / 2,
                    dict(T=set(unit.top), B=set(unit.bottom))) for unit in array.units]
    left = min(unit.box.left for unit in array.units)
    right = max(unit.box.right for unit in array.units)
    bottom = min(unit.box.bottom for unit in array.units)
    top = max(unit.box.top for unit in array.units)
    return units, ((left + right) / 2, (bottom + top) / 2)


def schematic_devices(spice_path, models=MODELS):
    """Every kit transistor (or, with models CAPACITORS, every cap_cmim) of a netlist, with its terminal
    nets at the top and no position; subcircuits are expanded as dhara.spice.flatten does."""
    spice_path = Path(spice_path)
    if not spice_path.is_file():
        raise CentroidError(f"{spice_path}: no such netlist")
    try:
        elements = spice.flatten(spice_path.read_text(), str(spice_path))
    except (OSError, UnicodeDecodeError, spice.NetlistError) as error:
        raise CentroidError(str(error)) from None

    devices = []
    for element in elements:
        model = element.model.lower()
        if model in RESISTORS:
            continue
        if model not in MODELS | CAPACITORS:
            raise CentroidError(f"{spice_path} line {element.line}: cannot read the instance {element.path}:"
                                f" {element.model} is neither a kit device nor a subcircuit of the file")
        if model not in models:
            continue
        nodes = element.nodes
        if model in CAPACITORS:
            if len(nodes) != 2:
                raise CentroidError(f"{spice_path}: {element.path} has {len(nodes)} nodes, not 2")
            devices.append(Device(0, 0, dict(T={nodes[0]}, B={nodes[1]})))
            continue
        if len(nodes) != 4:
            raise CentroidError(f"{spice_path}: {element.path} has {len(nodes)} nodes, not 4")
        devices.append(Device(0, 0, dict(D={nodes[0]}, G={nodes[1]}, S={nodes[2]})))
    if not devices:
        raise CentroidError(f"{spice_path}: no kit {'capacitor' if models == CAPACITORS else 'transistor'}")
    return devices


def _reaches(nets, grouping, pin):
    terminals = ("S", "D") if grouping.terminal == "D" else (grouping.terminal,)
    return any(pin in nets[terminal] for terminal in terminals)


def group(devices, grouping, source):
    members = {pin: [] for pin in grouping.pins}
    for device in devices:
        reached = [pin for pin in grouping.pins if _reaches(device.nets, grouping, pin)]
        if len(reached) > 1:
            raise CentroidError(f"{source}: a device reaches {' and '.join(reached)} at once")
        if reached:
            members[reached[0]].append(device)
    return members


@dataclass
class Result:
    cell: str
    grouping: Grouping
    rows: list
    faults: list

    @property
    def passed(self):
        return not self.faults


def check_cell(gds_path, spice_path, cell_name, groupings):
    """Counts and centroids of each declared grouping in one cell."""
    if not groupings:
        raise CentroidError(f"{cell_name}: no grouping declared, so there is nothing to check")
    plates = {grouping.terminal in PLATES for grouping in groupings}
    if len(plates) > 1:
        raise CentroidError(f"{cell_name}: transistor and capacitor groupings in one cell")
    array_centre = None
    if plates == {True}:
        layout_devices, array_centre = read_capacitors(gds_path, cell_name)
        schematic = schematic_devices(spice_path, CAPACITORS)
    else:
        layout_devices = read_devices(gds_path, cell_name)
        schematic = schematic_devices(spice_path)
    results = []
    for grouping in groupings:
        if grouping.reference not in ("groups", "array"):
            raise CentroidError(f"{cell_name}: unknown centroid reference {grouping.reference!r}")
        if grouping.reference == "array" and array_centre is None:
            raise CentroidError(f"{cell_name}: only a capacitor array has an array centre")
        drawn = group(layout_devices, grouping, gds_path)
        expected = group(schematic, grouping, spice_path)
        faults, rows = [], []
        for pin in grouping.pins:
            if len(drawn[pin]) != len(expected[pin]):
                faults.append(f"{pin}: {len(drawn[pin])} devices drawn, {len(expected[pin])} in the schematic")
        placed = {pin: members for pin, members in drawn.items() if members}
        if len(placed) < len(grouping.pins):
            empty = [pin for pin in grouping.pins if pin not in placed]
            faults.append(f"no device reaches {', '.join(empty)}")
        if placed:
            everyone = [device for members in placed.values() for device in members]
            middle = (sum(d.x for d in everyone) / len(everyone), sum(d.y for d in everyone) / len(everyone))
            if array_centre is not None:
                middle = array_centre
            centres = {pin: (sum(d.x for d in members) / len(members), sum(d.y for d in members) / len(members))
                       for pin, members in placed.items()}
            for pin, (x, y) in centres.items():
                rows.append((pin, len(placed[pin]), x - middle[0], y - middle[1]))
            if grouping.reference == "array":
                faults += _off_centre(centres, middle, grouping.spread)
            else:
                faults += _spread(centres, grouping.spread)
        results.append(Result(cell_name, grouping, rows, faults))
    return results


def check_block(gds_path, spice_path, cell_name, groupings):
    """check_cell over a block, whose transistor and capacitor groupings are judged apart."""
    transistors = [grouping for grouping in groupings if grouping.terminal not in PLATES]
    capacitors = [grouping for grouping in groupings if grouping.terminal in PLATES]
    parts = [part for part in (transistors, capacitors) if part] or [groupings]
    return [result for part in parts for result in check_cell(gds_path, spice_path, cell_name, part)]


def _spread(centres, allowed):
    faults = []
    for axis, word in ((0, "x"), (1, "y")):
        values = [centre[axis] for centre in centres.values()]
        spread = max(values) - min(values)
        if spread > allowed:
            low = min(centres, key=lambda pin: centres[pin][axis])
            high = max(centres, key=lambda pin: centres[pin][axis])
            faults.append(f"centroids of {low} and {high} are {spread:.1f} dbu apart in {word}, above {allowed} dbu")
    return faults


def _off_centre(centres, middle, spread):
    faults = []
    for pin, centre in centres.items():
        for axis, word in ((0, "x"), (1, "y")):
            offset = centre[axis] - middle[axis]
            if abs(offset) > spread:
                faults.append(f"centroid of {pin} is {offset:+.1f} dbu from the array centre in {word},"
                              f" beyond {spread} dbu")
    return faults


def grid_cells(grid_path=build.GRID, out_dir=ROOT / "build" / "primitives"):
    """(name, gds, spice, groupings) of every grid cell whose generator declares groupings."""
    out_dir = Path(out_dir)
    return [(params.name, out_dir / "gds" / f"{params.name}.gds", out_dir / "netlist" / f"{params.name}.spice",
             groupings) for params, groupings in checks.declared(grid_path, "centroid_groups")]


def format_result(result):
    grouping = result.grouping
    against = "from the array centre" if grouping.reference == "array" else "spread"
    lines = [f"{result.cell} by {grouping.terminal} ({', '.join(grouping.pins)}), {against} allowed"
             f" {grouping.spread} dbu: {'pass' if result.passed else 'FAIL'}"]
    for pin, count, dx, dy in result.rows:
        lines.append(f"  {pin:<6} {count:>3} devices  offset x {dx * pdk.DBU:+.4f} um  y {dy * pdk.DBU:+.4f} um")
    lines += [f"  FAIL {fault}" for fault in result.faults]
    return lines


def main(argv=None):
    args = checks.arguments(__doc__, REPORT, argv)

    lines, failed = [], 0
    cells = grid_cells(args.grid, args.build)
    if not cells:
        lines.append("FAIL no grid cell declares centroid groups")
        failed += 1
    judged, count = checks.judge_cells(
        cells, lambda name, gds, spice, groupings: check_cell(gds, spice, name, groupings), format_result, CentroidError)
    lines += judged
    failed += count

    blocks, unjudged = checks.block_cells(args, "centroid_groups")
    judged, count = checks.judge_cells(
        blocks, lambda name, gds, spice, groupings: check_block(gds, spice, name, groupings), format_result,
        CentroidError)
    lines += judged + unjudged
    failed += count + len(unjudged)
    return checks.finish("centroid", lines, len(cells) + len(blocks) + len(unjudged), failed, args.report)


if __name__ == "__main__":
    sys.exit(main())
