"""Small transistor layouts for the centroid check's tests, drawn without PCells."""

from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
          "pSD": (14, 0)}


def _box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def _pad(cell, layout, x, y, net):
    _box(cell, layout, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    _box(cell, layout, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def transistor(cell, layout, x, y, drain, gate, source="S", kind="n"):
    """One finger with its gate centre at (x, y) in um: source left, drain right, gate contact below."""
    _box(cell, layout, "Activ", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    _box(cell, layout, "GatPoly", x - 0.1, y - 1.1, x + 0.1, y + 0.7)
    _box(cell, layout, "GatPoly", x - 0.15, y - 1.3, x + 0.15, y - 0.9)
    if kind == "p":
        _box(cell, layout, "pSD", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    _pad(cell, layout, x - 0.3, y, source)
    _pad(cell, layout, x + 0.3, y, drain)
    _pad(cell, layout, x, y - 1.1, gate)


def write(folder, name, devices, schematic=None, model="sg13_lv_nmos"):
    """NAME.gds and NAME.spice; devices and schematic are lists of (x, y, drain, gate[, kind])."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for x, y, drain, gate, *kind in devices:
        transistor(cell, layout, x, y, drain, gate, kind=kind[0] if kind else "n")
    gds = folder / f"{name}.gds"
    layout.write(str(gds))

    lines = [f"* {name}: written by tests/cases/centroid/layouts.py", f".SUBCKT {name} D1 D2 D3 G1 G2 G3 S B"]
    for number, (_, _, drain, gate, *kind) in enumerate(devices if schematic is None else schematic):
        device = "sg13_lv_pmos" if kind and kind[0] == "p" else model
        lines += [f"xm{number}", f"+ {drain} {gate} S B", f"+ {device}", "+ w='1u' l='0.2u' ng='1' m='1'"]
    lines.append(".ENDS")
    spice = folder / f"{name}.spice"
    spice.write_text("\n".join(lines) + "\n")
    return gds, spice
