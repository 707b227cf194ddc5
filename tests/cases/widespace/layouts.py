"""Wide metal lines and their neighbours for the widespace check's tests and the kit's DRC, drawn from plain boxes."""

from pathlib import Path

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
# the narrowest legal line of each layer, used for neighbours
NARROW = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal2": 2.0}


class Sketch:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def polygon(self, layer, points):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DPolygon([db.DPoint(*p) for p in points]))

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def pair(name, layer, width, space, run, neighbour=None):
    """A wide line width um across and run um long, with a neighbour of the same run space um to its right,
    neighbour um wide or else the narrowest legal line."""
    sketch = Sketch(name)
    sketch.box(layer, 0.0, 0.0, width, run)
    sketch.box(layer, width + space, 0.0, width + space + (neighbour or NARROW[layer]), run)
    return sketch


def between(name, layer, width, spaces, run):
    """A wide line with a narrow neighbour on each side, spaces[0] um to the left and spaces[1] to the right,
    drawn left first."""
    sketch = Sketch(name)
    narrow = NARROW[layer]
    sketch.box(layer, -spaces[0] - narrow, 0.0, -spaces[0], run)
    sketch.box(layer, 0.0, 0.0, width, run)
    sketch.box(layer, width + spaces[1], 0.0, width + spaces[1] + narrow, run)
    return sketch


def notch(name, layer, width, gap, depth, base=0.5):
    """One polygon shaped as a U: two arms width um across with a notch gap um wide and depth um deep."""
    sketch = Sketch(name)
    right = 2 * width + gap
    sketch.polygon(layer, [(0.0, 0.0), (0.0, base + depth), (width, base + depth), (width, base),
                           (width + gap, base), (width + gap, base + depth), (right, base + depth), (right, 0.0)])
    return sketch


def slanted(name, layer="Metal2"):
    """A wide line, a neighbour and a 45 degree triangle beside them."""
    sketch = pair(name, layer, 0.40, 0.25, 1.01)
    sketch.polygon(layer, [(2.0, 0.0), (2.0, 1.0), (3.0, 0.0)])
    return sketch


# cell, layer, wide line width, space, run, expected to fail
PLANTED = [
    ("wide_m1e_fail", "Metal1", 0.31, 0.21, 1.01, True),
    ("wide_m1e_pass", "Metal1", 0.31, 0.23, 1.01, False),
    ("wide_m2e_fail", "Metal2", 0.40, 0.23, 1.01, True),
    ("wide_m2e_pass", "Metal2", 0.40, 0.25, 1.01, False),
    ("wide_m3f_fail", "Metal3", 10.01, 0.59, 10.01, True),
    ("wide_m3f_pass", "Metal3", 10.01, 0.61, 10.01, False),
    ("wide_tm2_fail", "TopMetal2", 5.01, 4.99, 50.01, True),
    ("wide_tm2_pass", "TopMetal2", 5.01, 5.01, 50.01, False),
]


def write_planted(out_dir):
    """Write every planted cell to out_dir/CELL.gds; returns (cell, expected to fail, note) of each."""
    cases = []
    for name, layer, width, space, run, fails in PLANTED:
        pair(name, layer, width, space, run).write(out_dir)
        note = (f"{layer} {width:.2f} um wide with a {NARROW[layer]:.2f} um neighbour {space:.2f} um away"
                f" over a {run:.2f} um run")
        cases.append((name, fails, note))
    return cases


# Each of these breaks its rule, and the kit's deck reports none of them, because its separation check
# is shielded and the wide line's own edges hide the pair.
BOTH_WIDE = [
    ("wide_m1e_both", "Metal1", 0.31, 0.21, 1.01),
    ("wide_m2e_both", "Metal2", 0.40, 0.23, 1.01),
    ("wide_m3f_both", "Metal3", 10.01, 0.59, 10.01),
    ("wide_tm2_both", "TopMetal2", 5.01, 4.99, 50.01),
]


def write_kit_misses(out_dir):
    """Write two equal wide lines of each rule and a notch between wide arms to out_dir/CELL.gds; returns
    (cell, expected to fail, note) of each, as write_planted does."""
    cases = []
    for name, layer, width, space, run in BOTH_WIDE:
        pair(name, layer, width, space, run, neighbour=width).write(out_dir)
        note = f"two {layer} lines {width:.2f} um wide {space:.2f} um apart over a {run:.2f} um run"
        cases.append((name, True, note))
    notch("wide_m2e_notch", "Metal2", 0.40, 0.23, 1.5).write(out_dir)
    cases.append(("wide_m2e_notch", True, "one Metal2 polygon, its 0.40 um arms 0.23 um apart over a 1.50 um run"))
    return cases
