"""Common-centroid differential pair with end dummies, schematic and layout."""

from dataclasses import dataclass

from dhara import pdk
from dhara.cells import common, row
from dhara.cells.row import BULK, RING_KIND, Row
from dhara.layout import Drawing

PORTS = ("D1", "D2", "G1", "G2", "S", "B")

ABOVE = ("S", "D1", "D2", "S", BULK)
BELOW = (BULK, "G1", "G2", BULK)
SIDES = {"A": ("D1", "G1"), "B": ("D2", "G2")}


@dataclass(frozen=True)
class DiffPairParams:
    type: str = "n"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 4
    rows: int = 1
    kit: str = pdk.KIT

    def check(self):
        common.check_fingers(self, minimum=2, even=True)
        if isinstance(self.rows, bool) or self.rows not in (1, 2):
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
    return common.row_module(params, PORTS, [role for row in row_patterns(params) for role in row], SIDES)


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    devices = Row(drawing, params.type, params.w, params.l, ABOVE, BELOW)
    patterns = row_patterns(params)
    # sources to the dummies, so that every drain column of either side faces one of the other side
    drawn = [devices.draw(drawing, roles, SIDES, flip=index == 1, sources_out=True)
             for index, roles in enumerate(patterns)]
    tracks = [devices.tracks(at) for _, _, at in drawn]
    signal_left, signal_right = drawn[0][0], drawn[0][1]
    row_left, row_right = devices.bulk_span(len(patterns[0]))

    # two rows: Metal3 risers at both ends join each net's upper and lower track
    if len(tracks) == 2:
        nets = ("D1", "D2", "S", "G1", "G2")
        riser_pitch = row.RISER + 0.30
        signal_left = row_left - 0.5 - len(nets) * riser_pitch
        signal_right = row_right + 0.5 + len(nets) * riser_pitch
        for index, net in enumerate(nets):
            offset = 0.5 + (index + 0.5) * riser_pitch
            centres = [sum(_span(track, net)) / 2 for track in tracks]
            for x in (row_left - offset, row_right + offset):
                row.riser(drawing, x, centres)

    return row.finish(drawing, params.type, tracks, (row_left, row_right), (signal_left, signal_right))


def _span(track, net):
    return next(span for track_net, span in track if track_net == net)


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)


def centroid_groups(params):
    """Side A and side B, by drain and by gate, share one centroid."""
    return [common.Grouping("D", ("D1", "D2")), common.Grouping("G", ("G1", "G2"))]


def rings(params):
    """The bulk ring around every device of the pair, dummies included."""
    devices = sum(len(roles) for roles in row_patterns(params))
    return [common.Ring(RING_KIND[params.type], BULK, devices)]
