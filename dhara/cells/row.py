"""One row of single-finger transistors with Metal2 drain tracks above and gate tracks below."""

import klayout.db as db

from dhara import pdk
from dhara.cells import guardring
from dhara.layout import poly_contact, via1, via2
from dhara.pdk import RULES

TRACK = 0.40
TRACK_SPACE = 0.35
DEVICE_GAP = 0.35
BULK = "B"
RING = 0.50
RING_KIND = {"n": "p", "p": "n"}
RISER = 0.30


def shape_boxes(layout, cell, layer):
    spec = pdk.LAYERS[layer]
    index = layout.find_layer(spec.number, spec.drawing)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


class Row:
    """Geometry of one device row in its own frame.

    above and below list the nets of the Metal2 tracks over the drains and under the gates,
    from the devices outwards. A dummy has every terminal on the bulk net, B unless given. A
    row with bulk=None has neither a bulk track nor dummies, so B can be a signal there."""

    def __init__(self, drawing, kind, width, length, above, below, bulk=BULK):
        self.bulk = bulk
        self.device = drawing.pcell(pdk.PCELLS[kind], w=f"{width}u", l=f"{length}u", ng="1")
        cell = drawing.layout.cell(self.device)
        self.activ = shape_boxes(drawing.layout, cell, "Activ")[0]
        self.poly = shape_boxes(drawing.layout, cell, "GatPoly")[0]
        self.columns = shape_boxes(drawing.layout, cell, "Metal1")
        self.width = self.activ.right - self.activ.left
        self.pitch = pdk.grid(self.width + DEVICE_GAP)
        self.top = max(self.activ.top, self.poly.top)

        y = self.top + 0.45
        self.above = []
        for net in above:
            self.above.append((net, (y, y + TRACK)))
            y += TRACK + TRACK_SPACE

        self.contact_y = self.activ.bottom - 0.38
        y = self.contact_y - 0.45
        self.below = []
        for net in below:
            self.below.append((net, (y - TRACK, y)))
            y -= TRACK + TRACK_SPACE

        # a second row is flipped about this line, so that the two rows face each other at the gates
        self.axis = pdk.grid(self.below[-1][1][0] - 0.25)

    def draw(self, drawing, roles, nets, flip=False, origin=(0.0, 0.0), sources_out=False):
        """Devices, columns, gate contacts and via landings.

        nets maps each role but "dummy" to its (drain, gate) nets, or (drain, gate, source) where
        the source is not S. The row frame is moved by origin after any flip. With sources_out the
        devices next to the end dummies turn their source column to them. Returns the x span of
        the signal columns and the map from the row frame to the placed frame."""
        shift_x, shift_y = origin

        def at(y):
            return (2 * self.axis - y if flip else y) + shift_y

        activ = self.activ
        column_nets = []
        gates = []
        for slot, role in enumerate(roles):
            x = slot * self.pitch + shift_x
            mirror = slot % 2 == (0 if sources_out else 1)
            drawing.place(self.device, x + (self.width if mirror else 0) - activ.left,
                          at(0), mirror=mirror, flip=flip)
            placed = []
            for column in self.columns:
                left = x + (self.width - (column.right - activ.left) if mirror else column.left - activ.left)
                placed.append((left, left + column.width(), column.bottom))
            placed.sort()
            centre_x = self.poly.center().x - activ.left
            gate_x = x + (self.width - centre_x if mirror else centre_x)
            if role == "dummy":
                column_nets += [(self.bulk, c) for c in placed]
                gates.append((self.bulk, gate_x))
            else:
                # source on the left of an unmirrored device, so the row is mirror-symmetric
                source, drain = (placed[1], placed[0]) if mirror else (placed[0], placed[1])
                source_net = nets[role][2] if len(nets[role]) > 2 else "S"
                column_nets += [(source_net, source), (nets[role][0], drain)]
                gates.append((nets[role][1], gate_x))

        signal_top = max(top for net, (bottom, top) in self.above if net != self.bulk)
        for net, (left, right, bottom) in column_nets:
            top = self.above[-1][1][1] if net == self.bulk else signal_top
            drawing.box("Metal1", left, at(bottom), right, at(top))
            for track_net, span in self.above:
                if track_net == net:
                    via1(drawing, (left + right) / 2, at(sum(span) / 2))

        gate_width = self.poly.width()
        stub = RULES["cont_size"] / 2 + RULES["m1_endcap"]
        for net, x in gates:
            drawing.box("GatPoly", x - gate_width / 2, at(self.contact_y), x + gate_width / 2, at(activ.bottom))
            poly_contact(drawing, x, at(self.contact_y), gate_width)
            drawing.box("Metal1", x - stub, at(self.below[-1][1][0]), x + stub, at(self.contact_y))
            for track_net, span in self.below:
                if track_net == net:
                    via1(drawing, x, at(sum(span) / 2))

        signal = [c for net, c in column_nets if net != self.bulk]
        return min(c[0] for c in signal) - 0.2, max(c[1] for c in signal) + 0.2, at

    def tracks(self, at):
        """Every Metal2 track of the row as (net, (bottom, top)), in the placed frame."""
        return [(net, tuple(sorted((at(bottom), at(top))))) for net, (bottom, top) in self.above + self.below]

    def bulk_span(self, slots):
        """x span of the bulk tracks over a row of this many slots."""
        return -0.3, slots * self.pitch - DEVICE_GAP + 0.3


def riser(drawing, x, centres):
    """Metal3 riser at x joining the Metal2 tracks centred at centres."""
    end = RULES["via2_size"] / 2 + RULES["via2_in_metal_end"]
    drawing.box("Metal3", x - RISER / 2, min(centres) - end, x + RISER / 2, max(centres) + end)
    for y in centres:
        via2(drawing, x, y)


def finish(drawing, kind, rows, row_span, signal_span):
    """Metal2 tracks of every row, the bulk guard ring, and one pin a net on the first row's tracks.

    rows holds each row's tracks as from Row.tracks; the bulk tracks span row_span and the
    others signal_span."""
    for tracks in rows:
        for net, (bottom, top) in tracks:
            if net != BULK:
                drawing.box("Metal2", signal_span[0], bottom, signal_span[1], top)

    bulk = [span for tracks in rows for net, span in tracks if net == BULK]
    guardring.surround(drawing, RING_KIND[kind], RING, bulk)

    pinned = set()
    for net, (bottom, top) in rows[0]:
        if net not in pinned:
            left, right = row_span if net == BULK else signal_span
            drawing.pin("Metal2", net, left, bottom, right, top)
            pinned.add(net)
    return drawing
