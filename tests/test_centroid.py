import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dhara import build
from dhara.cells.common import Grouping
from dhara.checks import centroid
from devices import patched_build

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layouts", ROOT / "tests" / "cases" / "centroid" / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)
PAIR = [Grouping("D", ("D1", "D2")), Grouping("G", ("G1", "G2"))]


def case(tmp_path, devices, schematic=None, groupings=PAIR, name="case"):
    gds, spice = layouts.write(tmp_path, name, devices, schematic)
    return centroid.check_cell(gds, spice, name, groupings)


def faults(results):
    return [fault for result in results for fault in result.faults]


def abba(shift=0.0, y=0.0):
    """A B B A at a 2 um pitch; shift moves the last A."""
    return [(0, y, "D1", "G1"), (2, y, "D2", "G2"), (4, y, "D2", "G2"), (6 + shift, y, "D1", "G1")]


def test_common_centroid_passes(tmp_path):
    results = case(tmp_path, abba())
    assert faults(results) == []
    assert [row[1] for row in results[0].rows] == [2, 2]
    assert all(row[2] == row[3] == 0 for result in results for row in result.rows)


def test_pmos_devices_are_read(tmp_path):
    devices = [(x, y, drain, gate, "p") for x, y, drain, gate in abba()]
    assert faults(case(tmp_path, devices)) == []


def test_two_dbu_apart_fails_and_one_passes(tmp_path):
    # moving one of two A devices by d moves side A's centroid by d / 2
    assert faults(case(tmp_path / "one", abba(shift=0.002))) == []
    found = faults(case(tmp_path / "two", abba(shift=0.004)))
    assert len(found) == 2 and all("2.0 dbu apart in x" in fault for fault in found)


def test_spread_declared_by_the_generator_is_held(tmp_path):
    wide = [Grouping("D", ("D1", "D2"), spread=500)]
    assert faults(case(tmp_path / "inside", abba(shift=0.998), groupings=wide)) == []
    found = faults(case(tmp_path / "outside", abba(shift=1.004), groupings=wide))
    assert len(found) == 1 and "502.0 dbu apart in x" in found[0]


def test_abab_fails(tmp_path):
    devices = [(0, 0, "D1", "G1"), (2, 0, "D2", "G2"), (4, 0, "D1", "G1"), (6, 0, "D2", "G2")]
    found = faults(case(tmp_path, devices))
    assert len(found) == 2 and all("D1 and D2" in fault or "G1 and G2" in fault for fault in found)
    assert all("2000.0 dbu apart in x" in fault for fault in found)


def test_offset_in_y_fails(tmp_path):
    devices = abba()[:2] + [(4, 0.01, "D2", "G2"), (6, 0, "D1", "G1")]
    found = faults(case(tmp_path, devices))
    assert len(found) == 2 and all("5.0 dbu apart in y" in fault for fault in found)


THREE = [Grouping("D", ("D1", "D2", "D3"))]
# centres: one group 3 dbu right of another, a third 2 dbu left, so the spread is 5 dbu from the extremes
OFFSETS = {"D1": 0.0, "D2": 0.006, "D3": -0.004}


@pytest.mark.parametrize("order", [("D1", "D2", "D3"), ("D3", "D2", "D1"), ("D2", "D3", "D1")])
def test_unequal_offsets_in_any_order(tmp_path, order):
    devices = []
    for slot, pin in enumerate(order):
        devices += [(slot * 2, 0, pin, "G1"), (20 - slot * 2 + OFFSETS[pin], 0, pin, "G1")]
    results = case(tmp_path, devices, groupings=THREE)
    found = faults(results)
    assert found == ["centroids of D3 and D2 are 5.0 dbu apart in x, above 1 dbu"]
    offsets = {row[0]: row[2] for row in results[0].rows}
    assert offsets["D2"] - offsets["D3"] == pytest.approx(5.0)
    assert offsets["D1"] - offsets["D3"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [("D1", "D2"), ("D2", "D1")])
def test_the_offset_group_is_named(tmp_path, first, second):
    devices = [(0, 0, first, "G1"), (2, 0, second, "G1"), (4, 0, second, "G1"), (6.01, 0, first, "G1")]
    found = faults(case(tmp_path, devices, groupings=[Grouping("D", ("D1", "D2"))]))
    assert found == [f"centroids of {second} and {first} are 5.0 dbu apart in x, above 1 dbu"]


def test_count_against_the_schematic_fails(tmp_path):
    found = faults(case(tmp_path, abba(), schematic=abba() + [(8, 0, "D1", "G1"), (10, 0, "D2", "G2")]))
    assert "D1: 2 devices drawn, 3 in the schematic" in found
    assert "G2: 2 devices drawn, 3 in the schematic" in found


def test_group_with_no_device_fails(tmp_path):
    devices = [(x, y, "D1", "G1") for x, y, _, _ in abba()]
    found = faults(case(tmp_path, devices, schematic=devices))
    assert any("no device reaches D2" in fault for fault in found)


def test_missing_gds_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    gds.unlink()
    with pytest.raises(centroid.CentroidError, match="no such layout"):
        centroid.check_cell(gds, spice, "case", PAIR)


def test_garbled_gds_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    gds.write_bytes(gds.read_bytes()[:200])
    with pytest.raises(centroid.CentroidError, match="cannot read|no cell"):
        centroid.check_cell(gds, spice, "case", PAIR)


def test_empty_gds_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    gds.write_bytes(b"")
    with pytest.raises(centroid.CentroidError):
        centroid.check_cell(gds, spice, "case", PAIR)


def test_gds_without_transistors_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", [])
    layouts.write(tmp_path / "netlist", "case", abba())
    with pytest.raises(centroid.CentroidError, match="no transistor"):
        centroid.check_cell(gds, tmp_path / "netlist" / "case.spice", "case", PAIR)


def test_wrong_cell_name_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    with pytest.raises(centroid.CentroidError, match="no cell other"):
        centroid.check_cell(gds, spice, "other", PAIR)


def test_garbled_netlist_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    spice.write_text(spice.read_text().replace("sg13_lv_nmos", "nfet"))
    with pytest.raises(centroid.CentroidError, match="cannot read the instance"):
        centroid.check_cell(gds, spice, "case", PAIR)


def test_no_grouping_fails(tmp_path):
    gds, spice = layouts.write(tmp_path, "case", abba())
    with pytest.raises(centroid.CentroidError, match="nothing to check"):
        centroid.check_cell(gds, spice, "case", [])


def test_every_grid_pair_mirror_and_array_declares_its_groups():
    # make test runs the check itself on every built grid cell
    grid = build.grid()
    cells = {name: groupings for name, _, _, groupings in centroid.grid_cells()}
    assert set(cells) == {params.name for params in grid["diffpair"] + grid["mirror"] + grid["caparray"]}
    assert all(cells[params.name] == PAIR for params in grid["diffpair"])
    for params in grid["mirror"]:
        assert cells[params.name] == [Grouping("D", params.ports[:-2])]
    for params in grid["caparray"]:
        assert cells[params.name] == [Grouping("T", params.ports[:-1:2], reference="array")]


def test_abab_probe_fails_the_check(tmp_path):
    copy = patched_build(tmp_path, "pair_abab.patch")
    run = subprocess.run([sys.executable, "-m", "dhara.checks.centroid", "--blocks"], cwd=copy, capture_output=True,
                         text=True)
    assert run.returncode == 1
    report = (copy / "build" / "checks" / "centroid.txt").read_text()
    one_row = [params.name for params in build.grid()["diffpair"] if params.rows == 1]
    failed = {line.split()[0] for line in report.splitlines() if line.endswith(": FAIL") and not line.startswith("centroid:")}
    assert failed == set(one_row)
    assert "apart in x" in run.stdout

    # ABAB puts side B one device pitch right of side A, so the spread must equal the clean pitch
    canonical = build.grid()["diffpair"][0]
    clean = tmp_path / "clean"
    build.GENERATORS["diffpair"][1](canonical, clean)
    xs = sorted({device.x for device in centroid.read_devices(clean / "gds" / f"{canonical.name}.gds", canonical.name)})
    pitch = xs[1] - xs[0]
    assert {b - a for a, b in zip(xs, xs[1:])} == {pitch}
    assert f"centroids of D1 and D2 are {pitch:.1f} dbu apart in x" in report.split(canonical.name, 1)[1]
