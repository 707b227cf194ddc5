"""Layout of the OTA from the project's cells, under the schematic's cell name."""

from dataclasses import dataclass

import klayout.db as db

from dhara import pdk
from dhara.cells import caparray, cascode, common, diffpair, fingers, guardring, mirror
from dhara.cells.cascode import CascodeParams
from dhara.cells.row import shape_boxes
from dhara.layout import Drawing
from dhara.ota import circuit
from dhara.pdk import RULES

# Metal3 runs vertically and Metal4 horizontally
WIRE = 0.36
PAD = 0.40
GAP = 2.5
RAIL = 3.0
RING = 1.0

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


class LayoutError(ValueError):
    """A part without the pin that the floorplan routes to."""


def _pins(layout, cell):
    """(net, metal) -> pin boxes of a cell's own labels; a label names the pin boxes under it."""
    found = {}
    for metal in METALS:
        spec = pdk.LAYERS[metal]
        index = layout.find_layer(spec.number, spec.pin)
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [shape.dbbox() for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if shape.is_text():
                point = shape.dtext.trans.disp
                under = [box for box in boxes if box.contains(db.DPoint(point.x, point.y))]
                found.setdefault((shape.text_string, metal), []).extend(under)
    return found


@dataclass
class Part:
    """A subcell placed in the block."""

    name: str
    trans: db.DTrans
    box: db.DBox
    pins: dict

    def pin(self, net, metal="Metal2"):
        boxes = self.pins.get((net, metal))
        if not boxes:
            raise LayoutError(f"{self.name} has no {net} pin on {metal}")
        return boxes[0]

    def y(self, net):
        return self.pin(net).center().y


class Block:
    """The OTA's drawing, the parts placed in it and the wiring between them."""

    def __init__(self, name):
        self.drawing = Drawing(name)
        self.parts = {}

    def add(self, key, child, x, y, rotate=False):
        """Copy a generator's drawing in without its labels, its box's lower left at (x, y)."""
        layout = self.drawing.layout
        pins = _pins(child.layout, child.cell)
        cell = layout.create_cell(child.name)
        cell.copy_tree(child.cell)
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype in (2, 25):
                for each in [cell.cell_index(), *cell.each_child_cell()]:
                    layout.cell(each).shapes(index).clear()
        rotation = db.DTrans.R90 if rotate else db.DTrans.R0
        box = db.DTrans(rotation, db.DVector()) * child.cell.dbbox()
        trans = db.DTrans(rotation, db.DVector(pdk.grid(x - box.left), pdk.grid(y - box.bottom)))
        self.drawing.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = {pin: [trans * box_ for box_ in boxes] for pin, boxes in pins.items()}
        self.parts[key] = Part(key, trans, trans * child.cell.dbbox(), placed)
        return self.parts[key]

    def box(self, layer, x1, y1, x2, y2):
        return self.drawing.box(layer, x1, y1, x2, y2)

    def vertical(self, x, y1, y2, width=WIRE, layer="Metal3"):
        low, high = sorted((y1, y2))
        self.box(layer, x - width / 2, low - PAD / 2, x + width / 2, high + PAD / 2)

    def horizontal(self, y, x1, x2, width=WIRE, layer="Metal4"):
        low, high = sorted((x1, x2))
        self.box(layer, low - PAD / 2, y - width / 2, high + PAD / 2, y + width / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at (x, y), each metal between with its pad."""
        first, last = METALS.index(low), METALS.index(high)
        for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
            via = VIAS[lower]
            if via == "TopVia1":
                size = RULES["topvia1_size"]
                below, above = size / 2 + RULES["topvia1_in_m5"], size / 2 + RULES["topvia1_in_tm1"]
            else:
                size = 0.19
                below = above = PAD / 2
            self.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(lower, x - below, y - below, x + below, y + below)
            self.box(upper, x - above, y - above, x + above, y + above)

    def riser(self, x, low, high):
        """Metal3 at x joining the Metal2 tracks at heights low and high."""
        self.vertical(x, low, high)
        self.stack(x, low, "Metal2", "Metal3")
        self.stack(x, high, "Metal2", "Metal3")

    def label(self, metal, net, x, y):
        self.drawing.label(metal, net, x, y, "text")


def subcells(params):
    """The generator's drawing of every part, by its role in the OTA."""
    drawings = {
        "pair": diffpair.layout(params.pair),
        "cascode": cascode.layout(circuit.group(params.cascode, CascodeParams)),
        "load": mirror.layout(params.load),
        "bias": mirror.layout(params.bias),
        "source": mirror.layout(params.shift_source),
        "cc": caparray.layout(params.cc),
    }
    for key in ("driver", "shift", "decap"):
        drawings[key] = fingers.layout(circuit.group(getattr(params, key)))
    rz = Drawing(f"rppd_w{common.token(params.rz_w)}_l{common.token(params.rz_l)}")
    variant = rz.pcell("rppd", w=f"{params.rz_w}u", l=f"{params.rz_l}u", b="0")
    rz.place(variant, 0, 0)
    drawings["rz"] = rz
    return drawings


def _pin_offset(drawing, net, metal="Metal2"):
    """A pin's centre from the lower left corner of the drawing's box."""
    boxes = _pins(drawing.layout, drawing.cell).get((net, metal))
    if not boxes:
        raise LayoutError(f"{drawing.name} has no {net} pin on {metal}")
    return boxes[0].center() - drawing.cell.dbbox().p1


def _width(drawing):
    return drawing.cell.dbbox().width()


def floorplan(params):
    """Place every part; returns the block."""
    cells = subcells(params)
    block = Block(params.name)

    # bias row at the bottom, with the VSS rail and OUT's exit above it
    bias = block.add("bias", cells["bias"], 0, 0)
    block.rail_vss = bias.box.top + GAP + RAIL / 2
    block.out_exit = block.rail_vss + RAIL / 2 + GAP
    base = block.out_exit + GAP

    # left column, every track centred on one x
    column = max(_width(cells[key]) for key in ("shift", "decap", "source"))
    block.xl = column / 2
    shift = block.add("shift", cells["shift"], block.xl - _pin_offset(cells["shift"], "S").x, base)
    decap = block.add("decap", cells["decap"], block.xl - _pin_offset(cells["decap"], "S").x, shift.box.top + GAP)
    block.add("source", cells["source"], block.xl - _pin_offset(cells["source"], "IN").x, decap.box.top + GAP)

    # first stage about the pair's axis
    left = column + 4 * GAP
    pair = block.add("pair", cells["pair"], left, base)
    block.xc = pair.box.center().x
    cascodes = block.add("cascode", cells["cascode"], block.xc - _width(cells["cascode"]) / 2, pair.box.top + GAP)
    load = block.add("load", cells["load"], block.xc - _width(cells["load"]) / 2, cascodes.box.top + GAP)

    # second stage with its gate track level with the load's output, Rz under its right end, Cc beside it
    right = max(pair.box.right, load.box.right) + 3 * GAP
    driver = block.add("driver", cells["driver"], right, load.y("OUT1") - _pin_offset(cells["driver"], "G").y)
    length = cells["rz"].cell.dbbox().height()
    thick = cells["rz"].cell.dbbox().width()
    block.add("rz", cells["rz"], driver.box.right + 2 * GAP - length, driver.box.bottom - GAP - thick, rotate=True)
    block.add("cc", cells["cc"], driver.box.right + 3 * GAP, base)
    return block


def _rz_contacts(block, cells):
    """Placed centres of Rz's two Metal1 contacts, the left one first."""
    part = block.parts["rz"]
    boxes = shape_boxes(cells["rz"].layout, cells["rz"].cell, "Metal1")
    return sorted(((part.trans * box).center() for box in boxes), key=lambda point: point.x)


def _spaced(candidates, taken, clearance=1.5):
    """The candidate x positions at least clearance from every taken one."""
    chosen = []
    for x in candidates:
        if all(abs(x - other) >= clearance for other in taken + chosen):
            chosen.append(x)
    return chosen


def layout(params):
    params.check()
    cells = subcells(params)
    block = floorplan(params)
    parts = block.parts
    bias, pair, cascodes, load = parts["bias"], parts["pair"], parts["cascode"], parts["load"]
    shift, decap, source, driver, cc = parts["shift"], parts["decap"], parts["source"], parts["driver"], parts["cc"]
    xc, xl = block.xc, block.xl
    rz_o1, rz_z = _rz_contacts(block, cells)
    used = []

    # tail: from the bias mirror to both ends of the pair's source track, and to the level shift
    tail = pair.pin("S")
    for x in (tail.left + 1.1, tail.right - 1.1):
        block.riser(x, bias.y("OUT1"), pair.y("S"))
        used.append(x)
    block.label("Metal3", "tail", tail.left + 1.1, (bias.y("OUT1") + pair.y("S")) / 2)
    for x, low, high in ((xl - 0.7, bias.y("OUT1"), shift.y("S")), (xl + 2.2, bias.y("OUT3"), source.y("IN"))):
        block.riser(x, low, high)
        used.append(x)
    block.label("Metal3", "pshift", xl + 2.2, (bias.y("OUT3") + source.y("IN")) / 2)

    # pair drains to the cascodes' sources, and the cascodes' drains to the load, mirrored about the axis
    for x, low, high, net in ((xc - 2.4, pair.y("D1"), cascodes.y("S1"), "d1"),
                              (xc + 2.4, pair.y("D2"), cascodes.y("S2"), "d2"),
                              (xc - 1.2, cascodes.y("D1"), load.y("IN"), "x"),
                              (xc + 1.2, cascodes.y("D2"), load.y("OUT1"), "o1")):
        block.riser(x, low, high)
        block.label("Metal3", net, x, (low + high) / 2)

    # cascode gate: the left column's vertical, and across to the cascodes' gate track
    casc = xl + 0.7
    block.vertical(casc, shift.y("G"), source.y("OUT1"))
    for y in (shift.y("G"), shift.y("D"), decap.y("G"), source.y("OUT1")):
        block.stack(casc, y, "Metal2", "Metal3")
    gate = cascodes.pin("G")
    block.stack(casc, gate.center().y, "Metal3", "Metal4")
    block.stack(gate.left + 0.3, gate.center().y, "Metal2", "Metal4")
    block.horizontal(gate.center().y, casc, gate.left + 0.3)
    block.label("Metal3", "casc", casc, (shift.y("G") + source.y("OUT1")) / 2)

    # first-stage output to the second stage's gate track and down to Rz
    o1_y = load.y("OUT1")
    start, end = load.pin("OUT1").right - 0.3, driver.pin("G").left + 0.3
    block.stack(start, o1_y, "Metal2", "Metal3")
    block.stack(end, o1_y, "Metal2", "Metal3")
    block.box("Metal3", start, o1_y - WIRE / 2, end, o1_y + WIRE / 2)
    block.stack(rz_o1.x, driver.y("G"), "Metal2", "Metal3")
    block.vertical(rz_o1.x, rz_o1.y, driver.y("G"))
    block.stack(rz_o1.x, rz_o1.y, "Metal1", "Metal3")

    # Miller node: Rz to Cc's top plates
    t1 = cc.pin("T1", "TopMetal1")
    top = t1.center().y
    block.stack(rz_z.x, rz_z.y, "Metal1", "Metal3")
    block.vertical(rz_z.x, rz_z.y, top)
    block.stack(rz_z.x, top, "Metal3", "Metal4")
    block.horizontal(top, rz_z.x, t1.center().x)
    block.stack(t1.center().x, top, "Metal4", "TopMetal1")
    block.label("Metal3", "z", rz_z.x, (rz_z.y + top) / 2)

    # output: the driver's drain track over Cc and down its right side to Cc's bottom plates and the
    # bias mirror's sink
    drain = driver.pin("D")
    out_x = cc.box.right + GAP
    block.stack(drain.right - 0.3, drain.center().y, "Metal2", "Metal4")
    block.horizontal(drain.center().y, drain.right - 0.3, out_x)
    block.stack(out_x, drain.center().y, "Metal3", "Metal4")
    block.vertical(out_x, drain.center().y, bias.y("OUT2"))
    block.stack(out_x, bias.y("OUT2"), "Metal2", "Metal3")
    b1 = cc.pin("B1", "Metal5")
    bus = cc.box.right - 1.5
    block.stack(out_x, b1.center().y, "Metal3", "Metal4")
    block.horizontal(b1.center().y, bus, out_x)
    block.stack(bus, b1.center().y, "Metal4", "Metal5")
    block.stack(out_x, block.out_exit, "Metal3", "Metal4")
    used.append(out_x)

    # supplies
    vdd_y = max(part.box.top for part in parts.values()) + GAP + RAIL / 2
    risers = [(load, xc - 5.0), (load, xc + 5.0), (source, xl - 2.5)]
    strip = driver.pin("S")
    risers += [(driver, x) for x in _spaced(
        [strip.left + 1.0 + 8.0 * step for step in range(int((strip.width() - 4.0) / 8.0) + 1)],
        [drain.right - 0.3], 2.0)]
    for part, x in risers:
        block.stack(x, part.y("S"), "Metal2", "Metal3")
        block.stack(x, part.y("B"), "Metal2", "Metal3")
        block.vertical(x, part.y("S"), vdd_y)
        block.stack(x, vdd_y, "Metal3", "Metal4")

    rail = block.rail_vss
    wells = [(pair.pin("B").left + 0.3, pair.y("B")), (pair.pin("B").right - 0.3, pair.y("B"))]
    for x, y in wells:
        block.stack(x, y, "Metal2", "Metal3")
        block.vertical(x, y, rail)
        block.stack(x, rail, "Metal3", "Metal4")
    for x in (xc - 5.6, xc + 5.6):
        block.riser(x, pair.y("B"), cascodes.y("B"))
    ground = xl - 1.5
    for y in (decap.y("B"), decap.y("D"), decap.y("S"), shift.y("B")):
        block.stack(ground, y, "Metal2", "Metal3")
    block.vertical(ground, decap.y("B"), rail)
    block.stack(ground, rail, "Metal3", "Metal4")
    used += [x for x, _ in wells] + [ground]

    low = bias.pin("S")
    sinks = _spaced([low.left + 4.0 + 12.0 * step for step in range(int((low.width() - 8.0) / 12.0) + 1)],
                    used + [bias.pin("IN").left + 0.3], 2.0)
    for x in sinks:
        block.stack(x, bias.y("S"), "Metal2", "Metal3")
        block.stack(x, bias.y("B"), "Metal2", "Metal3")
        block.vertical(x, bias.y("S"), rail)
        block.stack(x, rail, "Metal3", "Metal4")

    dummies = cc.pin("D", "Metal5")
    x = dummies.left + 0.5
    block.stack(x, dummies.center().y, "Metal4", "Metal5")
    block.box("Metal4", x - 0.5, rail, x + 0.5, dummies.center().y)

    # grounded shield over the first-stage output's Metal3
    block.box("Metal4", xc + 0.6, cascodes.y("B") - 0.6, xc + 2.9, o1_y + 0.6)
    block.stack(xc + 2.5, cascodes.y("B"), "Metal2", "Metal4")
    tie = pair.box.right + GAP
    block.vertical(tie, rail, rz_o1.y)
    block.stack(tie, rail, "Metal3", "Metal4")
    block.stack(tie, rz_o1.y, "Metal3", "Metal4")
    block.box("Metal4", tie - 0.6, rz_o1.y - 0.6, tie + 0.6, o1_y + 0.7)
    block.box("Metal4", start - 0.6, o1_y - 0.7, end + 0.6, o1_y + 0.7)
    block.box("Metal4", tie - 0.6, rz_o1.y - 0.6, rz_o1.x + 0.7, rz_o1.y + 0.6)
    block.box("Metal4", rz_o1.x - 0.7, rz_o1.y - 0.6, rz_o1.x + 0.7, driver.y("G") + 0.7)

    # substrate ring around the block
    inner = db.DBox()
    for part in parts.values():
        inner += part.box
    inner += db.DBox(inner.left, inner.bottom, out_x + 1.0, vdd_y + RAIL / 2)
    inner = inner.enlarged(GAP, GAP)
    outer = guardring.draw(block.drawing, "p", inner, RING)
    edge_left, edge_right = outer.left, outer.right
    block.horizontal(rail, edge_left + 0.2, edge_right - 0.2, RAIL)
    block.horizontal(vdd_y, edge_left + 0.2, edge_right - 0.2, RAIL)
    for x in (edge_left + RING / 2, edge_right - RING / 2):
        block.stack(x, rail, "Metal1", "Metal4")

    # ports on Metal4 at the block's edges
    ibias = bias.pin("IN")
    block.stack(ibias.left + 0.3, ibias.center().y, "Metal2", "Metal4")
    entries = [("IBIAS", ibias.left + 0.3, ibias.center().y)]
    for net, track in (("INN", "G1"), ("INP", "G2")):
        pin = pair.pin(track)
        block.stack(pin.left + 0.3, pin.center().y, "Metal2", "Metal4")
        block.label("Metal3", net, pin.left + 0.3, pin.center().y)
        entries.append((net, pin.left + 0.3, pin.center().y))
    for net, x, y in entries:
        block.horizontal(y, edge_left + 0.2, x)
        block.drawing.pin("Metal4", net, edge_left, y - WIRE / 2, edge_left + 1.0, y + WIRE / 2)
    block.horizontal(block.out_exit, out_x, edge_right - 0.2)
    exit_y = block.out_exit
    block.drawing.pin("Metal4", "OUT", edge_right - 1.0, exit_y - WIRE / 2, edge_right, exit_y + WIRE / 2)
    block.drawing.pin("Metal4", "VSS", edge_right - 2.0, rail - RAIL / 2, edge_right, rail + RAIL / 2)
    block.drawing.pin("Metal4", "VDD", edge_right - 2.0, vdd_y - RAIL / 2, edge_right, vdd_y + RAIL / 2)
    return block.drawing


def build(params, out_dir):
    """The OTA's netlist and layout, written together into out_dir/netlist and out_dir/gds."""
    return common.build(params, circuit.netlist, layout, out_dir)


def rings(params):
    """Each part's own ring in the order the parts are placed, then the block's substrate ring around all."""
    cells = subcells(params)
    kinds = {"bias": "p", "shift": "p", "decap": "p", "source": "n", "pair": "p", "cascode": "p", "load": "n",
             "driver": "n"}
    found = []
    for key, kind in kinds.items():
        found.append(common.Ring(kind, "VSS" if kind == "p" else "VDD", _gates(cells[key])))
    found.append(common.Ring("p", "VSS", sum(ring.devices for ring in found)))
    return found


def _gates(drawing):
    """Transistors drawn in a part, dummies included."""
    layout = drawing.layout
    spec_activ, spec_poly = pdk.LAYERS["Activ"], pdk.LAYERS["GatPoly"]
    activ = db.Region(drawing.cell.begin_shapes_rec(layout.layer(spec_activ.number, spec_activ.drawing)))
    poly = db.Region(drawing.cell.begin_shapes_rec(layout.layer(spec_poly.number, spec_poly.drawing)))
    return (activ & poly).merged().count()


def shields(params):
    """The VSS plate on Metal4 over every Metal3 piece of the first stage's output."""
    return [common.Shield("VSS", "Metal4", "o1", "Metal3")]


def centroid_groups(params):
    """The pair's two sides by gate; the pair and the cascodes by the first stage's inner nodes; the
    cascodes and the load by its two drains; Cc's units about their array.

    The bias mirror is left out: its outputs reach other parts' devices (the tail reaches the pair's
    sources and the shift, OUT the driver), so its branches can't be told apart by net here."""
    return [common.Grouping("G", ("INN", "INP")), common.Grouping("D", ("d1", "d2")),
            common.Grouping("D", ("x", "o1")), common.Grouping("T", ("z",), reference="array")]
