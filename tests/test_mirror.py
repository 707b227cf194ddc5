import re
import tomllib
from pathlib import Path

import pytest

from dhara import build
from dhara.cells import common, mirror
from dhara.cells.mirror import MirrorParams
from dhara.pdk import ParameterError
from devices import bench_at_tt, labels, layout_devices, ngspice, schematic_devices, value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "mirror.sp"
CANONICAL = MirrorParams("n", 2.0, 1.0, (1, 4))


def test_name_and_ports():
    assert CANONICAL.name == "mirror_n_w2_l1_1to4"
    assert MirrorParams("p", 0.15, 0.13, [1, 1, 1]).name == "mirror_p_w0p15_l0p13_1to1to1"
    assert MirrorParams(ratios=[2, 3, 5]).ports == ("IN", "OUT1", "OUT2", "S", "B")


@pytest.mark.parametrize(
    "params, words",
    [
        (dict(w=0.14), ["w", "0.15"]),
        (dict(l=0.12), ["l", "0.13"]),
        (dict(type="q"), ["type", "'n' or 'p'"]),
        (dict(kit="nokit"), ["kit", "nokit"]),
        (dict(ratios=(1,)), ["ratios", "at least one output"]),
        (dict(ratios=(1, 0)), ["ratios", "at least 1"]),
        (dict(ratios=(1, 2.5)), ["ratios", "whole number"]),
        (dict(ratios=(1, 63)), ["ratios", "64"]),
        (dict(ratios="1:4"), ["ratios"]),
    ],
)
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    bad = MirrorParams(**{**dict(type="n", w=2.0, l=1.0, ratios=(1, 4)), **params})
    with pytest.raises(ParameterError) as error:
        mirror.build(bad, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("ratios, expected", [
    ((1, 4), ["OUT1", "OUT1", "IN", "OUT1", "OUT1"]),
    ((2, 3), ["OUT1", "IN", "OUT1", "IN", "OUT1"]),
    ((1, 1), ["OUT1", "IN", "IN", "OUT1"]),
])
def test_pattern_of_small_ratios(ratios, expected):
    assert mirror.pattern(ratios) == ["dummy", *expected, "dummy"]


@pytest.mark.parametrize("ratios", [(1, 4), (2, 3), (1, 1), (3, 5), (1, 1, 1), (1, 2, 8), (4, 1), (5, 2, 2)])
def test_pattern_is_symmetric_and_keeps_the_ratio(ratios):
    roles = mirror.pattern(ratios)
    assert roles[0] == roles[-1] == "dummy"
    inner = roles[1:-1]
    assert inner == inner[::-1]
    counts = [inner.count(name) for name in ["IN", *mirror.outputs(ratios)]]
    odd = sum(count % 2 for count in ratios)
    factor = 2 if odd > 1 else 1
    assert counts == [factor * count for count in ratios]


@pytest.mark.parametrize("params", build.grid()["mirror"], ids=lambda p: p.name)
def test_netlist_and_layout_hold_the_same_devices(params):
    schematic = schematic_devices(mirror.netlist(params))
    assert schematic == layout_devices(mirror.layout(params))
    assert sum(schematic.values()) == sum(mirror.units(params.ratios)) + 2
    assert mirror.rings(params)[0].devices == sum(schematic.values())


def test_ports_are_labelled_and_in_order():
    assert labels(mirror.layout(MirrorParams(ratios=(1, 2, 3)))) == {"IN", "OUT1", "OUT2", "S", "B"}
    assert "+ IN OUT1 S B" in common.spice(mirror.netlist(CANONICAL))


def test_grid_covers_every_ratio_form_and_the_extremes():
    entries = build.grid()["mirror"]
    forms = {entry.ratios for entry in entries}
    assert {(1, 1), (1, 4), (2, 3), (1, 1, 1)} <= forms
    assert {entry.type for entry in entries} == {"n", "p"}
    assert min(entry.w for entry in entries) == 0.15 and max(entry.w for entry in entries) >= 10
    assert {0.13, 2.0} <= {entry.l for entry in entries}
    assert tomllib.loads(build.GRID.read_text())["canonical"]["mirror"] == CANONICAL.name
    assert CANONICAL in entries


def _circuit(widen_outputs):
    """Bench at tt on the canonical schematic, with the output devices widened by a factor."""
    subckt = common.spice(mirror.netlist(CANONICAL))
    if widen_outputs != 1:
        subckt = re.sub(r"(xmout1_\d+\n\+ [^\n]*\n\+ sg13_lv_nmos\n\+ w=')2u'",
                        lambda m: m.group(1) + f"{2 * widen_outputs:.6g}u'", subckt)
    return "".join(bench_at_tt(BENCH, subckt))


def test_ratio_error_follows_a_width_change(tmp_path):
    # Outputs 1 percent wider carry about 1 percent more current at the same gate and drain
    # voltage. The kit's effective width is some 0.2 um below the drawn 2 um, so it comes out near 1.1.
    error_pct = value(ngspice(_circuit(1.01), tmp_path / "wide"), "ratio_error_pct")
    assert error_pct == pytest.approx(1.0, rel=0.2)


def test_balanced_schematic_has_no_ratio_error(tmp_path):
    assert abs(value(ngspice(_circuit(1), tmp_path / "balanced"), "ratio_error_pct")) < 1e-3


def test_bench_names_the_canonical_mirror():
    assert re.search(rf"^xdut .* {CANONICAL.name}$", BENCH.read_text(), re.M)
