"""Common-centroid differential pair with end dummies, schematic and layout."""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from dhara import pdk
from dhara.cells import common
from dhara.layout import Drawing, poly_contact, via1
from dhara.pdk import RULES

PORTS = ("D1", "D2", "G1", "G2", "S", "B")

TRACK = 0.40
TRACK_SPACE = 0.35
DEVICE_GAP = 0.35


@dataclass(frozen=True)
class DiffPairParams:
    type: str = "n"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 4
    kit: str = pdk.KIT

    def check(self):
        common.check_kit(self.kit)
        common.check_type(self.type)
        common.check_mos_size(self.w, self.l)
        common.check_count("fingers", self.fingers, minimum=2, even=True)

    @property
    def name(self):
        return f"dpair_{self.type}_w{common.token(self.w)}_l{common.token(self.l)}_f{self.fingers}"


def pattern(fingers):
    """Device order along the row: ABBA repeated, with a dummy at each end."""
    return ["dummy"] + ["A", "B", "B", "A"] * (fingers // 2) + ["dummy"]


def netlist(params):
    params.check()
    module = h.Module(name=params.name)
    for port in PORTS:
        module.add(h.Inout(name=port))
    sides = {"A": ("D1", "G1"), "B": ("D2", "G2")}
    counts = {"A": 0, "B": 0, "dummy": 0}
    for role in pattern(params.fingers):
        device = common.mos(params.type, params.w, params.l)
        if role == "dummy":
            conns = dict(d=module.B, g=module.B, s=module.B, b=module.B)
            label = f"mdum{counts[role]}"
        else:
            drain, gate = sides[role]
            conns = dict(d=getattr(module, drain), g=getattr(module, gate), s=module.S, b=module.B)
            label = f"m{role.lower()}{counts[role]}"
        counts[role] += 1
        module.add(device(**conns), name=label)
    return module


def _shape_boxes(layout, cell, layer, purpose="drawing"):
    spec = pdk.LAYERS[layer]
    index = layout.find_layer(spec.number, getattr(spec, purpose))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    kind = params.type
    device = drawing.pcell(pdk.PCELLS[kind], w=f"{params.w}u", l=f"{params.l}u", ng="1")
    device_cell = drawing.layout.cell(device)

    activ = _shape_boxes(drawing.layout, device_cell, "Activ")[0]
    poly = _shape_boxes(drawing.layout, device_cell, "GatPoly")[0]
    columns = _shape_boxes(drawing.layout, device_cell, "Metal1")
    width = activ.right - activ.left
    pitch = pdk.grid(width + DEVICE_GAP)

    roles = pattern(params.fingers)
    nets = {"A": ("D1", "G1"), "B": ("D2", "G2")}
    column_nets = []
    gates = []
    for slot, role in enumerate(roles):
        x = slot * pitch
        mirror = slot % 2 == 1
        drawing.place(device, x + (width if mirror else 0) - activ.left, 0, mirror=mirror)
        placed = []
        for column in columns:
            left = x + (width - (column.right - activ.left) if mirror else column.left - activ.left)
            placed.append((left, left + column.width(), column.bottom))
        placed.sort()
        gate_x = x + (width - (poly.center().x - activ.left) if mirror else poly.center().x - activ.left)
        if role == "dummy":
            column_nets += [("B", c) for c in placed]
            gates.append(("B", gate_x))
        else:
            # source on the left of an unmirrored device, so the row is mirror-symmetric
            source, drain = (placed[1], placed[0]) if mirror else (placed[0], placed[1])
            column_nets += [("S", source), (nets[role][0], drain)]
            gates.append((nets[role][1], gate_x))

    # tracks above the row for S, D1, D2 and B
    y = max(activ.top, poly.top) + 0.45
    above = {}
    for net in ("S", "D1", "D2", "B"):
        above[net] = (y, y + TRACK)
        y += TRACK + TRACK_SPACE
    signal_top = above["D2"][1]

    for net, (left, right, bottom) in column_nets:
        top = above["B"][1] if net == "B" else signal_top
        drawing.box("Metal1", left, bottom, right, top)
        via1(drawing, (left + right) / 2, sum(above[net]) / 2)

    # gate contacts and tracks below the row
    contact_y = activ.bottom - 0.38
    gate_width = poly.width()
    y = contact_y - 0.45
    below = {}
    for net in ("G1", "G2"):
        below[net] = (y - TRACK, y)
        y -= TRACK + TRACK_SPACE
    gate_bottom = below["G2"][0]
    tap_top = gate_bottom - 0.45
    stub = RULES["cont_size"] / 2 + RULES["m1_endcap"]
    for net, x in gates:
        drawing.box("GatPoly", x - gate_width / 2, contact_y, x + gate_width / 2, activ.bottom)
        poly_contact(drawing, x, contact_y, gate_width)
        bottom = tap_top - RULES["tap_width"] / 2 if net == "B" else gate_bottom
        drawing.box("Metal1", x - stub, bottom, x + stub, contact_y)
        if net != "B":
            via1(drawing, x, sum(below[net]) / 2)

    # bulk tie: tap row and Metal1 straps up to the B track
    strap = 0.30
    row_left = -0.3 - strap
    row_right = len(roles) * pitch - DEVICE_GAP + 0.3 + strap
    tap_bottom = tap_top - RULES["tap_width"]
    inset = 0.21
    tap = drawing.pcell("ptap1" if kind == "n" else "ntap1",
                        w=f"{pdk.grid(row_right - row_left + 2 * inset)}u", l=f"{RULES['tap_width']}u")
    drawing.place(tap, row_left - inset, tap_bottom)
    for left in (row_left, row_right - strap):
        drawing.box("Metal1", left, tap_bottom + 0.03, left + strap, above["B"][1])
        via1(drawing, left + strap / 2, sum(above["B"]) / 2)
    if kind == "p":
        drawing.box("NWell", row_left - inset - 0.24, tap_bottom - 0.24,
                    row_right + inset + 0.24, max(activ.top, poly.top) + 0.31)

    # Metal2 tracks and pins
    signal_left = min(c[1][0] for c in column_nets if c[0] != "B") - 0.2
    signal_right = max(c[1][1] for c in column_nets if c[0] != "B") + 0.2
    for net, (bottom, top) in {**above, **below}.items():
        left, right = (row_left, row_right) if net == "B" else (signal_left, signal_right)
        drawing.box("Metal2", left, bottom, right, top)
        drawing.pin("Metal2", net, left, bottom, right, top)
    return drawing


def build(params, out_dir):
    """Netlist and layout of one pair, written only when both succeed."""
    module = netlist(params)
    drawing = layout(params)
    return common.write_views(params.name, common.spice(module), drawing, out_dir)
