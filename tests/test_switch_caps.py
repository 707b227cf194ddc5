import re
import sys
from pathlib import Path

import pytest

from dhara import build
from dhara.cells import common, switch
from dhara.cells.switch import SwitchParams
from devices import bench_at_tt, ngspice, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "switch_caps.sp"
HAND = ROOT / "benches" / "primitives" / "switch_caps_hand.py"
CANONICAL = SwitchParams(36.0, 72.0, 0.13)
PLAIN = SwitchParams(36.0, 72.0, 0.13, dummies=False)
SMALL = SwitchParams(12.0, 24.0, 0.13, dummies=False)
FIGURES = {"on_dummies_ff": "on_dummies", "off_dummies_ff": "off_dummies", "on_plain_ff": "on_plain",
           "off_plain_ff": "off_plain", "on_small_ff": "on_small", "off_small_ff": "off_small"}

sys.path.insert(0, str(HAND.parent))
import switch_caps_hand  # noqa: E402


def run(folder, added=""):
    subckt = "".join(common.spice(switch.netlist(params)) for params in (CANONICAL, PLAIN, SMALL))
    circuit, control = bench_at_tt(BENCH, added + subckt)
    return ngspice(circuit + control, folder)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("switch_caps"))


def test_bench_holds_the_canonical_switch_with_and_without_dummies_and_the_phase_i_switch():
    names = re.findall(r"^x\w+ .* (\S+)$", BENCH.read_text(), re.M)
    assert sorted(set(names)) == sorted([CANONICAL.name, PLAIN.name, SMALL.name])
    assert all(names.count(params.name) == 2 for params in (CANONICAL, PLAIN, SMALL))
    assert {CANONICAL.name, PLAIN.name, SMALL.name} <= set(build.cell_names())


def test_dummies_add_to_both_cases(schematic_run):
    figures = {name: value(schematic_run, name) for name in FIGURES}
    assert figures["on_dummies_ff"] > figures["on_plain_ff"] > figures["off_plain_ff"] > 0
    assert figures["on_dummies_ff"] > figures["off_dummies_ff"] > figures["off_plain_ff"]
    # a third of the width gives about a third of the capacitance
    for state in ("on", "off"):
        assert figures[f"{state}_small_ff"] == pytest.approx(figures[f"{state}_plain_ff"] / 3, rel=0.25)


def test_off_terminal_matches_the_hand_estimate(schematic_run):
    # The hand estimate adds, over the 8 NMOS and 16 PMOS fingers of 4.5 um, one side each on A:
    # overlap eps Lov W / toxovo at full oxide capacitance (16.3 + 31.9 fF), outer fringe CFRW W
    # (7.2 + 7.2 fF) and the junctions at 0.6 V reverse bias over AS = W z1, PS - W and W
    # (11.7 + 21.2 fF), 95.5 fF in all. The model's overlap is partly depleted at 0.6 V, so the
    # simulation reads about 11 percent less (84.7 fF).
    hand = switch_caps_hand.off_terminal_ff(PLAIN)
    assert hand == pytest.approx(95.45, abs=0.05)
    assert value(schematic_run, "off_plain_ff") == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_each_figure_reads_an_added_capacitor(schematic_run, tmp_path, figure):
    output = run(tmp_path, f"cadd {FIGURES[figure]} 0 50f\n")
    for other in FIGURES:
        expected = value(schematic_run, other) + (50.0 if other == figure else 0.0)
        assert value(output, other) == pytest.approx(expected, abs=0.01)


def test_hand_estimate_refuses_dummies():
    with pytest.raises(switch_caps_hand.HandError, match="dummies that are on"):
        switch_caps_hand.off_terminal_ff(CANONICAL)


def test_hand_estimate_scales_with_the_card():
    text = switch_caps_hand.card_text()
    base = switch_caps_hand.off_terminal_ff(PLAIN, text=text)
    thinner = re.sub(r"(toxovo\s*=\s*')2\.2404e-09", r"\g<1>1.1202e-09", text)
    assert thinner != text
    overlap_n = 8.8541878e-12 * 3.9 / 2.2404e-9 * 2.9423e-8 * 36e-6 * 1e15
    assert switch_caps_hand.off_terminal_ff(PLAIN, text=thinner) == pytest.approx(base + overlap_n, rel=1e-9)


@pytest.mark.parametrize("edit, words", [
    (lambda text: re.sub(r"(?m)^\+ cfrw .*$", "", text, count=1), "expected one cfrw, found 0"),
    (lambda text: re.sub(r"(cjorgat\s*=\s*')3e-11", r"\g<1>x3e-11", text, count=1), "expected one cjorgat, found 0"),
    (lambda text: text.replace(".model sg13g2_lv_pmos_psp ", ".model sg13g2_lv_pmos_other "), "no model card"),
    (lambda text: "", "no model card"),
])
def test_hand_estimate_fails_on_a_missing_or_garbled_card(edit, words):
    with pytest.raises(switch_caps_hand.HandError, match=words):
        switch_caps_hand.off_terminal_ff(PLAIN, text=edit(switch_caps_hand.card_text()))
