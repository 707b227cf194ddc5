"""Guard-ring and shield layouts for the rings check's tests, drawn from plain boxes without PCells."""

from pathlib import Path

import klayout.db as db

CELL = "ring_case"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal3": (30, 0), "Metal3.pin": (30, 2),
          "pSD": (14, 0), "NWell": (31, 0)}
OUTER = (-4.0, -3.0, 4.0, 3.0)
WIDTH = 0.6
ROUTE = (-2.5, -0.2, 2.5, 0.2)
PLATE = (-3.0, -0.6, 3.0, 0.6)


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y, metal="Metal1"):
        pin = self.layout.layer(*LAYERS[f"{metal}.pin"])
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def wire(self, metal, net, left, bottom, right, top):
        self.box(metal, left, bottom, right, top)
        self.label(net, (left + right) / 2, (bottom + top) / 2, metal)

    def transistor(self, x, y, kind="n"):
        self.box("Activ", x - 0.5, y - 0.3, x + 0.5, y + 0.3)
        self.box("GatPoly", x - 0.1, y - 0.6, x + 0.1, y + 0.6)
        if kind == "p":
            self.box("pSD", x - 0.7, y - 0.5, x + 0.7, y + 0.5)

    def contacts(self, left, bottom, right, top, pitch=0.5):
        horizontal = right - left > top - bottom
        start, end = (left, right) if horizontal else (bottom, top)
        centre = (bottom + top) / 2 if horizontal else (left + right) / 2
        along = start + 0.3
        while along <= end - 0.3:
            x, y = (along, centre) if horizontal else (centre, along)
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            along += pitch

    def ring(self, kind="p", shift=0.0, net="B", cut=None, contacts=True, bar=False):
        """A tap ring on OUTER moved right by shift um; cut opens the bottom side in "Activ" or "Metal1"."""
        left, bottom, right, top = OUTER[0] + shift, OUTER[1], OUTER[2] + shift, OUTER[3]
        sides = [(left, bottom, right, bottom + WIDTH), (left, top - WIDTH, right, top),
                 (left, bottom + WIDTH, left + WIDTH, top - WIDTH),
                 (right - WIDTH, bottom + WIDTH, right, top - WIDTH)]
        if bar:
            sides.append((left + WIDTH, 1.0, right - WIDTH, 1.0 + WIDTH))
        middle = (left + right) / 2
        for layer in ("Activ", "Metal1"):
            for number, (x1, y1, x2, y2) in enumerate(sides):
                if cut == layer and number == 0:
                    self.box(layer, x1, y1, middle - 0.2, y2)
                    self.box(layer, middle + 0.2, y1, x2, y2)
                else:
                    self.box(layer, x1, y1, x2, y2)
        for side in sides:
            if kind == "p":
                self.box("pSD", side[0] - 0.18, side[1] - 0.18, side[2] + 0.18, side[3] + 0.18)
            if contacts:
                self.contacts(*side)
        if kind == "n":
            self.box("NWell", left - 0.24, bottom - 0.24, right + 0.24, top + 0.24)
        self.label(net, left + WIDTH / 2, 0.0)

    def write(self, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.gds"
        self.layout.write(str(path))
        return path


def _pair(sketch, kind="n", positions=((-1.0, 0.0), (1.0, 0.0))):
    for x, y in positions:
        sketch.transistor(x, y, kind)
    return sketch


def clean_p(folder):
    sketch = _pair(Sketch())
    sketch.ring("p")
    return sketch.write(folder, "clean_p")


def clean_n(folder):
    sketch = _pair(Sketch(), kind="p")
    sketch.ring("n")
    return sketch.write(folder, "clean_n")


def empty_ring(folder):
    sketch = Sketch()
    sketch.ring("p")
    return sketch.write(folder, "empty_ring")


def no_ring(folder):
    return _pair(Sketch()).write(folder, "no_ring")


def activ_cut(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", cut="Activ")
    return sketch.write(folder, "activ_cut")


def metal_cut(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", cut="Metal1")
    return sketch.write(folder, "metal_cut")


def no_contacts(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", contacts=False)
    return sketch.write(folder, "no_contacts")


def other_net(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", net="VSS")
    return sketch.write(folder, "other_net")


def beside(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", shift=10.0)
    return sketch.write(folder, "beside")


def gate_outside(folder):
    sketch = _pair(Sketch(), positions=((-1.0, 0.0), (6.0, 0.0)))
    sketch.ring("p")
    return sketch.write(folder, "gate_outside")


def bar(folder):
    sketch = _pair(Sketch())
    sketch.ring("p", bar=True)
    return sketch.write(folder, "bar")


def two_rings(folder):
    sketch = _pair(Sketch())
    sketch.ring("p")
    _pair(sketch, positions=((9.0, 0.0), (11.0, 0.0)))
    sketch.ring("p", shift=10.0, net="VSS")
    return sketch.write(folder, "two_rings")


def _shielded(plate=PLATE, net="B"):
    """A p ring on B round a Metal2 route VG, with a Metal3 plate on net over the route."""
    sketch = Sketch()
    sketch.ring("p")
    sketch.wire("Metal2", "VG", *ROUTE)
    if plate is not None:
        sketch.wire("Metal3", net, *plate)
    return sketch


def shielded(folder):
    return _shielded().write(folder, "shielded")


def labelled_twice(folder):
    sketch = _shielded()
    sketch.label("SUB", PLATE[0] + 0.2, 0.0, "Metal3")
    return sketch.write(folder, "labelled_twice")


def unshielded(folder):
    return _shielded(plate=None).write(folder, "unshielded")


def short_plate(folder):
    left, bottom, _, top = PLATE
    return _shielded(plate=(left, bottom, ROUTE[2] - 0.1, top)).write(folder, "short_plate")


def plate_on_vss(folder):
    return _shielded(net="VSS").write(folder, "plate_on_vss")


def two_shields(folder):
    """VG 0.1 um out from under a plate on B, and VH 0.3 um out from under a plate on VSS."""
    left, bottom, _, top = PLATE
    sketch = _shielded(plate=(left, bottom, ROUTE[2] - 0.1, top))
    sketch.wire("Metal2", "VH", ROUTE[0], 1.3, ROUTE[2], 1.7)
    sketch.wire("Metal3", "VSS", ROUTE[0] + 0.3, 1.1, PLATE[2], 1.9)
    return sketch.write(folder, "two_shields")
