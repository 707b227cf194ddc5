import pytest

from dhara import build, pdk
from dhara.cells import caparray, common
from dhara.cells.caparray import CapArrayParams
from dhara.checks import plates
from dhara.pdk import RULES

CANONICAL = CapArrayParams((8, 16, 8), 62.5)
PITCH = pdk.grid(caparray.side(62.5) + caparray.GAP)
WIDTH = caparray.side(62.5)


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
    result = plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL))
    assert result.faults == [] and result.worst[0] == 0


def test_foreign_spur_just_inside_a_footprint_fails(tmp_path):
    # B2 reaches 5 nm under the footprint of a C1 unit; stopping at its edge passes
    touching = spur(caparray.layout(CANONICAL), 2, 1, 0.0, pick=(1, 0))
    assert plates.check_cell(write(tmp_path / "edge", touching), CANONICAL.name,
                             caparray.plates(CANONICAL)).faults == []
    inside = spur(caparray.layout(CANONICAL), 2, 1, 0.005, pick=(1, 0))
    result = plates.check_cell(write(tmp_path / "inside", inside), CANONICAL.name, caparray.plates(CANONICAL))
    assert len(result.faults) == 1
    assert result.faults[0].startswith("B2 on Metal4 covers") and "T1/B1 unit" in result.faults[0]
    assert result.worst[1:3] == ("B2", "Metal4")


@pytest.mark.parametrize("larger", ["B1", "B3"])
def test_the_larger_overlap_is_reported_as_worst(tmp_path, larger):
    # a B1 spur under a C3 unit and a B3 spur under a C1 unit, unequal in both orders
    drawing = caparray.layout(CANONICAL)
    drawing = spur(drawing, 1, 3, 0.5 if larger == "B1" else 0.1)
    drawing = spur(drawing, 3, 1, 0.5 if larger == "B3" else 0.1, pick=(1, 1))
    result = plates.check_cell(write(tmp_path, drawing), CANONICAL.name, caparray.plates(CANONICAL))
    assert len(result.faults) == 2
    assert result.worst[1] == larger
    assert result.worst[0] * pdk.DBU ** 2 == pytest.approx(0.3 * 0.5)


def test_undeclared_pair_fails(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    result = plates.check_cell(gds, CANONICAL.name, [("T1", "B1"), ("T2", "B2")])
    assert any("T3/B3, which is no declared pair" in fault for fault in result.faults)


def test_declared_pair_with_no_unit_fails(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    result = plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL) + [("T4", "B4")])
    assert result.faults == ["no unit has plates T4/B4"]


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    gds = write(tmp_path, caparray.layout(CANONICAL))
    with pytest.raises(plates.PlatesError, match="nothing to check"):
        plates.check_cell(gds, CANONICAL.name, [])
    with pytest.raises(plates.PlatesError, match="no cell other"):
        plates.check_cell(gds, "other", caparray.plates(CANONICAL))
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(plates.PlatesError, match="cannot read|no cell"):
        plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL))
    gds.unlink()
    with pytest.raises(plates.PlatesError, match="no such layout"):
        plates.check_cell(gds, CANONICAL.name, caparray.plates(CANONICAL))
    empty = write(tmp_path / "empty", caparray.Drawing(CANONICAL.name))
    with pytest.raises(plates.PlatesError, match="no MIM plate"):
        plates.check_cell(empty, CANONICAL.name, caparray.plates(CANONICAL))


def test_every_grid_array_declares_its_pairs():
    cells = {name: pairs for name, _, pairs in plates.grid_cells()}
    assert set(cells) == {params.name for params in build.grid()["caparray"]}
