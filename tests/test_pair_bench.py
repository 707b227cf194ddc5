import re
from pathlib import Path

import pytest

from dhara.cells import common, diffpair
from devices import bench_at_tt, ngspice, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "pair.sp"
CANONICAL = diffpair.DiffPairParams("n", 5.0, 1.0, 8)


def _circuit(widen_a):
    """Bench circuit at tt with the canonical schematic; side A widened by a factor."""
    subckt = common.spice(diffpair.netlist(CANONICAL))
    if widen_a != 1:
        subckt = re.sub(rf"(xma\d+\n\+ [^\n]*\n\+ sg13_lv_nmos\n\+ w='){CANONICAL.w:g}u'",
                        lambda m: m.group(1) + f"{CANONICAL.w * widen_a:.6g}u'", subckt)
    return bench_at_tt(BENCH, subckt)


def test_offset_sign_and_size_match_the_small_signal_estimate(tmp_path):
    # side A 2 percent wider: its current is larger at zero input, so G1 must sit below G2
    circuit, control = _circuit(1.02)
    offset_mv = value(ngspice(circuit + control, tmp_path / "bench"), "offset_mv")

    probe = "\n".join([
        ".control", "op", "let imbalance = i(vd1) - i(vd2)", "print imbalance", ".endc", ".end", ""])
    imbalance = value(ngspice(circuit + probe, tmp_path / "imbalance"), "imbalance")

    nominal, _ = _circuit(1)
    slope = "\n".join([
        ".control", "dc vid -1m 1m 1m", "let idiff = i(vd1) - i(vd2)",
        "let gm = (idiff[2] - idiff[0]) / 2m", "print gm", ".endc", ".end", ""])
    gm = value(ngspice(nominal + slope, tmp_path / "gm"), "gm")

    estimate_mv = -imbalance / gm * 1000
    assert offset_mv < 0
    assert offset_mv == pytest.approx(estimate_mv, rel=0.1)


def test_balanced_schematic_has_no_offset(tmp_path):
    circuit, control = _circuit(1)
    assert abs(value(ngspice(circuit + control, tmp_path), "offset_mv")) < 1e-3
