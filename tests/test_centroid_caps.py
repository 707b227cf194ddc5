import klayout.db as db
import pytest

from dhara import pdk
from dhara.cells import caparray, common
from dhara.cells.caparray import CapArrayParams
from dhara.cells.common import Grouping
from dhara.checks import centroid

CANONICAL = CapArrayParams((8, 16, 8), 62.5)


def write(folder, params, drawing=None):
    drawing = drawing or caparray.layout(params)
    return common.write_views(params.name, common.spice(caparray.netlist(params)), drawing, folder)


def check(folder, params, drawing=None, groupings=None):
    spice, gds = write(folder, params, drawing)
    return centroid.check_cell(gds, spice, params.name, groupings or caparray.centroid_groups(params))


def faults(results):
    return [fault for result in results for fault in result.faults]


def move_unit(drawing, params, group, dx_dbu, dy_dbu=0, which=1):
    """Shift the which-th unit (counted from the bottom left) of a group by a few dbu."""
    rows, order = caparray.shape(params.counts)
    width = caparray.side(params.unit)
    pitch = pdk.grid(width + caparray.GAP)
    columns = [index + 1 for index, member in enumerate(order) if member == group]
    spots = [(round(column * pitch / pdk.DBU), round(row * pitch / pdk.DBU))
             for column in columns for row in range(1, rows + 1)]
    x, y = spots[which]
    for instance in drawing.cell.each_inst():
        if (instance.trans.disp.x, instance.trans.disp.y) == (x, y):
            instance.transform(db.Trans(db.Vector(dx_dbu, dy_dbu)))
            return drawing
    raise AssertionError(f"no unit placed at {x}, {y}")


def test_clean_array_passes(tmp_path):
    results = check(tmp_path, CANONICAL)
    assert faults(results) == []
    rows = {row[0]: row for row in results[0].rows}
    assert {pin: row[1] for pin, row in rows.items()} == {"T1": 8, "T2": 16, "T3": 8}
    assert all(row[2] == row[3] == 0 for row in rows.values())


def test_one_unit_moved_fails_and_one_dbu_passes(tmp_path):
    # a C1 unit moved by 8 dbu moves the centroid of its 8 units by exactly 1 dbu
    inside = move_unit(caparray.layout(CANONICAL), CANONICAL, 1, 8)
    assert faults(check(tmp_path / "inside", CANONICAL, inside)) == []
    outside = move_unit(caparray.layout(CANONICAL), CANONICAL, 1, 9)
    assert faults(check(tmp_path / "outside", CANONICAL, outside)) == [
        "centroid of T1 is +1.1 dbu from the array centre in x, beyond 1 dbu"]


def test_unit_moved_in_y_fails(tmp_path):
    moved = move_unit(caparray.layout(CANONICAL), CANONICAL, 2, 0, -20, which=5)
    assert faults(check(tmp_path, CANONICAL, moved)) == [
        "centroid of T2 is -1.2 dbu from the array centre in y, beyond 1 dbu"]


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_two_groups_moved_unequally_are_both_named(tmp_path, first, second):
    drawing = move_unit(caparray.layout(CANONICAL), CANONICAL, first, 16)
    drawing = move_unit(drawing, CANONICAL, second, -32)
    assert sorted(faults(check(tmp_path, CANONICAL, drawing))) == sorted([
        f"centroid of T{first} is +2.0 dbu from the array centre in x, beyond 1 dbu",
        f"centroid of T{second} is -4.0 dbu from the array centre in x, beyond 1 dbu"])


def test_odd_group_off_centre_fails(tmp_path):
    params = CapArrayParams((1, 2), 62.5)
    assert faults(check(tmp_path / "centred", params)) == []
    drawing = caparray.layout(params, order=[1, 2, 2])
    found = faults(check(tmp_path / "off", params, drawing))
    pitch = pdk.grid(caparray.side(62.5) + caparray.GAP) / pdk.DBU
    assert found == [f"centroid of T1 is {-pitch:+.1f} dbu from the array centre in x, beyond 1 dbu",
                     f"centroid of T2 is {pitch / 2:+.1f} dbu from the array centre in x, beyond 1 dbu"]


def test_unit_count_against_the_schematic_fails(tmp_path):
    spice, gds = write(tmp_path, CANONICAL)
    text = spice.read_text()
    extra = "xc1_extra\n+ T1 B1 \n+ cap_cmim\n+ w='6.4u' l='6.4u' m='1'\n"
    spice.write_text(text.replace(".ENDS", extra + ".ENDS"))
    found = faults(centroid.check_cell(gds, spice, CANONICAL.name, caparray.centroid_groups(CANONICAL)))
    assert found == ["T1: 8 devices drawn, 9 in the schematic"]


def test_missing_gds_fails(tmp_path):
    spice, gds = write(tmp_path, CANONICAL)
    gds.unlink()
    with pytest.raises(centroid.CentroidError, match="no such layout"):
        centroid.check_cell(gds, spice, CANONICAL.name, caparray.centroid_groups(CANONICAL))


def test_garbled_gds_fails(tmp_path):
    spice, gds = write(tmp_path, CANONICAL)
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(centroid.CentroidError, match="cannot read|no cell"):
        centroid.check_cell(gds, spice, CANONICAL.name, caparray.centroid_groups(CANONICAL))


def test_layout_without_plates_fails(tmp_path):
    spice, _ = write(tmp_path, CANONICAL)
    empty = common.write_views("empty", "", caparray.Drawing(CANONICAL.name), tmp_path / "empty")[1]
    with pytest.raises(centroid.CentroidError, match="no MIM plate"):
        centroid.check_cell(empty, spice, CANONICAL.name, caparray.centroid_groups(CANONICAL))


def test_garbled_netlist_fails(tmp_path):
    spice, gds = write(tmp_path, CANONICAL)
    spice.write_text(spice.read_text().replace("+ T1 B1 \n", "+ T1 B1 D \n", 1))
    with pytest.raises(centroid.CentroidError, match="3 nodes, not 2"):
        centroid.check_cell(gds, spice, CANONICAL.name, caparray.centroid_groups(CANONICAL))


def test_array_reference_on_transistors_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="transistor and capacitor"):
        check(tmp_path, CANONICAL, groupings=[Grouping("T", ("T1",), reference="array"),
                                              Grouping("D", ("T1",))])
    with pytest.raises(centroid.CentroidError, match="unknown centroid reference"):
        check(tmp_path, CANONICAL, groupings=[Grouping("T", ("T1",), reference="middle")])
