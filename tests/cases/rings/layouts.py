"""Guard-ring, contact and shield layouts for the rings check's tests, drawn from plain boxes without PCells."""

from pathlib import Path

import klayout.db as db

CELL = "ring_case"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal3": (30, 0), "Metal3.pin": (30, 2),
          "Via1": (19, 0), "pSD": (14, 0), "NWell": (31, 0)}
OUTER = (-4.0, -3.0, 4.0, 3.0)
WIDTH = 0.6
ROUTE = (-2.5, -0.2, 2.5, 0.2)
PLATE = (-3.0, -0.6, 3.0, 0.6)
CONTACT = 0.16
PITCH = 0.5
# contacts 5 to 9 of a ring's bottom or top side left out, and 6 to 8
WIDE_GAP = range(5, 10)
NARROW_GAP = range(6, 9)
# tracks under the gates of a ring round two devices at x = -1 and 1, from the gates outwards
SHIELD_TRACK = (-1.1, -0.8)
CLOCK_TRACKS = {"CK": (-1.7, -1.4), "CKB": (-2.2, -1.9)}
TRACK_ENDS = (-3.7, 3.7)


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

    def contacts(self, left, bottom, right, top, pitch=PITCH, skip=()):
        """A row of contacts along the longer side of the box, leaving out those numbered in skip."""
        horizontal = right - left > top - bottom
        start, end = (left, right) if horizontal else (bottom, top)
        centre = (bottom + top) / 2 if horizontal else (left + right) / 2
        half = CONTACT / 2
        for number in range(int((end - start - 0.6) / pitch + 1e-9) + 1):
            if number in skip:
                continue
            along = start + 0.3 + number * pitch
            x, y = (along, centre) if horizontal else (centre, along)
            self.box("Cont", x - half, y - half, x + half, y + half)

    def via(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def ring(self, kind="p", shift=0.0, net="B", cut=None, contacts=True, bar=False, skip=None):
        """A tap ring on OUTER moved right by shift um; cut opens the bottom side in "Activ" or "Metal1".

        skip maps a side (0 bottom, 1 top, 2 left, 3 right) to the numbers of the contacts left out there."""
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
        for number, side in enumerate(sides):
            if kind == "p":
                self.box("pSD", side[0] - 0.18, side[1] - 0.18, side[2] + 0.18, side[3] + 0.18)
            if contacts:
                self.contacts(*side, skip=(skip or {}).get(number, ()))
        if kind == "n":
            self.box("NWell", left - 0.24, bottom - 0.24, right + 0.24, top + 0.24)
        self.label(net, left + WIDTH / 2, 0.0)

    def tab(self, x, reach):
        """A tap stub down from the bottom side of a p ring on OUTER, below the contact centred at x, whose
        far edge lies reach um from that contact."""
        side = OUTER[1] + WIDTH / 2 - CONTACT / 2
        self.box("Activ", x - CONTACT / 2, side - reach, x + CONTACT / 2, OUTER[1])
        self.box("pSD", x - CONTACT / 2 - 0.18, side - reach - 0.18, x + CONTACT / 2 + 0.18, OUTER[1])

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


def _two_rings(net="VSS", first=(), second=()):
    """p rings on B and, 10 um to the right, on net, with the contacts numbered in first and second left out
    of their bottom sides."""
    sketch = _pair(Sketch())
    sketch.ring("p", skip={0: first})
    _pair(sketch, positions=((9.0, 0.0), (11.0, 0.0)))
    sketch.ring("p", shift=10.0, net=net, skip={0: second})
    return sketch


def two_rings(folder):
    return _two_rings().write(folder, "two_rings")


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


def tab(folder, reach):
    """Clean p ring with a tap stub reach um from the contact centred at x = -0.2."""
    sketch = _pair(Sketch())
    sketch.ring("p")
    sketch.tab(-0.2, reach)
    return sketch.write(folder, f"tab_{reach}")


def gaps(folder, bottom, top):
    """p ring with the contacts numbered in bottom and top left out of those sides."""
    sketch = _pair(Sketch())
    sketch.ring("p", skip={0: bottom, 1: top})
    return sketch.write(folder, "gaps")


def gapped_rings(folder, first, second):
    return _two_rings(first=first, second=second).write(folder, "gapped_rings")


def two_rings_on_b(folder):
    return _two_rings(net="B").write(folder, "two_rings_on_b")


def _tracked(sketch, shift=0.0, flip=False, track=TRACK_ENDS, vias=TRACK_ENDS, net=None, clocks=None):
    """Clock tracks and a shield track under the gates of the ring at shift, or over them with flip.

    The track runs from track[0] to track[1] (None leaves it out), with a via onto the ring at
    each x in vias and a label net when given."""
    sign = -1 if flip else 1

    def span(low, high):
        return sorted((sign * low, sign * high))

    for clock, (low, high) in (clocks or CLOCK_TRACKS).items():
        bottom, top = span(low, high)
        sketch.wire("Metal2", clock, shift - 3.0, bottom, shift + 3.0, top)
    if track is not None:
        bottom, top = span(*SHIELD_TRACK)
        sketch.box("Metal2", shift + track[0], bottom, shift + track[1], top)
        for x in vias:
            sketch.via(shift + x, (bottom + top) / 2)
        if net is not None:
            sketch.label(net, shift + (track[0] + track[1]) / 2, (bottom + top) / 2, "Metal2")
    return sketch


def shielded_row(folder, name="shielded_row", **track):
    """Clean p ring on B round two devices, with the tracks of _tracked under their gates."""
    sketch = _pair(Sketch())
    sketch.ring("p")
    return _tracked(sketch, **track).write(folder, name)


def track_short(folder):
    return shielded_row(folder, "track_short", track=(TRACK_ENDS[0], 1.09), vias=TRACK_ENDS[:1])


def track_removed(folder):
    return shielded_row(folder, "track_removed", track=None)


def track_on_vdd(folder):
    return shielded_row(folder, "track_on_vdd", track=(-3.0, 3.0), vias=(), net="VDD")


def track_unlabelled(folder):
    return shielded_row(folder, "track_unlabelled", track=(-3.0, 3.0), vias=())


def track_labelled_only(folder):
    return shielded_row(folder, "track_labelled_only", track=(-3.0, 3.0), vias=(), net="B")


def clock_level(folder):
    clocks = {**CLOCK_TRACKS, "CKB": (-0.2, 0.2)}
    return shielded_row(folder, "clock_level", clocks=clocks)


def clocks_both_sides(folder):
    clocks = {**CLOCK_TRACKS, "CKB": (1.9, 2.2)}
    return shielded_row(folder, "clocks_both_sides", clocks=clocks)


def empty_shielded_ring(folder):
    sketch = Sketch()
    sketch.ring("p")
    return _tracked(sketch).write(folder, "empty_shielded_ring")


def shielded_rows(folder):
    """The p ring on B with its track 0.01 um short of the gates, and an n ring on VDD 10 um to the right
    with its tracks over the gates and the track 0.05 um short."""
    sketch = _pair(Sketch())
    sketch.ring("p")
    _tracked(sketch, track=(TRACK_ENDS[0], 1.09), vias=TRACK_ENDS[:1])
    _pair(sketch, kind="p", positions=((9.0, 0.0), (11.0, 0.0)))
    sketch.ring("n", shift=10.0, net="VDD")
    _tracked(sketch, shift=10.0, flip=True, track=(TRACK_ENDS[0], 1.05), vias=TRACK_ENDS[:1])
    return sketch.write(folder, "shielded_rows")
