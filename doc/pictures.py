"""Writes doc/pictures/PRIMITIVE.png, one layout of each primitive drawn from build/primitives/gds, and with
--ota the OTA's layout as doc/pictures/ota.png."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    "diffpair": "dpair_n_w5_l1_f8",
    "mirror": "mirror_n_w2_l1_1to4",
    "guardring": "gring_p_w5_h5_r0p5",
    "switch": "switch_wn36_wp72_l0p13",
    "caparray": "caps_u62p5_8to16to8_i1",
}

WIDTH = 800
HEIGHT = 600


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    return path if path.is_file() else None


def read(gds, cell):
    """The layout, refused unless it reads and holds the cell as its one top cell."""
    if not gds.is_file():
        raise ValueError(f"{gds}: no such layout; build the grid first (python -m dhara.build)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable GDS ({error})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise ValueError(f"{gds}: top cell {', '.join(tops) or 'none'}, expected {cell}")
    if layout.top_cell().bbox().empty():
        raise ValueError(f"{gds}: cell {cell} is empty")


def draw(gds, png, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/primitives/gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/pictures")
    parser.add_argument("--ota", type=Path, help="the OTA's layout, such as build/ota/gds/ota.gds")
    args = parser.parse_args(argv)
    pictured = {primitive: args.gds / f"{cell}.gds" for primitive, cell in CELLS.items()}
    if args.ota is not None:
        pictured["ota"] = args.ota

    # every layout is read before any picture is written, so a bad one leaves the old pictures alone
    try:
        for gds in pictured.values():
            read(gds, gds.stem)
    except ValueError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1

    properties = layer_properties()
    if properties is None:
        print("pictures: the kit's sg13g2.lyp was not found, so KLayout's default colours are used", file=sys.stderr)

    args.out.mkdir(parents=True, exist_ok=True)
    for primitive, gds in pictured.items():
        png = args.out / f"{primitive}.png"
        draw(gds, png, properties)
        print(f"{png}: {gds.stem}, {png.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
