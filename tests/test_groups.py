import pytest

from dhara.cells import cascode, common, fingers
from dhara.cells.cascode import CascodeParams
from dhara.cells.fingers import FingersParams
from dhara.pdk import ParameterError
from devices import labels, layout_devices, schematic_devices

SIZES = [
    (cascode, CascodeParams("n", 4.89, 1.0, 2)),
    (cascode, CascodeParams("p", 0.15, 0.13, 4)),
    (fingers, FingersParams("p", 4.99, 0.25, 47)),
    (fingers, FingersParams("n", 0.57, 1.0, 1)),
    (fingers, FingersParams("n", 5.0, 3.0, 1)),
]


def test_names():
    assert CascodeParams("n", 4.89, 1.0, 2).name == "cpair_n_w4p89_l1_f2"
    assert FingersParams("p", 4.99, 0.25, 47).name == "fets_p_w4p99_l0p25_f47"


@pytest.mark.parametrize("generator, params", SIZES, ids=lambda item: getattr(item, "name", ""))
def test_netlist_and_layout_hold_the_same_devices(generator, params):
    schematic = schematic_devices(generator.netlist(params))
    assert schematic == layout_devices(generator.layout(params))
    per_side = 2 if generator is cascode else 1
    assert sum(schematic.values()) == per_side * params.fingers + 2


@pytest.mark.parametrize("generator, params", SIZES, ids=lambda item: getattr(item, "name", ""))
def test_ports_are_labelled_on_metal(generator, params):
    assert labels(generator.layout(params)) == set(generator.PORTS)


@pytest.mark.parametrize("params, words", [
    (CascodeParams(fingers=3), ["fingers", "even"]),
    (CascodeParams(fingers=0), ["fingers", "at least 2"]),
    (CascodeParams(w=0.14), ["w", "0.15"]),
    (CascodeParams(kit="nokit"), ["kit", "nokit"]),
    (FingersParams(fingers=0), ["fingers", "at least 1"]),
    (FingersParams(fingers=65), ["fingers", "64"]),
    (FingersParams(type="q"), ["type"]),
    (FingersParams(l=0.12), ["l", "0.13"]),
])
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    generator = cascode if isinstance(params, CascodeParams) else fingers
    with pytest.raises(ParameterError) as error:
        generator.build(params, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


def test_cascode_sides_alternate_abba():
    assert cascode.pattern(4) == ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]


def test_cascode_drain_tracks_have_the_same_neighbours():
    tracks = cascode.ABOVE

    def neighbours(net):
        index = tracks.index(net)
        return sorted("partner" if other in ("D1", "D2") else other for other in (tracks[index - 1], tracks[index + 1]))

    assert neighbours("D1") == neighbours("D2")


def test_rings_hold_every_device():
    assert cascode.rings(CascodeParams(fingers=4)) == [common.Ring("p", "B", 10)]
    assert fingers.rings(FingersParams("p", fingers=47)) == [common.Ring("n", "B", 49)]
