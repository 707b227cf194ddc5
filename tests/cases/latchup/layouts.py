"""N+ and substrate-tie layouts for the latch-up check, drawn from plain boxes without PCells."""

import math
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
# every case has one 2 x 2 um tie with its corner at the origin, unless it has none
TIE = (0.0, 0.0, 2.0, 2.0)
PSD_BEYOND = 0.2
SIDE = 1.0
NWELL_BEYOND = 0.5
# the L's far arm stands over the tie and its near arm runs off to the right
ARM_BASE = 5.0
NEAR_ARM_END = 15.0


class Sketch:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def tie(self):
        left, bottom, right, top = TIE
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - PSD_BEYOND, bottom - PSD_BEYOND, right + PSD_BEYOND, top + PSD_BEYOND)

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def beside(folder, name, far, tie=True):
    """A 1 x 1 um N+ box right of the tie and level with it, its far edge far um from the tie."""
    sketch = Sketch(name)
    if tie:
        sketch.tie()
    right = TIE[2] + far
    sketch.box("Activ", right - SIDE, 0.5, right, 0.5 + SIDE)
    return sketch.write(folder)


def diagonal(folder, name, dx, dy):
    """A 1 x 1 um N+ box above and right of the tie, its far corner dx and dy um from the tie's corner."""
    sketch = Sketch(name)
    sketch.tie()
    x, y = TIE[2] + dx, TIE[3] + dy
    sketch.box("Activ", x - SIDE, y - SIDE, x, y)
    return sketch.write(folder)


def lshape(folder, name, reach):
    """An L of 1 um wide N+ whose far arm rises over the tie to reach um above it; the near arm runs
    right from the foot of the far arm and lies within 14 um of the tie."""
    sketch = Sketch(name)
    sketch.tie()
    sketch.box("Activ", 0.5, ARM_BASE, 0.5 + SIDE, TIE[3] + reach)
    sketch.box("Activ", 0.5, ARM_BASE, NEAR_ARM_END, ARM_BASE + SIDE)
    return sketch.write(folder)


def well_only(folder, name):
    """The tie and an N Activ box inside an NWell, so no N+ lies outside a well."""
    sketch = Sketch(name)
    sketch.tie()
    sketch.box("Activ", 10.0, 0.5, 10.0 + SIDE, 0.5 + SIDE)
    sketch.box("NWell", 10.0 - NWELL_BEYOND, 0.5 - NWELL_BEYOND, 10.0 + SIDE + NWELL_BEYOND,
               0.5 + SIDE + NWELL_BEYOND)
    return sketch.write(folder)


def near_arm_reach():
    """Distance in um from the tie to the far corner of the L's near arm."""
    return math.hypot(NEAR_ARM_END - TIE[2], ARM_BASE + SIDE - TIE[3])


def write_planted(out_dir):
    """Write the cases that are compared with the kit's deck; returns (cell, expected to fail, note)."""
    beside(out_dir, "lub_past", 21.01)
    beside(out_dir, "lub_inside", 19.99)
    lshape(out_dir, "lub_lshape", 20.5)
    return [
        ("lub_past", True, "1 x 1 um N+ box 20.01 um clear of the tie, its far edge 21.01 um away"),
        ("lub_inside", False, "1 x 1 um N+ box 18.99 um clear of the tie, its far edge 19.99 um away"),
        ("lub_lshape", True, f"L-shaped N+ whose near arm lies within {near_arm_reach():.2f} um of the tie"
                              f" and whose far arm ends 20.5 um from it"),
    ]


def write_kit_misses(out_dir):
    """Write a case that breaks LU.b where the kit's deck, whose grown ties reach up to about 21.7 um
    on a diagonal, reports nothing; returns (cell, expected to fail, note) as write_planted does."""
    diagonal(out_dir, "lub_skew", 9.0, 20.3)
    return [("lub_skew", True, "1 x 1 um N+ box off the tie's corner, its far corner 22.21 um from it")]
