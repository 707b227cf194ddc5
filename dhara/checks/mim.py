"""Nets of a cap_cmim array from its GDS: every unit with its plate nets, and every net's metal and MIM."""

from dataclasses import dataclass, field

import klayout.db as db

from dhara import checks, pdk

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    """One MIM plate: its box in dbu and the nets of its top (MIM and TopMetal1) and bottom (Metal5) plates."""

    box: db.Box
    top: frozenset
    bottom: frozenset


@dataclass
class Array:
    units: list
    metal: dict = field(default_factory=dict)
    plates: dict = field(default_factory=dict)


def read(gds_path, cell_name):
    """Units and per-net metal of the flattened cell; fails on a missing, unreadable or empty layout."""
    layout, top = checks.read_flat(gds_path, cell_name, ArrayError)
    extraction, drawn = checks.extractor(layout, top)

    metals = {name: drawn(name) for name in METALS}
    vias = [drawn(name) for name in VIAS]
    mim, vmim = drawn("MIM"), drawn("Vmim")
    for layer in (*metals.values(), *vias, mim, vmim):
        extraction.connect(layer)
    stack = list(metals.values())
    for lower, via, upper in zip(stack, vias, stack[1:]):
        extraction.connect(lower, via)
        extraction.connect(via, upper)
    extraction.connect(mim, vmim)
    extraction.connect(vmim, metals["TopMetal1"])
    for name, metal in metals.items():
        spec = pdk.LAYERS[name]
        for datatype in {spec.pin, spec.text} - {None}:
            labels = extraction.make_text_layer(layout.layer(spec.number, datatype), f"{name}_{datatype}")
            extraction.connect(metal, labels)
    extraction.extract_netlist()

    boxes = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(
        layout.layer(pdk.LAYERS["MIM"].number, pdk.LAYERS["MIM"].drawing))).merged().each()]
    if not boxes:
        raise ArrayError(f"{gds_path}: no MIM plate in cell {cell_name}")
    units = []
    for box in boxes:
        centre = box.center()
        units.append(Unit(box, checks.net_names(extraction.probe_net(mim, centre)),
                          checks.net_names(extraction.probe_net(metals["Metal5"], centre))))

    circuit = extraction.netlist().circuit_by_name(cell_name)
    metal, plates = {}, {}
    for net in circuit.each_net():
        mim_shapes = extraction.shapes_of_net(net, mim, True)
        for name in checks.net_names(net) or {f"unnamed_{net.cluster_id}"}:
            shapes = metal.setdefault(name, {})
            for layer_name, layer in metals.items():
                region = extraction.shapes_of_net(net, layer, True)
                if not region.is_empty():
                    shapes[layer_name] = shapes.get(layer_name, db.Region()) + region
            if not mim_shapes.is_empty():
                plates[name] = plates.get(name, db.Region()) + mim_shapes
    return Array(sorted(units, key=lambda unit: (unit.box.left, unit.box.bottom)), metal, plates)
