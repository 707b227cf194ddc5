"""CMOS transmission gate, with half-size charge-injection dummies on both terminals or none."""

import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from dhara import pdk
from dhara.cells import common, guardring, row
from dhara.cells.row import Row
from dhara.layout import Drawing, via1
from dhara.pdk import RULES

PORTS = ("A", "B", "CK", "CKB", "VDD", "VSS")
FINGER_MAX = 5.0
FINGERS_MAX = 64

TERMINALS = ("A", "B")
CLOCKS = ("CK", "CKB")
SHIELDS = {"n": "VSS", "p": "VDD"}
RING_GAP = 0.60
RISER_PITCH = 1.20
CLOCK_PITCH = 0.70
CLOCK_CLEARANCE = 1.00

# per device type: gate of the main device, gate of the dummies, bulk
GATES = {"n": ("CK", "CKB", "VSS"), "p": ("CKB", "CK", "VDD")}


@dataclass(frozen=True)
class SwitchParams:
    wn: float = 36.0
    wp: float = 72.0
    l: float = 0.13
    dummies: bool = True
    kit: str = pdk.KIT

    def check(self):
        common.check_kit(self.kit)
        if not isinstance(self.dummies, bool):
            raise pdk.ParameterError(f"dummies: must be true or false, got {self.dummies!r}")
        for name in ("wn", "wp"):
            width = getattr(self, name)
            if not isinstance(width, (int, float)) or isinstance(width, bool):
                raise pdk.ParameterError(f"{name}: must be a width in um, got {width!r}")
            smallest = 2 * RULES["finger_width_min"]
            if not width >= smallest:
                raise pdk.ParameterError(
                    f"{name}: {width} um is below the minimum {smallest:g} um, two fingers of the kit"
                    f" minimum {RULES['finger_width_min']} um")
            common.check_on_grid(name, width)
            split(name, width)
        if not isinstance(self.l, (int, float)) or isinstance(self.l, bool):
            raise pdk.ParameterError(f"l: must be a length in um, got {self.l!r}")
        if not self.l >= RULES["gate_length_min"]:
            raise pdk.ParameterError(
                f"l: length {self.l} um is below the kit minimum {RULES['gate_length_min']} um")
        common.check_on_grid("l", self.l)

    @property
    def name(self):
        suffix = "" if self.dummies else "_nodummy"
        return f"switch_wn{common.token(self.wn)}_wp{common.token(self.wp)}_l{common.token(self.l)}{suffix}"

    def fingers(self, kind):
        """(count, finger width) of the main device of one type."""
        return split(f"w{kind}", getattr(self, f"w{kind}"))


def split(name, width):
    """Fewest even number of equal fingers, each at most FINGER_MAX and on the 10 nm grid."""
    for count in range(2, FINGERS_MAX + 1, 2):
        finger = width / count
        if finger > FINGER_MAX + 1e-9:
            continue
        if finger < RULES["finger_width_min"] - 1e-9:
            break
        steps = finger / 0.01
        if abs(steps - round(steps)) < 1e-6:
            return count, round(round(steps) * 0.01, 2)
    raise pdk.ParameterError(
        f"{name}: {width} um does not split into an even number of up to {FINGERS_MAX} equal fingers"
        f" of {RULES['finger_width_min']} to {FINGER_MAX:g} um on the 10 nm grid; {nearest(width)}")


def buildable(steps):
    """Whether a width of this many 10 nm steps splits into an even number of allowed fingers."""
    smallest = round(RULES["finger_width_min"] / 0.01)
    largest = round(FINGER_MAX / 0.01)
    return any(steps % count == 0 and smallest <= steps // count <= largest
               for count in range(2, FINGERS_MAX + 1, 2))


def nearest(width):
    """The buildable widths next to width, below and above it, in words."""
    smallest = 2 * round(RULES["finger_width_min"] / 0.01)
    largest = FINGERS_MAX * round(FINGER_MAX / 0.01)
    steps = width / 0.01
    below = next((n for n in range(min(math.ceil(steps - 1e-6) - 1, largest), smallest - 1, -1) if buildable(n)),
                 None)
    above = next((n for n in range(max(math.floor(steps + 1e-6) + 1, smallest), largest + 1) if buildable(n)),
                 None)
    if below is None:
        return f"the smallest buildable width is {above * 0.01:.2f} um"
    if above is None:
        return f"the largest buildable width is {below * 0.01:.2f} um"
    return f"nearest buildable widths {below * 0.01:.2f} and {above * 0.01:.2f} um"


def devices(params, kind):
    """Every finger of one type as (role, source, drain, gate), in row order.

    With dummies the A-side dummies come first and the B-side dummies last, each taking half of
    the main device's finger count. The main fingers alternate their source side so that the row
    reads A B A B and maps onto itself, with A and B swapped, when reflected about its centre."""
    count, _ = params.fingers(kind)
    main, dummy, _ = GATES[kind]
    side = count // 2 if params.dummies else 0
    order = [("dummy_a", "A", "A", dummy)] * side
    for index in range(count):
        slot = side + index
        order.append(("main", "A", "B", main) if slot % 2 == 0 else ("main", "B", "A", main))
    order += [("dummy_b", "B", "B", dummy)] * side
    return order


def netlist(params):
    params.check()
    module = h.Module(name=params.name)
    for port in PORTS:
        module.add(h.Inout(name=port))
    for kind in ("n", "p"):
        _, width = params.fingers(kind)
        bulk = getattr(module, GATES[kind][2])
        counts = {}
        for role, source, drain, gate in devices(params, kind):
            device = common.mos(kind, width, params.l)
            conns = dict(d=getattr(module, drain), g=getattr(module, gate), s=getattr(module, source), b=bulk)
            index = counts.get(role, 0)
            counts[role] = index + 1
            module.add(device(**conns), name=f"m{kind}_{role}_{index}")
    return module


def _length(devices, slots):
    return slots * devices.pitch - row.DEVICE_GAP


def layout(params):
    params.check()
    drawing = Drawing(params.name)
    orders = {kind: devices(params, kind) for kind in ("n", "p")}
    rows = {kind: Row(drawing, kind, params.fingers(kind)[1], params.l, TERMINALS, (SHIELDS[kind], *CLOCKS),
                      bulk=None)
            for kind in orders}
    centre = max(_length(rows[kind], len(orders[kind])) for kind in orders) / 2

    # NMOS row with its gates down, PMOS row flipped above it, so the A and B tracks face each other
    spacing = 2 * (guardring.CLEARANCE + row.RING) + RING_GAP
    pmos = rows["p"]
    pmos_shift = pdk.grid(rows["n"].above[-1][1][1] + spacing - 2 * pmos.axis + pmos.above[-1][1][1])
    placed = {}
    for kind, flip, shift in (("n", False, 0.0), ("p", True, pmos_shift)):
        nets = {slot: (drain, gate, source) for slot, (_, source, drain, gate) in enumerate(orders[kind])}
        origin = (pdk.grid(centre - _length(rows[kind], len(nets)) / 2), shift)
        left, right, at = rows[kind].draw(drawing, list(nets), nets, flip=flip, origin=origin)
        placed[kind] = (left, right, dict(rows[kind].tracks(at)))

    # Clock risers at both ends, CK inside CKB on the left and outside it on the right. The ends of
    # the A and B tracks couple to the nearer riser, and the swap gives CK and CKB the same share.
    signal_left = min(left for left, _, _ in placed.values())
    signal_right = max(right for _, right, _ in placed.values())
    inner = CLOCK_CLEARANCE + row.RISER / 2
    clock_x = {"CK": (signal_left - inner, signal_right + inner + CLOCK_PITCH),
               "CKB": (signal_left - inner - CLOCK_PITCH, signal_right + inner)}
    landing = RULES["via2_size"] / 2 + RULES["via2_in_metal_end"]

    halves = {}
    for kind in ("n", "p"):
        left, right, tracks = placed[kind]
        for net in TERMINALS:
            drawing.box("Metal2", left, tracks[net][0], right, tracks[net][1])
        for net in CLOCKS:
            drawing.box("Metal2", clock_x[net][0] - landing, tracks[net][0], clock_x[net][1] + landing, tracks[net][1])
        spans = list(tracks.values())
        halves[kind] = (min(bottom for bottom, _ in spans), max(top for _, top in spans))

    # one guard ring for each row, as wide as the cell
    extent = drawing.cell.dbbox()
    clearance = guardring.CLEARANCE
    boxes = {kind: db.DBox(extent.left, bottom, extent.right, top).enlarged(clearance, clearance)
             for kind, (bottom, top) in halves.items()}
    outers = {"n": guardring.draw(drawing, "p", boxes["n"], row.RING, net="VSS"),
              "p": guardring.draw(drawing, "n", boxes["p"], row.RING)}
    well = outers["p"]
    drawing.pin("Metal1", "VDD", well.left, well.top - row.RING, well.right, well.top)

    # The clock track next to the gates couples more to the A and B columns than the outer one
    # and sets a pedestal of its own, so a track on the ring's net is put in between.
    for kind, net in SHIELDS.items():
        bottom, top = placed[kind][2][net]
        ends = (pdk.grid(outers[kind].left + row.RING / 2), pdk.grid(outers[kind].right - row.RING / 2))
        drawing.box("Metal2", ends[0], bottom, ends[1], top)
        for x in ends:
            via1(drawing, x, (bottom + top) / 2)

    # A and B risers between the rows, alternating so that a reflection swaps A and B
    low = max(left for left, _, _ in placed.values()) + row.RISER
    high = min(right for _, right, _ in placed.values()) - row.RISER
    count = max(2, 2 * int((high - low) / (2 * RISER_PITCH)))
    middle = (low + high) / 2
    for index in range(count):
        net = TERMINALS[index % 2]
        x = pdk.grid(middle + (index - (count - 1) / 2) * RISER_PITCH)
        row.riser(drawing, x, [sum(placed[kind][2][net]) / 2 for kind in ("n", "p")])
    for net in CLOCKS:
        for x in clock_x[net]:
            row.riser(drawing, x, [sum(placed[kind][2][net]) / 2 for kind in ("n", "p")])

    # pins on the NMOS row's tracks
    left, right, tracks = placed["n"]
    for net in TERMINALS:
        drawing.pin("Metal2", net, left, tracks[net][0], right, tracks[net][1])
    for net in CLOCKS:
        drawing.pin("Metal2", net, clock_x[net][0] - landing, tracks[net][0], clock_x[net][1] + landing,
                    tracks[net][1])
    return drawing


def rings(params):
    """A ptap ring on VSS around the NMOS row and an ntap ring on VDD around the PMOS row."""
    return [common.Ring("p", "VSS", len(devices(params, "n"))),
            common.Ring("n", "VDD", len(devices(params, "p")))]


def shields(params):
    """The track on each ring's net between its row's gates and the clock tracks."""
    return [common.ShieldTrack(net, "Metal2", CLOCKS) for net in SHIELDS.values()]


def build(params, out_dir):
    return common.build(params, netlist, layout, out_dir)
