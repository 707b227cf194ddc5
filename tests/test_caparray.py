from collections import Counter

import pytest

from dhara import build, pdk
from dhara.cells import caparray
from dhara.cells.caparray import CapArrayParams
from dhara.pdk import ParameterError
from devices import labels, layout_devices, schematic_devices

CANONICAL = CapArrayParams((8, 16, 8), 62.5)


def test_name_and_ports():
    assert CANONICAL.name == "caps_u62p5_8to16to8"
    assert CapArrayParams([4], 100.0).name == "caps_u100_4"
    assert CapArrayParams([8, 16, 8], 62.5, [3, 1]).name == "caps_u62p5_8to16to8_i13"
    assert CANONICAL.ports == ("T1", "B1", "T2", "B2", "T3", "B3", "D")


@pytest.mark.parametrize(
    "params, words",
    [
        (dict(kit="nokit"), ["kit", "nokit"]),
        (dict(counts=()), ["counts", "1 to 8 groups"]),
        (dict(counts=(1,) * 9), ["counts", "1 to 8 groups"]),
        (dict(counts=(1, 0)), ["counts", "at least 1"]),
        (dict(counts=(1, 2.5)), ["counts", "whole number"]),
        (dict(counts=(200, 57)), ["counts", "257 units", "256"]),
        (dict(counts=(3, 127)), ["counts", "260 units"]),
        (dict(counts="8:16:8"), ["counts"]),
        (dict(unit=13.9), ["unit", "14.0 to 1200.0 fF"]),
        (dict(unit=1200.1), ["unit", "1200.0"]),
        (dict(unit=True), ["unit"]),
        (dict(unit="62.5"), ["unit"]),
        (dict(isolate=(4,)), ["isolate", "1 to 3"]),
        (dict(isolate=(1, 1)), ["isolate", "distinct"]),
        (dict(isolate=(True,)), ["isolate"]),
        (dict(isolate=1), ["isolate"]),
        (dict(counts=(1, 2), isolate=(2,)), ["isolate", "odd count must be isolated"]),
    ],
)
def test_bad_parameters_raise_and_write_nothing(tmp_path, params, words):
    bad = CapArrayParams(**{**dict(counts=(8, 16, 8), unit=62.5), **params})
    with pytest.raises(ParameterError) as error:
        caparray.build(bad, tmp_path)
    for word in words:
        assert word in str(error.value)
    assert list(tmp_path.iterdir()) == []


def test_limits_themselves_build(tmp_path):
    for params in (CapArrayParams((1,), 14.0), CapArrayParams((128, 128), 14.0)):
        caparray.build(params, tmp_path)
        assert (tmp_path / "gds" / f"{params.name}.gds").is_file()


def test_unit_side_gives_the_unit_capacitance():
    area, perimeter = pdk.cmim_density()
    for unit in (14.0, 62.5, 100.0, 1200.0):
        side = caparray.side(unit)
        assert area * side ** 2 + perimeter * 4 * side == pytest.approx(unit, rel=0.003)
    assert caparray.side(62.5) == 6.4


@pytest.mark.parametrize("counts, doubled", [((8, 16, 8), (8, 16, 8)), ((1, 1), (2, 2)), ((1, 2), (1, 2)),
                                             ((3, 5), (6, 10)), ((3, 4, 5), (6, 8, 10)), ((1,), (1,))])
def test_columns_hold_the_doubled_counts_and_are_symmetric(counts, doubled):
    rows, order = caparray.shape(counts)
    active = [group for group in order if group]
    assert tuple(rows * active.count(group) for group in range(1, len(counts) + 1)) == doubled
    assert order == order[::-1]


def test_isolated_group_has_only_dummy_neighbours():
    rows, order = caparray.shape((8, 16, 8), (1,))
    assert (rows, order) == (4, [2, 3, 2, 0, 1, 0, 1, 0, 2, 3, 2])
    for counts, isolate in (((8, 16, 8), (1,)), ((1, 2), (1,)), ((2, 2, 3), (3,)), ((8, 16, 8), (1, 3))):
        order = [0, *caparray.shape(counts, isolate)[1], 0]
        for index, group in enumerate(order):
            if group in isolate:
                assert order[index - 1] == order[index + 1] == 0, (counts, isolate, order)


def test_canonical_on_the_grid_is_isolated():
    canonical = build.grid()["caparray"][0]
    assert canonical.name == "caps_u62p5_8to16to8_i1" and canonical.isolate == (1,)


def test_canonical_shape_and_middle_dummy():
    assert caparray.shape((8, 16, 8)) == (4, [2, 3, 1, 2, 0, 2, 1, 3, 2])
    # an odd group takes the middle column itself, so no dummy column is needed
    assert caparray.shape((1, 2)) == (1, [2, 1, 2])


def test_schematic_and_layout_hold_the_same_units():
    module = caparray.netlist(CANONICAL)
    drawing = caparray.layout(CANONICAL)
    side = caparray.side(CANONICAL.unit)
    rows, order = caparray.shape(CANONICAL.counts)
    ring = 2 * (rows + len(order)) + 4 + rows * order.count(0)
    assert schematic_devices(module) == Counter({("cap_cmim", side, side): 32 + ring})
    assert layout_devices(drawing) == Counter({("cap_cmim", side, side): 32 + ring})

    nets = Counter()
    for instance in module.instances.values():
        nets[tuple(sorted(conn.name for conn in instance.conns.values()))] += 1
    assert nets == Counter({("B1", "T1"): 8, ("B2", "T2"): 16, ("B3", "T3"): 8, ("D", "D"): ring})


def test_every_port_has_a_pin():
    drawing = caparray.layout(CANONICAL)
    assert labels(drawing, ("Metal5", "TopMetal1")) == set(CANONICAL.ports)


def test_grid_has_the_required_ratios():
    counts = {params.counts for params in build.grid()["caparray"]}
    assert {(1, 1), (1, 2), (3, 5), (8, 16, 8)} <= counts
    assert any(len(group) == 1 for group in counts)
