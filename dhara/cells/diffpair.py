"""Common-centroid differential pair with end dummies, schematic and layout."""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from dhara import pdk
from dhara.cells import common
from dhara.layout import Drawing, poly_contact, via1, via2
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
    rows: int = 1
    kit: str = pdk.KIT

    def check(self):
        common.check_kit(self.kit)
        common.check_type(self.type)
        common.check_mos_size(self.w, self.l)
        common.check_count("fingers", self.fingers, minimum=2, even=True)
        if self.rows not in (1, 2):
            raise pdk.ParameterError(f"rows: must be 1 or 2, got {self.rows!r}")
        if self.rows == 2 and self.fingers % 4:
            raise pdk.ParameterError(
                f"fingers: two ABBA rows need a multiple of 4 fingers per side, got {self.fingers}"
            )

    @property
    def name(self):
        rows = "_r2" if self.rows == 2 else ""
        return f"dpair_{self.type}_w{common.token(self.w)}_l{common.token(self.l)}_f{self.fingers}{rows}"


def pattern(fingers):
    """Device order along one row: ABBA repeated, with a dummy at each end."""
    return ["dummy"] + ["A", "B", "B", "A"] * (fingers // 2) + ["dummy"]


def row_patterns(params):
    """One row, or two rows where the second swaps A and B."""
    if params.rows == 1:
        return [pattern(params.fingers)]
    first = pattern(params.fingers // 2)
    swap = {"A": "B", "B": "A", "dummy": "dummy"}
    return [first, [swap[role] for role in first]]


def netlist(params):
    params.check()
    module = h.Module(name=params.name)
    for port in PORTS:
        module.add(h.Inout(name=port))
    sides = {"A": ("D1", "G1"), "B": ("D2", "G2")}
    counts = {"A": 0, "B": 0, "dummy": 0}
    for role in (role for row in row_patterns(params) for role in row):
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


class _Row:
    """Geometry of one device row in its own frame, with the tap row below it."""

    def __init__(self, drawing, params):
        self.device = drawing.pcell(pdk.PCELLS[params.type], w=f"{params.w}u", l=f"{params.l}u", ng="1")
        cell = drawing.layout.cell(self.device)
        self.activ = _shape_boxes(drawing.layout, cell, "Activ")[0]
        self.poly = _shape_boxes(drawing.layout, cell, "GatPoly")[0]
        self.columns = _shape_boxes(drawing.layout, cell, "Metal1")
        self.width = self.activ.right - self.activ.left
        self.pitch = pdk.grid(self.width + DEVICE_GAP)
        self.top = max(self.activ.top, self.poly.top)

        # S on both sides of the drain tracks, so that D1 and D2 have the same neighbours
        y = self.top + 0.45
        self.above = []
        for net in ("S", "D1", "D2", "S", "B"):
            self.above.append((net, (y, y + TRACK)))
            y += TRACK + TRACK_SPACE

        self.contact_y = self.activ.bottom - 0.38
        y = self.contact_y - 0.45
        # a B track above G1 gives G1 and G2 the same neighbours as well
        self.below = []
        for net in ("B", "G1", "G2"):
            self.below.append((net, (y - TRACK, y)))
            y -= TRACK + TRACK_SPACE
        self.tap_top = self.below[-1][1][0] - 0.45
        self.tap_bottom = self.tap_top - RULES["tap_width"]

    def draw(self, drawing, roles, flip):
        """Devices, columns, gate contacts and via landings; returns the signal span and the y map."""
        centre = (self.tap_top + self.tap_bottom) / 2

        def at(y):
            return 2 * centre - y if flip else y

        nets = {"A": ("D1", "G1"), "B": ("D2", "G2")}
        activ = self.activ
        column_nets = []
        gates = []
        for slot, role in enumerate(roles):
            x = slot * self.pitch
            mirror = slot % 2 == 1
            drawing.place(self.device, x + (self.width if mirror else 0) - activ.left,
                          2 * centre if flip else 0, mirror=mirror, flip=flip)
            placed = []
            for column in self.columns:
                left = x + (self.width - (column.right - activ.left) if mirror else column.left - activ.left)
                placed.append((left, left + column.width(), column.bottom))
            placed.sort()
            centre_x = self.poly.center().x - activ.left
            gate_x = x + (self.width - centre_x if mirror else centre_x)
            if role == "dummy":
                column_nets += [("B", c) for c in placed]
                gates.append(("B", gate_x))
            else:
                # source on the left of an unmirrored device, so the row is mirror-symmetric
                source, drain = (placed[1], placed[0]) if mirror else (placed[0], placed[1])
                column_nets += [("S", source), (nets[role][0], drain)]
                gates.append((nets[role][1], gate_x))

        signal_top = self.above[-2][1][1]
        for net, (left, right, bottom) in column_nets:
            top = self.above[-1][1][1] if net == "B" else signal_top
            drawing.box("Metal1", left, at(bottom), right, at(top))
            for track_net, span in self.above:
                if track_net == net:
                    via1(drawing, (left + right) / 2, at(sum(span) / 2))

        gate_width = self.poly.width()
        stub = RULES["cont_size"] / 2 + RULES["m1_endcap"]
        for net, x in gates:
            drawing.box("GatPoly", x - gate_width / 2, at(self.contact_y), x + gate_width / 2, at(activ.bottom))
            poly_contact(drawing, x, at(self.contact_y), gate_width)
            bottom = centre if net == "B" else self.below[-1][1][0]
            drawing.box("Metal1", x - stub, at(bottom), x + stub, at(self.contact_y))
            for track_net, span in self.below:
                if track_net == net:
                    via1(drawing, x, at(sum(span) / 2))

        signal = [c for net, c in column_nets if net != "B"]
        return min(c[0] for c in signal) - 0.2, max(c[1] for c in signal) + 0.2, at

    def tracks(self, at):
        """Every Metal2 track of the row as (net, (bottom, top)), in the placed frame."""
        return [(net, tuple(sorted((at(bottom), at(top))))) for net, (bottom, top) in self.above + self.below]


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    row = _Row(drawing, params)
    patterns = row_patterns(params)
    drawn = [row.draw(drawing, roles, flip=index == 1) for index, roles in enumerate(patterns)]
    tracks = [row.tracks(at) for _, _, at in drawn]
    signal_left, signal_right = drawn[0][0], drawn[0][1]

    # bulk tie: shared tap row and Metal1 straps out to every B track
    strap = 0.30
    inset = 0.21
    row_left = -0.3 - strap
    row_right = len(patterns[0]) * row.pitch - DEVICE_GAP + 0.3 + strap
    tap = drawing.pcell("ptap1" if params.type == "n" else "ntap1",
                        w=f"{pdk.grid(row_right - row_left + 2 * inset)}u", l=f"{RULES['tap_width']}u")
    drawing.place(tap, row_left - inset, row.tap_bottom)
    bulk = [span for track in tracks for net, span in track if net == "B"]
    b_top = max(top for _, top in bulk)
    b_bottom = min(bottom for bottom, _ in bulk) if len(tracks) == 2 else row.tap_bottom + 0.03
    for left in (row_left, row_right - strap):
        drawing.box("Metal1", left, b_bottom, left + strap, b_top)
        for span in bulk:
            via1(drawing, left + strap / 2, sum(span) / 2)
    if params.type == "p":
        top = row.top + 0.31
        bottom = row.tap_top + row.tap_bottom - top if len(tracks) == 2 else row.tap_bottom - 0.24
        drawing.box("NWell", row_left - inset - 0.24, bottom, row_right + inset + 0.24, top)

    # two rows: Metal3 risers at both ends join each net's upper and lower track
    if len(tracks) == 2:
        nets = ("D1", "D2", "S", "G1", "G2")
        riser = 0.30
        riser_pitch = riser + 0.30
        end = RULES["via2_size"] / 2 + RULES["via2_in_metal_end"]
        signal_left = row_left - 0.5 - len(nets) * riser_pitch
        signal_right = row_right + 0.5 + len(nets) * riser_pitch
        for index, net in enumerate(nets):
            offset = 0.5 + (index + 0.5) * riser_pitch
            centres = [sum(_span(track, net)) / 2 for track in tracks]
            for x in (row_left - offset, row_right + offset):
                drawing.box("Metal3", x - riser / 2, min(centres) - end, x + riser / 2, max(centres) + end)
                for y in centres:
                    via2(drawing, x, y)

    # Metal2 tracks, with one pin a net on the first row's tracks
    pinned = set()
    for track in tracks:
        for net, (bottom, top) in track:
            left, right = (row_left, row_right) if net == "B" else (signal_left, signal_right)
            drawing.box("Metal2", left, bottom, right, top)
            if net not in pinned:
                drawing.pin("Metal2", net, left, bottom, right, top)
                pinned.add(net)
    return drawing


def _span(track, net):
    return next(span for track_net, span in track if track_net == net)


def build(params, out_dir):
    """Netlist and layout of one pair, written only when both succeed."""
    module = netlist(params)
    drawing = layout(params)
    return common.write_views(params.name, common.spice(module), drawing, out_dir)


def centroid_groups(params):
    """Side A and side B, by drain and by gate, share one centroid."""
    return [common.Grouping("D", ("D1", "D2")), common.Grouping("G", ("G1", "G2"))]
