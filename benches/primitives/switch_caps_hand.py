"""Hand estimate of the off terminal capacitance of a switch without dummies, from the kit's model cards.

Run it to print the estimate for the canonical size next to what the bench prints as off_plain_ff."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from dhara import pdk  # noqa: E402
from dhara.cells import switch  # noqa: E402
from dhara.cells.switch import SwitchParams  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EPSILON_0 = 8.8541878e-12
MODELS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
PARAMETERS = ("epsroxo", "toxovo", "lov", "cfrw", "cjorbot", "vbirbot", "pbot", "cjorsti", "vbirsti", "psti",
              "cjorgat", "vbirgat", "pgat")

# the kit's schematic subcircuit sets AS = AD = W z1 and PS = PD = 2 (W + z1) for one finger
Z1 = 0.34e-6


class HandError(Exception):
    pass


def card_text():
    path = pdk.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    if not path.is_file():
        raise HandError(f"{path}: no such model file")
    return path.read_text()


def model_card(text, kind):
    """The parameters of one model card at tt, before layout and for one finger.

    An expression such as '2.9423e-08 -((1-pre_layout)*9e-09 )' or '2e-16 / ng' is read as its
    first number, which is its value at tt with pre_layout=1 and ng=1."""
    name = MODELS[kind]
    body = re.search(rf"^\.model {name} .*?(?=^\.model |\Z)", text, re.M | re.S)
    if not body:
        raise HandError(f"no model card {name}")
    card = {}
    for parameter in PARAMETERS:
        found = re.findall(rf"(?<![\w.]){parameter}\s*=\s*'?\s*({NUMBER})", body.group(0), re.I)
        if len(found) != 1:
            raise HandError(f"{name}: expected one {parameter}, found {len(found)}")
        card[parameter] = float(found[0])
    return card


def junction(area_cap, reverse, built_in, grading):
    """Depletion capacitance of a junction at a reverse bias, from its zero-bias value."""
    return area_cap * (1 + reverse / built_in) ** -grading


def finger_side(card, width, reverse):
    """Capacitance in F of one source or drain of a finger of width m, with the gate and bulk held.

    The gate overlap is taken at the full oxide capacitance over LOV and the outer fringe as CFRW
    per um. With SWJUNCAP = 3 the junction has the bottom area AS, the STI edge PS - W and the
    gate edge W."""
    overlap = EPSILON_0 * card["epsroxo"] / card["toxovo"] * card["lov"] * width
    fringe = card["cfrw"] * width / 1e-6
    bottom = junction(card["cjorbot"] * width * Z1, reverse, card["vbirbot"], card["pbot"])
    sti = junction(card["cjorsti"] * (width + 2 * Z1), reverse, card["vbirsti"], card["psti"])
    gate = junction(card["cjorgat"] * width, reverse, card["vbirgat"], card["pgat"])
    return overlap + fringe + bottom + sti + gate


def off_terminal_ff(params, level=0.6, supply=1.2, text=None):
    """Capacitance in fF at A of an open switch without dummies, with B held at level.

    Every finger has one side on A. The NMOS junctions are reverse biased by the level and the
    PMOS junctions by the supply less the level. The off channel is left out."""
    if params.dummies:
        raise HandError(f"{params.name}: the estimate leaves out the channel of the dummies that are on")
    text = card_text() if text is None else text
    total = 0.0
    for kind, reverse in (("n", level), ("p", supply - level)):
        card = model_card(text, kind)
        _, width = params.fingers(kind)
        sides = sum((source, drain).count("A") for _, source, drain, _ in switch.devices(params, kind))
        total += sides * finger_side(card, width * 1e-6, reverse)
    return total * 1e15


def main():
    params = SwitchParams(36.0, 72.0, 0.13, dummies=False)
    try:
        print(f"off_plain_hand_ff = {off_terminal_ff(params):.6g}")
    except HandError as error:
        print(f"switch_caps_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
