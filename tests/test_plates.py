import math

import klayout.db as db
import pytest

from dhara import build, pdk
from dhara.cells import caparray, common
from dhara.cells.caparray import CapArrayParams
from dhara.checks import mim, plates
from dhara.pdk import RULES

CANONICAL = CapArrayParams((8, 16, 8), 62.5)
PITCH = caparray.unit_pitch(CANONICAL)
WIDTH = caparray.side(62.5)
ROWS, ORDER = caparray.shape(CANONICAL.counts)

# buses of the plain 8:16:8 array, and a span above its right ring column that no exit crosses
TOP_BASE = (ROWS + 1) * PITCH + WIDTH + 2.0
BOTTOM_BASE = -RULES["m5_over_mim"] - 1.0
CLEAR = ((len(ORDER) + 1) * PITCH + 1.0, (len(ORDER) + 1) * PITCH + 3.0)


def write(folder, drawing, params=CANONICAL):
    return common.write_views(params.name, common.spice(caparray.netlist(params)), drawing, folder)[1]


def column_of(group, which=0):
    _, order = caparray.shape(CANONICAL.counts)
    return [index + 1 for index, member in enumerate(order) if member == group][which]


def spur(drawing, source_group, target_group, past, pick=(0, 0)):
    """A Metal4 spur from the exit strap of a source_group column that rises past um into the
    footprint of the first unit of the neighbouring target_group column."""
    source, target = column_of(source_group, pick[0]), column_of(target_group, pick[1])
    assert abs(source - target) == 1
    strap = source * PITCH + WIDTH / 2
    first = PITCH
    margin = RULES["m5_over_mim"]
    if target > source:
        end = target * PITCH - margin + 0.8
        riser = (end - 0.3, end)
    else:
        end = target * PITCH + WIDTH + margin - 0.8
        riser = (end, end + 0.3)
    drawing.box("Metal4", min(strap, end), first - 1.2, max(strap, end), first - 0.71)
    drawing.box("Metal4", riser[0], first - 1.2, riser[1], first - margin + past)
    return drawing


def test_clean_array_passes(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    result = plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL), PITCH)
    assert result.faults == [] and result.worst[0] == result.crossing[0] == 0
    assert result.judged == sum(common.doubled(CANONICAL.counts))
    assert plates.format_result(result)[0].endswith(
        "32 units judged, largest foreign overlap 0.000000 um2, largest B/T crossing 0.000000 um2: pass")


def test_foreign_spur_just_inside_a_footprint_fails(tmp_path):
    # B2 reaches 5 nm under the footprint of a C1 unit; stopping at its edge passes
    touching = spur(caparray.layout(CANONICAL), 2, 1, 0.0, pick=(1, 0))
    assert plates.check_cell(write(tmp_path / "edge", touching), CANONICAL.name,
                             caparray.plates(CANONICAL), PITCH).faults == []
    inside = spur(caparray.layout(CANONICAL), 2, 1, 0.005, pick=(1, 0))
    result = plates.check_cell(write(tmp_path / "inside", inside), CANONICAL.name,
                               caparray.plates(CANONICAL), PITCH)
    assert len(result.faults) == 1
    assert result.faults[0].startswith("B2 on Metal4 covers") and "T1/B1 unit" in result.faults[0]
    assert result.worst[1:3] == ("B2", "Metal4")


@pytest.mark.parametrize("larger", ["B1", "B3"])
def test_the_larger_overlap_is_reported_as_worst(tmp_path, larger):
    # a B1 spur under a C3 unit and a B3 spur under a C1 unit, unequal in both orders
    drawing = caparray.layout(CANONICAL)
    drawing = spur(drawing, 1, 3, 0.5 if larger == "B1" else 0.1)
    drawing = spur(drawing, 3, 1, 0.5 if larger == "B3" else 0.1, pick=(1, 1))
    result = plates.check_cell(write(tmp_path, drawing), CANONICAL.name, caparray.plates(CANONICAL), PITCH)
    assert len(result.faults) == 2
    assert result.worst[1] == larger
    assert result.worst[0] * pdk.DBU ** 2 == pytest.approx(0.3 * 0.5)


def test_undeclared_pair_fails(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    result = plates.check_cell(gds, CANONICAL.name, [("T1", "B1"), ("T2", "B2")], PITCH)
    assert any("T3/B3, which is no declared pair" in fault for fault in result.faults)


def test_declared_pair_with_no_unit_fails(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    result = plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL) + [("T4", "B4")], PITCH)
    assert result.faults == ["no unit has plates T4/B4"]


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    with pytest.raises(plates.PlatesError, match="nothing to check"):
        plates.check_cell(gds, CANONICAL.name, [], PITCH)
    with pytest.raises(plates.PlatesError, match="no cell other"):
        plates.check_cell(gds, "other", caparray.plates(CANONICAL), PITCH)
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(plates.PlatesError, match="cannot read|no cell"):
        plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL), PITCH)
    gds.unlink()
    with pytest.raises(plates.PlatesError, match="no such layout"):
        plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL), PITCH)
    empty = write(tmp_path / "empty", caparray.Drawing(CANONICAL.name))
    with pytest.raises(plates.PlatesError, match="no MIM plate"):
        plates.check_cell(empty, CANONICAL.name, caparray.plates(CANONICAL), PITCH)


def test_every_grid_array_declares_its_pairs():
    cells = {name: (pairs, pitch) for name, _, pairs, pitch in plates.grid_cells()}
    grid = build.grid()["caparray"]
    assert set(cells) == {params.name for params in grid}
    for params in grid:
        assert cells[params.name] == (caparray.plates(params), caparray.unit_pitch(params))


def judge(folder, drawing, pitch=PITCH):
    return plates.check_cell(write(folder, drawing), CANONICAL.name, caparray.plates(CANONICAL), pitch)


def unit_at(drawing, row, column):
    spot = (round(column * PITCH / pdk.DBU), round(row * PITCH / pdk.DBU))
    for instance in drawing.cell.each_inst():
        if (instance.trans.disp.x, instance.trans.disp.y) == spot:
            return instance
    raise AssertionError(f"no unit at row {row}, column {column}")


def lacks(row, column, sides):
    group = ORDER[column - 1]
    return (f"T{group}/B{group} unit at ({column * PITCH + WIDTH / 2:.3f}, {row * PITCH + WIDTH / 2:.3f})"
            f" has no unit {PITCH:.3f} um away on its {sides}")


def wire(drawing, net, layer, left, bottom, right, top):
    """A box with a label, which the check reads as metal of net."""
    drawing.box(layer, left, bottom, right, top)
    drawing.label(layer, net, (left + right) / 2, (bottom + top) / 2)
    return drawing


@pytest.mark.parametrize("shift", [(0, 0), (1, 0), (-1, 0), (0, 1), (0, -1)])
def test_ring_neighbour_at_the_pitch_passes_and_one_dbu_off_fails(tmp_path, shift):
    drawing = caparray.layout(CANONICAL)
    unit_at(drawing, 2, 0).transform(db.Trans(db.Vector(*shift)))
    result = judge(tmp_path, drawing)
    assert result.judged == 32
    assert result.faults == ([] if shift == (0, 0) else [lacks(2, 1, "left side")])


@pytest.mark.parametrize("removed, faults", [
    ((2, 0), [lacks(2, 1, "left side")]),
    ((2, 10), [lacks(2, 9, "right side")]),
    ((0, 3), [lacks(1, 3, "bottom side")]),
    ((5, 3), [lacks(4, 3, "top side")]),
    ((2, 5), [lacks(2, 4, "right side"), lacks(2, 6, "left side")]),
], ids=["left", "right", "bottom", "top", "inner dummy column"])
def test_missing_neighbour_fails_and_names_its_side(tmp_path, removed, faults):
    drawing = caparray.layout(CANONICAL)
    unit_at(drawing, *removed).delete()
    assert judge(tmp_path, drawing).faults == faults


def test_neighbour_of_another_size_fails(tmp_path):
    drawing = caparray.layout(CANONICAL)
    unit_at(drawing, 2, 0).delete()
    drawing.box("MIM", 0, 2 * PITCH, WIDTH - 0.005, 2 * PITCH + WIDTH - 0.005)
    assert judge(tmp_path, drawing).faults == [lacks(2, 1, "left side")]


def test_declared_pitch_other_than_the_drawn_one_fails_every_unit(tmp_path):
    result = judge(tmp_path, caparray.layout(CANONICAL), PITCH + 0.005)
    assert len(result.faults) == 32
    assert all(fault.endswith("um away on its left, right, bottom and top sides") for fault in result.faults)


@pytest.mark.parametrize("pitch", [None, 0, 0.0, -PITCH, "9.0", True, math.nan, math.inf, PITCH + 0.0004])
def test_missing_or_bad_pitch_fails(tmp_path, pitch):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    with pytest.raises(plates.PlatesError, match="unit pitch"):
        plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL), pitch)


def test_generator_without_a_pitch_fails_every_array(tmp_path, monkeypatch):
    monkeypatch.delattr(caparray, "unit_pitch")
    report = tmp_path / "plates.txt"
    assert plates.main(["--build", str(tmp_path), "--report", str(report)]) == 1
    failed = [line for line in report.read_text().splitlines() if "no unit pitch declared" in line]
    assert len(failed) == len(build.grid()["caparray"])


@pytest.mark.parametrize("over", [0.0, 0.005])
def test_bottom_plate_at_the_edge_of_another_top_plate_passes_and_5nm_over_fails(tmp_path, over):
    bus = caparray._top_bus(TOP_BASE, 2)
    drawing = wire(caparray.layout(CANONICAL), "B1", "Metal5", CLEAR[0], bus[0] - 1.0, CLEAR[1], bus[0] + over)
    result = judge(tmp_path, drawing)
    if not over:
        assert result.faults == [] and result.crossing[0] == 0
        return
    assert len(result.faults) == 1
    assert result.faults[0].startswith(f"B1 on Metal5 crosses T2 on TopMetal1, 0.010000 um2 at ({sum(CLEAR) / 2:.3f},")
    assert result.crossing[1:5] == ("B1", "Metal5", "T2", "TopMetal1")
    assert plates.format_result(result)[0].endswith("largest B/T crossing 0.010000 um2 (B1 on Metal5 with T2 on"
                                                    f" TopMetal1 at {result.crossing[5]}): FAIL")


def test_mim_plate_counts_as_its_top_plate_net(tmp_path):
    # a B1 Metal4 box under a C2 unit: the footprint rule and the crossing rule both see it
    x, y = PITCH + 1.0, 2 * PITCH + 1.0
    result = judge(tmp_path, wire(caparray.layout(CANONICAL), "B1", "Metal4", x, y, x + 1.0, y + 1.0))
    assert f"B1 on Metal4 crosses T2 on MIM, 1.000000 um2 at ({x + 0.5:.3f}, {y + 0.5:.3f})" in result.faults
    assert any(fault.startswith("B1 on Metal4 covers 1.000000 um2 of the T2/B2 unit") for fault in result.faults)


@pytest.mark.parametrize("larger", ["B1", "B3"])
def test_the_larger_crossing_is_reported_as_worst(tmp_path, larger):
    # B1 into the T2 bus and B3 into the T1 bus, each from below, unequal in both orders
    over = {"B1": 0.1, "B3": 0.1, larger: 0.5}
    first, second = caparray._top_bus(TOP_BASE, 1)[0], caparray._top_bus(TOP_BASE, 2)[0]
    drawing = wire(caparray.layout(CANONICAL), "B1", "Metal5", CLEAR[0], second - 1.0, CLEAR[1], second + over["B1"])
    drawing = wire(drawing, "B3", "Metal5", CLEAR[0], first - 0.8, CLEAR[1], first + over["B3"])
    result = judge(tmp_path, drawing)
    assert len(result.faults) == 2
    assert result.crossing[1:5] == ((larger, "Metal5", "T2", "TopMetal1") if larger == "B1"
                                    else (larger, "Metal5", "T1", "TopMetal1"))
    assert result.crossing[0] * pdk.DBU ** 2 == pytest.approx(2.0 * 0.5)


@pytest.mark.parametrize("net, layer, bus, under", [
    ("B2", "Metal5", caparray._top_bus(TOP_BASE, 2), ("T2", "TopMetal1")),
    ("B1", "Metal4", caparray._bottom_bus(BOTTOM_BASE, 2), ("B2", "Metal5")),
    ("T1", "TopMetal2", caparray._top_bus(TOP_BASE, 3), ("T3", "TopMetal1")),
], ids=["own group", "two bottom plates", "two top plates"])
def test_crossings_within_a_group_or_of_like_plates_are_not_judged(tmp_path, net, layer, bus, under):
    box = db.DBox(CLEAR[0], bus[0] + 0.2, CLEAR[1], bus[1] - 0.2)
    gds = write(tmp_path, wire(caparray.layout(CANONICAL), net, layer, box.left, box.bottom, box.right, box.top))
    result = plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL), PITCH)
    assert result.faults == [] and result.crossing[0] == 0

    # the box is read on its net and lies over or under the bus, so the case is not empty
    metal = mim.read(gds, CANONICAL.name).metal
    overlap = metal[net][layer] & metal[under[0]][under[1]] & db.Region(box.to_itype(pdk.DBU))
    assert overlap.area() * pdk.DBU ** 2 == pytest.approx(box.area())
