import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dhara.cells import caparray, common
from dhara.cells.caparray import CapArrayParams
from devices import ngspice, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "caps.sp"
HAND = ROOT / "benches" / "primitives" / "caps_hand.py"
CANONICAL = CapArrayParams((8, 16, 8), 62.5, isolate=(1,))

sys.path.insert(0, str(HAND.parent))
import caps_hand  # noqa: E402


def bench(subckt):
    text = BENCH.read_text()
    circuit, control = text.split(".control", 1)
    return circuit + ".lib cornerCAP.lib cap_typ\n" + subckt + ".control" + control


def test_schematic_c1_matches_the_hand_calculation(tmp_path):
    # 8 units of a 6.40 um square: 8 x (1.5 fF/um2 x 40.96 um2 + 0.04 fF/um x 25.6 um) = 499.712 fF
    output = ngspice(bench(common.spice(caparray.netlist(CANONICAL))), tmp_path)
    assert caps_hand.hand_c1(CANONICAL) == pytest.approx(499.712, abs=1e-6)
    assert value(output, "c1_ff") == pytest.approx(499.712, rel=1e-4)
    assert value(output, "c2_ff") == pytest.approx(2 * 499.712, rel=1e-4)
    assert abs(value(output, "ratio_error_pct")) < 1e-6


def test_one_c2_unit_short_shows_as_a_ratio_error(tmp_path):
    # 15 units of C2 instead of 16 make C1:C2 = 8:15, which is +6.67 percent against 1:2
    subckt = common.spice(caparray.netlist(CANONICAL))
    subckt = re.sub(r"xc2_15\n\+ T2 B2 \n", "xc2_15\n+ D D \n", subckt)
    output = ngspice(bench(subckt), tmp_path)
    assert value(output, "ratio_error_pct") == pytest.approx((16 / 15 - 1) * 100, rel=1e-4)


COUPLINGS = {"b1_t2_ff": ("b1", "t2"), "b1_t3_ff": ("b1", "t3"), "t1_b2_ff": ("t1", "b2"), "t1_b3_ff": ("t1", "b3")}


def coupled(added):
    """The canonical schematic with capacitors in fF added between bench nodes, by figure name."""
    lines = "".join(f"cadd{index} {COUPLINGS[name][0]} {COUPLINGS[name][1]} {value}f\n"
                    for index, (name, value) in enumerate(added.items()))
    return lines + common.spice(caparray.netlist(CANONICAL))


@pytest.mark.parametrize("name", sorted(COUPLINGS))
def test_each_coupling_reads_an_added_capacitor(tmp_path, name):
    output = ngspice(bench(coupled({name: 1.0})), tmp_path)
    for other in COUPLINGS:
        assert value(output, other) == pytest.approx(1.0 if other == name else 0.0, abs=1e-6)
    assert value(output, "c1_coupling_ff") == pytest.approx(1.0, abs=1e-6)
    assert value(output, "c1_ff") == pytest.approx(499.712, rel=1e-4)


@pytest.mark.parametrize("added, largest", [
    ({"b1_t2_ff": 0.3, "t1_b3_ff": 0.7}, 0.7),
    ({"b1_t2_ff": 0.7, "t1_b3_ff": 0.3}, 0.7),
    ({"b1_t3_ff": 0.3, "t1_b2_ff": -0.5}, 0.5),
    ({"b1_t3_ff": -0.5, "t1_b2_ff": 0.3}, 0.5),
])
def test_largest_coupling_is_taken_by_magnitude(tmp_path, added, largest):
    output = ngspice(bench(coupled(added)), tmp_path)
    assert value(output, "c1_coupling_ff") == pytest.approx(largest, abs=1e-6)


def test_corner_factors_follow_the_kit():
    assert caps_hand.area_factor("typ") == 1.0
    assert caps_hand.area_factor("wcs") == pytest.approx(1.1)
    assert caps_hand.area_factor("bcs") == pytest.approx(0.9)
    with pytest.raises(caps_hand.HandError, match="unknown capacitor corner"):
        caps_hand.area_factor("nokit")


def run_post(tmp_path, log_text, corner="typ"):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if corner is not None:
        env["SIGNOFF_CAP"] = corner
    return subprocess.run([sys.executable, str(HAND)], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("factor, printed", [(1.0, 0.0), (1.015, 1.5), (2.0, 100.0), (0.5, -50.0)])
def test_post_step_prints_the_error(tmp_path, factor, printed):
    run = run_post(tmp_path, f"c2_ff = 1.0e+03\nc1_ff = {499.712 * factor:.6e}\n")
    assert run.returncode == 0, run.stderr
    assert value(run.stdout, "c1_hand_error_pct") == pytest.approx(printed, abs=1e-3)


def test_post_step_scales_the_area_term_by_corner(tmp_path):
    area, perimeter = 1.5 * 1.1 * 6.4 ** 2, 0.04 * 4 * 6.4
    run = run_post(tmp_path, f"c1_ff = {8 * (area + perimeter):.6e}\n", corner="wcs")
    assert value(run.stdout, "c1_hand_ff") == pytest.approx(8 * (area + perimeter), rel=1e-5)
    assert value(run.stdout, "c1_hand_error_pct") == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("log_text, corner, words", [
    (None, "typ", "no bench output"),
    ("ratio_error_pct = 0\n", "typ", "found 0"),
    ("c1_ff = 1.0e+02\nc1_ff = 2.0e+02\n", "typ", "found 2"),
    ("c1_ff = nan\n", "typ", "not a number"),
    ("c1_ff = 5.0e+02\n", None, "SIGNOFF_CAP"),
    ("c1_ff = 5.0e+02\n", "nokit", "unknown capacitor corner"),
])
def test_post_step_fails_on_missing_or_garbled_input(tmp_path, log_text, corner, words):
    run = run_post(tmp_path, log_text, corner)
    assert run.returncode == 1
    assert words in run.stderr
    assert "c1_hand_error_pct" not in run.stdout
