import pytest

from dhara import build, pdk
from dhara.cells import common, diffpair
from dhara.cells.diffpair import DiffPairParams
from dhara.pdk import ParameterError
from devices import labels, layout_devices, schematic_devices


def test_name():
    assert DiffPairParams("n", 4.0, 1.0, 4).name == "dpair_n_w4_l1_f4"
    assert DiffPairParams("p", 0.15, 0.13, 2).name == "dpair_p_w0p15_l0p13_f2"
    assert DiffPairParams("n", 1.0, 0.5, 8, rows=2).name == "dpair_n_w1_l0p5_f8_r2"


@pytest.mark.parametrize(
    "params, words",
    [
        (dict(w=0.14), ["w", "0.15"]),
        (dict(w=0.155), ["w", "0.01"]),
        (dict(l=0.12), ["l", "0.13"]),
        (dict(fingers=0), ["fingers", "at least 2"]),
        (dict(fingers=3), ["fingers", "even"]),
        (dict(fingers=2.0), ["fingers", "whole number"]),
        (dict(type="q"), ["type", "'n' or 'p'"]),
        (dict(kit="nokit"), ["kit", "ihp-sg13g2", "nokit"]),
        (dict(rows=3), ["rows", "1 or 2"]),
        (dict(rows=2, fingers=6), ["fingers", "multiple of 4"]),
    ],
)
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    bad = DiffPairParams(**{**dict(type="n", w=4.0, l=1.0, fingers=4), **params})
    with pytest.raises(ParameterError) as error:
        diffpair.build(bad, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("fingers, rows", [(2, 1), (4, 1), (6, 1), (8, 1), (4, 2), (8, 2)])
def test_pattern_is_common_centroid(fingers, rows):
    patterns = diffpair.row_patterns(DiffPairParams(fingers=fingers, rows=rows))
    places = {"A": [], "B": []}
    for y, roles in enumerate(patterns):
        assert roles[0] == roles[-1] == "dummy"
        for x, role in enumerate(roles):
            if role != "dummy":
                places[role].append((x, y))
    assert len(places["A"]) == len(places["B"]) == fingers
    for axis in (0, 1):
        assert sum(p[axis] for p in places["A"]) == sum(p[axis] for p in places["B"])


@pytest.mark.parametrize("params", build.grid()["diffpair"], ids=lambda p: p.name)
def test_netlist_and_layout_hold_the_same_devices(params):
    schematic = schematic_devices(diffpair.netlist(params))
    drawn = layout_devices(diffpair.layout(params))
    assert schematic == drawn
    assert sum(schematic.values()) == 2 * params.fingers + 2 * params.rows


def test_ports_are_labelled_on_metal():
    assert labels(diffpair.layout(DiffPairParams())) == set(diffpair.PORTS)


def test_spice_has_ports_in_order():
    text = common.spice(diffpair.netlist(DiffPairParams()))
    assert ".SUBCKT dpair_n_w4_l1_f4" in text
    assert "+ D1 D2 G1 G2 S B" in text


def test_other_kit_is_refused():
    with pytest.raises(ParameterError, match="kit"):
        pdk.pdk_root("nokit")



@pytest.mark.parametrize("tracks, sides", [(diffpair.ABOVE, ("D1", "D2")), (diffpair.BELOW, ("G1", "G2"))])
def test_both_sides_have_the_same_track_neighbours(tracks, sides):
    def neighbours(net):
        index = tracks.index(net)
        assert 0 < index < len(tracks) - 1, f"{net} has a track on one side only"
        return sorted("partner" if other in sides else other for other in (tracks[index - 1], tracks[index + 1]))

    assert neighbours(sides[0]) == neighbours(sides[1])
