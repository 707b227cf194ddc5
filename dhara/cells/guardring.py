"""Closed substrate (ptap) and n-well (ntap) guard rings."""

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from dhara import pdk
from dhara.cells import common
from dhara.layout import Drawing, via1
from dhara.pdk import RULES

KINDS = ("p", "n")
RING_MIN = 0.30
INNER_MIN = 0.60
CONT_SPACE = 0.20
PSD_OVER_TAP = 0.03

TAP_DEVICES = pdk.TAP_DEVICES


@dataclass(frozen=True)
class GuardRingParams:
    type: str = "p"
    width: float = 5.0
    height: float = 5.0
    ring: float = 0.5
    kit: str = pdk.KIT

    def check(self):
        common.check_kit(self.kit)
        if self.type not in KINDS:
            raise pdk.ParameterError(f"type: must be 'p' (substrate) or 'n' (n-well), got {self.type!r}")
        for name in ("width", "height"):
            value = getattr(self, name)
            common.check_length(name, value)
            if not value >= INNER_MIN:
                raise pdk.ParameterError(f"{name}: inner box side must be at least {INNER_MIN} um, got {value!r}")
            common.check_on_grid(name, value)
        common.check_length("ring", self.ring)
        if not self.ring >= RING_MIN:
            raise pdk.ParameterError(f"ring: width must be at least {RING_MIN} um, got {self.ring!r}")
        common.check_on_grid("ring", self.ring)

    @property
    def name(self):
        return (f"gring_{self.type}_w{common.token(self.width)}_h{common.token(self.height)}"
                f"_r{common.token(self.ring)}")


def _contacts(drawing, left, bottom, right, top, margin_x, margin_y):
    """Contact array centred in a box, kept margin_x and margin_y from its edges."""
    size = RULES["cont_size"]
    pitch = size + CONT_SPACE

    def positions(low, high, margin):
        span = high - low - 2 * margin
        count = int((span + CONT_SPACE) / pitch + 1e-9)
        start = low + (high - low - (count * pitch - CONT_SPACE)) / 2
        return [pdk.grid(start + index * pitch) for index in range(count)]

    for x in positions(left, right, margin_x):
        for y in positions(bottom, top, margin_y):
            drawing.box("Cont", x, y, x + size, y + size)


def draw(drawing, kind, inner, ring, net=None, tap=False):
    """Ring of tap, contacts and Metal1 around the box inner (a DBox in um); returns the outer box.

    With tap the ring also carries the kit's marker of one ptap1 or ntap1 device."""
    if kind not in KINDS:
        raise pdk.ParameterError(f"type: must be 'p' or 'n', got {kind!r}")
    inner = db.DBox(pdk.grid(inner.left), pdk.grid(inner.bottom), pdk.grid(inner.right), pdk.grid(inner.top))
    outer = inner.enlarged(ring, ring)
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        drawing.box("Activ", *side)
        drawing.box("Metal1", *side)

    # the side contacts stop short of the corners, which the top and bottom arrays fill
    enclosure = RULES["cont_in_activ"]
    for index, side in enumerate(sides):
        _contacts(drawing, *side, enclosure, enclosure if index < 2 else CONT_SPACE)

    if kind == "p":
        implant = outer.enlarged(PSD_OVER_TAP, PSD_OVER_TAP)
        hole = inner.enlarged(-PSD_OVER_TAP, -PSD_OVER_TAP)
        drawing.box("pSD", implant.left, implant.bottom, implant.right, hole.bottom)
        drawing.box("pSD", implant.left, hole.top, implant.right, implant.top)
        drawing.box("pSD", implant.left, hole.bottom, hole.left, hole.top)
        drawing.box("pSD", hole.right, hole.bottom, implant.right, hole.top)
    else:
        well = outer.enlarged(RULES["nwell_over_ntap"], RULES["nwell_over_ntap"])
        drawing.box("NWell", well.left, well.bottom, well.right, well.top)

    # tap device marker
    if tap:
        if kind == "p":
            for side in sides:
                drawing.box("Substrate", *side)
        label = TAP_DEVICES[kind][1]
        drawing.label("TEXT", label, (outer.left + outer.right) / 2, (outer.bottom + inner.bottom) / 2, "drawing")

    if net is not None:
        drawing.pin("Metal1", net, outer.left, outer.bottom, outer.right, inner.bottom)
    return outer


def tap_size(params):
    """Area (um2) and perimeter (um) of the ring's tap, the outer and inner edges together."""
    width, height, ring = params.width, params.height, params.ring
    outer_width, outer_height = width + 2 * ring, height + 2 * ring
    area = outer_width * outer_height - width * height
    return round(area, 6), round(2 * (outer_width + outer_height + width + height), 6)


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def tap_line(params):
    """The ring's kit tap device as a SPICE line.

    It is an R line with the model name, which is the form that the kit's xschem writes for LVS and
    that the kit's KLayout deck reads. Hdl21 can only write an X line for an external module, and
    the deck reads that as a call of an undefined subcircuit. ngspice can't simulate this line."""
    model, terminal = TAP_DEVICES[params.type]
    area, perimeter = tap_size(params)
    return f"Rtap B {terminal} {model} A={_number(area)}p P={_number(perimeter)}u"


def netlist(params):
    params.check()
    module = h.Module(name=params.name)
    module.add(h.Inout(name="B"))
    return module


def spice(params):
    return common.spice(netlist(params), [tap_line(params)])


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    draw(drawing, params.type, db.DBox(0, 0, params.width, params.height), params.ring, net="B", tap=True)
    return drawing


def build(params, out_dir):
    text = spice(params)
    return common.write_views(params.name, text, layout(params), out_dir)


def rings(params):
    return [common.Ring(params.type, "B", 0, tap=True)]


CLEARANCE = 0.40


def surround(drawing, kind, ring, bulk_tracks):
    """Ring around everything drawn so far; each bulk Metal2 track (bottom, top) is run out to both sides and dropped onto it."""
    inner = drawing.cell.dbbox().enlarged(CLEARANCE, CLEARANCE)
    outer = draw(drawing, kind, inner, ring)
    left = pdk.grid((outer.left + inner.left) / 2)
    right = pdk.grid((inner.right + outer.right) / 2)
    for bottom, top in bulk_tracks:
        drawing.box("Metal2", left, bottom, right, top)
        for x in (left, right):
            via1(drawing, x, (bottom + top) / 2)
    return outer
