import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import pytest

from dhara.cells import guardring
from dhara.cells.common import Ring, Shield
from dhara.checks import rings

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layouts", ROOT / "tests" / "cases" / "rings" / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)
P_RING = [Ring("p", "B", 2)]
SHIELD = Shield("B", "Metal3", "VG", "Metal2")


def check(tmp_path, case, declared=P_RING):
    return rings.check_cell(getattr(layouts, case)(tmp_path), layouts.CELL, declared)


def check_shields(tmp_path, case, declared=(SHIELD,)):
    return rings.check_shields(getattr(layouts, case)(tmp_path), layouts.CELL, list(declared))


def faults(results):
    return [fault for result in results for fault in result.faults]


@pytest.mark.parametrize("case, declared", [
    ("clean_p", P_RING),
    ("clean_n", [Ring("n", "B", 2)]),
    ("empty_ring", [Ring("p", "B", 0)]),
    ("two_rings", [Ring("p", "B", 2), Ring("p", "VSS", 2)]),
])
def test_clean_ring_passes(tmp_path, case, declared):
    results = check(tmp_path, case, declared)
    assert faults(results) == []
    assert [(result.candidate.holes, result.candidate.gates) for result in results] == \
           [(1, ring.devices) for ring in declared]
    assert "outer (-4.000, -3.000) to (4.000, 3.000) um, inner (-3.400, -2.400) to (3.400, 2.400) um" \
           in rings.format_result(results[0])[1]


@pytest.mark.parametrize("case, declared, expected", [
    ("no_ring", P_RING, "no closed p ring"),
    ("activ_cut", P_RING, "no closed p ring"),
    ("metal_cut", P_RING, "no closed p ring"),
    ("no_contacts", P_RING, "the ring's ptap is on an unlabelled net, not B"),
    ("other_net", P_RING, "the ring's Metal1 is on net VSS, not B"),
    ("beside", P_RING, "no closed p ring holds 2 gates; the closed p rings hold 0"),
    ("gate_outside", P_RING, "no closed p ring holds 2 gates; the closed p rings hold 1"),
    ("bar", P_RING, "has 2 holes, so it is not a ring"),
    ("clean_n", P_RING, "no closed p ring"),
    ("clean_p", P_RING * 2, "already the ring on B"),
])
def test_faulty_ring_fails(tmp_path, case, declared, expected):
    results = check(tmp_path, case, declared)
    assert not results[-1].passed
    assert any(expected in fault for fault in faults(results))
    assert "FAIL" in rings.format_result(results[-1])[0]


def test_missing_contacts_leave_the_metal_on_the_label(tmp_path):
    assert faults(check(tmp_path, "no_contacts")) == ["the ring's ptap is on an unlabelled net, not B"]


@pytest.mark.parametrize("spoil, cell, declared, expected", [
    (lambda gds: gds.unlink(), layouts.CELL, P_RING, "no such layout"),
    (lambda gds: gds.write_bytes(random.Random(7).randbytes(512)), layouts.CELL, P_RING, "cannot read"),
    (lambda gds: gds.write_bytes(b""), layouts.CELL, P_RING, "empty"),
    (lambda gds: None, "other", P_RING, "no cell other"),
    (lambda gds: None, layouts.CELL, [], "nothing to check"),
])
def test_bad_input_raises(tmp_path, spoil, cell, declared, expected):
    gds = layouts.clean_p(tmp_path)
    spoil(gds)
    with pytest.raises(rings.RingsError, match=expected):
        rings.check_cell(gds, cell, declared)


def test_wrong_dbu_raises(tmp_path):
    sketch = layouts.Sketch()
    sketch.layout.dbu = 0.0005
    sketch.ring("p")
    with pytest.raises(rings.RingsError, match="database unit"):
        rings.check_cell(sketch.write(tmp_path, "fine"), layouts.CELL, P_RING)


@pytest.mark.parametrize("text", [None, "[[diffpair]\ntype = 'n'\n", "[[diffpair]]\nwidth = 4.0\n"])
def test_bad_grid_raises(tmp_path, text):
    grid = tmp_path / "grid.toml"
    if text is not None:
        grid.write_text(text)
    with pytest.raises(rings.RingsError, match="cannot read the grid"):
        rings.grid_cells(grid, tmp_path)


def test_cli_fails_with_no_declared_ring(tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text("# no cells\n")
    report = tmp_path / "rings.txt"
    run = subprocess.run([sys.executable, "-m", "dhara.checks.rings", "--grid", str(grid), "--build", str(tmp_path),
                          "--report", str(report)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "rings: 0 cells, 1 failures: FAIL"
    assert "no grid cell declares a ring" in report.read_text()


@pytest.mark.parametrize("case", ["shielded", "labelled_twice"])
def test_plate_over_route_passes(tmp_path, case):
    [result] = check_shields(tmp_path, case)
    assert result.faults == []
    assert rings.format_shield_result(result) == [f"{layouts.CELL}: shield on Metal3 (B) over VG on Metal2: pass",
                                                  "  protected 2.000 um2, uncovered 0.000 um2"]


@pytest.mark.parametrize("case, shield, uncovered, expected", [
    ("unshielded", SHIELD, 2.0, "net B has no Metal3 shape, so the shield is missing"),
    ("plate_on_vss", SHIELD, 2.0, "net B has no Metal3 shape, so the shield is missing"),
    ("short_plate", SHIELD, 0.04, "outside the shield, the largest piece at (2.400, -0.200) to (2.500, 0.200) um"),
    ("shielded", Shield("VDD", "Metal3", "VG", "Metal2"), 2.0, "no net is named VDD, so there is no shield"),
    ("shielded", Shield("B", "Metal3", "VX", "Metal2"), 0.0, "no net is named VX, so there is nothing to protect"),
    ("shielded", Shield("B", "Metal3", "VG", "Metal1"), 0.0, "net VG has no Metal1 shape"),
])
def test_faulty_shield_fails(tmp_path, case, shield, uncovered, expected):
    [result] = check_shields(tmp_path, case, [shield])
    assert any(expected in fault for fault in result.faults)
    assert result.uncovered == pytest.approx(uncovered, rel=0.01)
    assert "FAIL" in rings.format_shield_result(result)[0]


@pytest.mark.parametrize("declared, expected", [
    ([Shield("B", "Metal4", "VG", "Metal2")], "layer 'Metal4', not one of Metal1, Metal2, Metal3"),
    ([Shield("B", "Metal3", "VG", "GatPoly")], "layer 'GatPoly'"),
    ([Shield("B", "Metal2", "VG", "Metal2")], "not above Metal2"),
    ([Shield("B", "Metal1", "VG", "Metal2")], "not above Metal2"),
    ([], "nothing to check"),
])
def test_bad_shield_declaration_raises(tmp_path, declared, expected):
    with pytest.raises(rings.RingsError, match=expected):
        check_shields(tmp_path, "shielded", declared)


@pytest.mark.parametrize("step", [1, -1])
def test_two_shields_keep_their_own_areas(tmp_path, step):
    declared = [SHIELD, Shield("VSS", "Metal3", "VH", "Metal2")][::step]
    results = check_shields(tmp_path, "two_shields", declared)
    assert [result.shield for result in results] == declared
    assert {result.shield.protects: result.uncovered for result in results} == \
           pytest.approx({"VG": 0.04, "VH": 0.12}, rel=0.01)


def test_cli_checks_rings_and_shields_of_a_grid_cell(tmp_path, monkeypatch):
    params = guardring.GuardRingParams(width=6.8, height=4.8, ring=0.6)
    grid = tmp_path / "grid.toml"
    grid.write_text("[[guardring]]\nwidth = 6.8\nheight = 4.8\nring = 0.6\n")
    monkeypatch.setattr(layouts, "CELL", params.name)
    layouts.short_plate(tmp_path / "gds").rename(tmp_path / "gds" / f"{params.name}.gds")
    monkeypatch.setattr(guardring, "shields", lambda params: [SHIELD], raising=False)
    report = tmp_path / "rings.txt"

    assert rings.main(["--grid", str(grid), "--build", str(tmp_path), "--report", str(report)]) == 1
    lines = report.read_text().splitlines()
    assert f"{params.name}: p ring on B, 0 devices: pass" in lines
    assert f"{params.name}: shield on Metal3 (B) over VG on Metal2: FAIL" in lines
    assert "  protected 2.000 um2, uncovered 0.040 um2" in lines
    assert lines[-1] == "rings: 1 cells, 1 failures: FAIL"
