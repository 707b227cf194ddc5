"""Drawing helpers on klayout.db: boxes, wires, via stacks, contacts, labels and pins."""

from pathlib import Path

import klayout.db as db

from dhara import pdk
from dhara.pdk import LAYERS, RULES


class Drawing:
    """One top cell in its own layout, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = pdk.DBU
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self._indexes = {}

    @property
    def name(self):
        return self.cell.name

    def index(self, layer, purpose="drawing"):
        spec = LAYERS[layer]
        datatype = getattr(spec, purpose)
        if datatype is None:
            raise KeyError(f"{layer} has no {purpose} datatype")
        key = (spec.number, datatype)
        if key not in self._indexes:
            self._indexes[key] = self.layout.layer(spec.number, datatype)
        return self._indexes[key]

    def box(self, layer, x1, y1, x2, y2, purpose="drawing"):
        left, right = sorted((pdk.grid(x1), pdk.grid(x2)))
        bottom, top = sorted((pdk.grid(y1), pdk.grid(y2)))
        shape = db.DBox(left, bottom, right, top)
        self.cell.shapes(self.index(layer, purpose)).insert(shape)
        return shape

    def label(self, layer, text, x, y, purpose="pin"):
        self.cell.shapes(self.index(layer, purpose)).insert(
            db.DText(text, db.DTrans(db.DVector(pdk.grid(x), pdk.grid(y))))
        )

    def pin(self, layer, name, x1, y1, x2, y2):
        """Pin shape and label on a metal, as Magic and KLayout both read them."""
        self.box(layer, x1, y1, x2, y2, "pin")
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2, "pin")
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2, "text")

    def place(self, child, x, y, mirror=False, flip=False):
        """Place a cell by index; mirror flips it about the y axis, flip about the x axis."""
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
        self.cell.insert(db.DCellInstArray(child, db.DTrans(rotation, db.DVector(x, y))))

    def pcell(self, name, **params):
        library = pdk.pcell_library()
        variant = self.layout.add_pcell_variant(
            library, library.layout().pcell_id(name), _pcell_params(library, name, params)
        )
        return variant

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def _pcell_params(library, name, params):
    declaration = library.layout().pcell_declaration(name)
    names = [parameter.name for parameter in declaration.get_parameters()]
    unknown = set(params) - set(names)
    if unknown:
        raise KeyError(f"PCell {name} has no parameter {sorted(unknown)}")
    return {key: str(value) for key, value in params.items()}


def via1(drawing, x, y):
    """Via1 centred on (x, y) with its Metal1 landing along a vertical column and its Metal2 landing."""
    half = RULES["via1_size"] / 2
    side = half + RULES["via1_in_m1"]
    end = half + RULES["via1_in_m1_end"]
    drawing.box("Via1", x - half, y - half, x + half, y + half)
    drawing.box("Metal1", x - side, y - end, x + side, y + end)
    end2 = half + RULES["via1_in_m2_end"]
    drawing.box("Metal2", x - end2, y - end2, x + end2, y + end2)


def via2(drawing, x, y):
    """Via2 centred on (x, y) with its Metal2 and Metal3 landings."""
    half = RULES["via2_size"] / 2
    end = half + RULES["via2_in_metal_end"]
    drawing.box("Via2", x - half, y - half, x + half, y + half)
    drawing.box("Metal2", x - end, y - end, x + end, y + end)
    drawing.box("Metal3", x - end, y - end, x + end, y + end)


def poly_contact(drawing, x, y, poly_width):
    """Gate contact centred on (x, y): poly pad, one contact and a Metal1 pad."""
    half = RULES["cont_size"] / 2
    pad = max(poly_width, RULES["cont_size"] + 2 * RULES["cont_in_poly"]) / 2
    drawing.box("GatPoly", x - pad, y - half - RULES["cont_in_poly"], x + pad, y + half + RULES["cont_in_poly"])
    drawing.box("Cont", x - half, y - half, x + half, y + half)
    metal = half + RULES["m1_endcap"]
    drawing.box("Metal1", x - metal, y - metal, x + metal, y + metal)
