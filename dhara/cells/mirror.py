"""Interdigitated current mirror with end dummies, inside its guard ring."""

from dataclasses import dataclass

from dhara import pdk
from dhara.cells import common, row
from dhara.cells.row import BULK, RING_KIND, Row
from dhara.layout import Drawing

UNITS_MAX = 64


@dataclass(frozen=True)
class MirrorParams:
    type: str = "n"
    w: float = 2.0
    l: float = 1.0
    ratios: tuple = (1, 1)
    kit: str = pdk.KIT

    def __post_init__(self):
        if isinstance(self.ratios, list):
            object.__setattr__(self, "ratios", tuple(self.ratios))

    def check(self):
        common.check_kit(self.kit)
        common.check_type(self.type)
        common.check_mos_size(self.w, self.l)
        if not isinstance(self.ratios, tuple) or len(self.ratios) < 2:
            raise pdk.ParameterError(f"ratios: need the input and at least one output, got {self.ratios!r}")
        for count in self.ratios:
            common.check_count("ratios", count)
        if sum(units(self.ratios)) > UNITS_MAX:
            raise pdk.ParameterError(
                f"ratios: {sum(units(self.ratios))} unit devices in one row, more than {UNITS_MAX}")

    @property
    def name(self):
        ratio = "to".join(str(count) for count in self.ratios)
        return f"mirror_{self.type}_w{common.token(self.w)}_l{common.token(self.l)}_{ratio}"

    @property
    def ports(self):
        return ("IN", *outputs(self.ratios), "S", "B")


def outputs(ratios):
    return [f"OUT{index}" for index in range(1, len(ratios))]


def units(ratios):
    """Unit devices of each branch, doubled where more than one count is odd."""
    return common.doubled(ratios)


def pattern(ratios):
    """Device order along the row: mirror-symmetric about its centre, with a dummy at each end."""
    return ["dummy"] + common.symmetric(["IN", *outputs(ratios)], units(ratios)) + ["dummy"]


def netlist(params):
    params.check()
    drains = ["IN", *outputs(params.ratios)]
    return common.row_module(params, params.ports, pattern(params.ratios), {net: (net, "IN") for net in drains},
                             lambda role, index: f"m{'dum' if role == 'dummy' else role.lower()}_{index}")


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    drains = ["IN", *outputs(params.ratios)]
    devices = Row(drawing, params.type, params.w, params.l, ("S", *drains, "S", BULK), (BULK, "IN"))
    roles = pattern(params.ratios)
    _, _, at = devices.draw(drawing, roles, {name: (name, "IN") for name in drains})
    tracks = devices.tracks(at)
    row_left, row_right = devices.bulk_span(len(roles))

    # diode: Metal3 risers at both ends join the IN drain track to the IN gate track
    centres = [sum(span) / 2 for net, span in tracks if net == "IN"]
    offset = 0.5 + row.RISER
    for x in (row_left - offset, row_right + offset):
        row.riser(drawing, x, centres)
    signal_left = row_left - offset - row.RISER
    signal_right = row_right + offset + row.RISER

    return row.finish(drawing, params.type, [tracks], (row_left, row_right), (signal_left, signal_right))


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)


def rings(params):
    """The bulk ring around every device of the mirror, dummies included."""
    return [common.Ring(RING_KIND[params.type], BULK, len(pattern(params.ratios)))]


def centroid_groups(params):
    """Every branch, by drain, shares the centroid of the row."""
    return [common.Grouping("D", ("IN", *outputs(params.ratios)))]
