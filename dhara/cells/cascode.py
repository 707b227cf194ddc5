"""Matched pair of transistors on one gate, each side with its own source and drain, interdigitated ABBA with end dummies."""

from dataclasses import dataclass

from dhara import pdk
from dhara.cells import common, row
from dhara.cells.row import BULK, RING_KIND, Row
from dhara.layout import Drawing

PORTS = ("D1", "D2", "S1", "S2", "G", "B")

ABOVE = ("S1", "S2", BULK, "D1", "D2", BULK)
BELOW = (BULK, "G")
SIDES = {"A": ("D1", "G", "S1"), "B": ("D2", "G", "S2")}


@dataclass(frozen=True)
class CascodeParams:
    type: str = "n"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 2
    kit: str = pdk.KIT

    def check(self):
        common.check_fingers(self, minimum=2, even=True)

    @property
    def name(self):
        return f"cpair_{self.type}_w{common.token(self.w)}_l{common.token(self.l)}_f{self.fingers}"


def pattern(fingers):
    """ABBA repeated, fingers of each side, with a dummy at each end."""
    return ["dummy"] + ["A", "B", "B", "A"] * (fingers // 2) + ["dummy"]


def netlist(params):
    params.check()
    return common.row_module(params, PORTS, pattern(params.fingers), SIDES)


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    devices = Row(drawing, params.type, params.w, params.l, ABOVE, BELOW)
    roles = pattern(params.fingers)
    left, right, at = devices.draw(drawing, roles, SIDES, sources_out=True)
    return row.finish(drawing, params.type, [devices.tracks(at)], devices.bulk_span(len(roles)), (left, right))


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)


def centroid_groups(params):
    """Side A and side B, by drain, share one centroid."""
    return [common.Grouping("D", ("D1", "D2"))]


def rings(params):
    return [common.Ring(RING_KIND[params.type], BULK, len(pattern(params.fingers)))]
