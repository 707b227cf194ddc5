"""One group of identical transistors in parallel, in a row with end dummies inside its guard ring."""

from dataclasses import dataclass

from dhara import pdk
from dhara.cells import common, row
from dhara.cells.row import BULK, RING_KIND, Row
from dhara.layout import Drawing

PORTS = ("D", "G", "S", "B")
NETS = {"D": ("D", "G")}
FINGERS_MAX = 64


@dataclass(frozen=True)
class FingersParams:
    type: str = "n"
    w: float = 2.0
    l: float = 1.0
    fingers: int = 1
    kit: str = pdk.KIT

    def check(self):
        common.check_fingers(self)
        if self.fingers > FINGERS_MAX:
            raise pdk.ParameterError(f"fingers: {self.fingers} in one row, more than {FINGERS_MAX}")

    @property
    def name(self):
        return f"fets_{self.type}_w{common.token(self.w)}_l{common.token(self.l)}_f{self.fingers}"


def pattern(fingers):
    return ["dummy"] + ["D"] * fingers + ["dummy"]


def netlist(params):
    params.check()
    return common.row_module(params, PORTS, pattern(params.fingers), NETS,
                             lambda role, index: f"{'mdum' if role == 'dummy' else 'm'}{index}")


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    devices = Row(drawing, params.type, params.w, params.l, ("S", "D", BULK), (BULK, "G"))
    roles = pattern(params.fingers)
    left, right, at = devices.draw(drawing, roles, NETS)
    return row.finish(drawing, params.type, [devices.tracks(at)], devices.bulk_span(len(roles)), (left, right))


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)


def rings(params):
    return [common.Ring(RING_KIND[params.type], BULK, len(pattern(params.fingers)))]
