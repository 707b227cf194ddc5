import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from dhara.cells import guardring
from dhara.cells.common import Ring, Shield, ShieldTrack
from dhara.checks import rings

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layouts", ROOT / "tests" / "cases" / "rings" / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)
P_RING = [Ring("p", "B", 2)]
SHIELD = Shield("B", "Metal3", "VG", "Metal2")
TRACK = ShieldTrack("B", "Metal2", ("CK", "CKB"))
GATES = (-1.1, 1.1)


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
    assert faults(check(tmp_path, "no_contacts")) == ["the ring's ptap is on an unlabelled net, not B",
                                                      "the ring's ptap has no contact"]


def _gap(numbers):
    """Distance from the contacts on either side of a gap in a side's row to the side's edges at its middle."""
    opening = (len(numbers) + 1) * layouts.PITCH - layouts.CONTACT
    return math.hypot(opening / 2, layouts.WIDTH / 2 - layouts.CONTACT / 2)


def test_clean_ring_reports_its_farthest_tap(tmp_path):
    [result] = check(tmp_path, "clean_p")
    # the bottom row ends at x = 3.3, so the corner at (4, -3) is the farthest from a contact
    expected = math.hypot(4.0 - 3.3 - layouts.CONTACT / 2, 0.3 - layouts.CONTACT / 2)
    assert expected - 1e-9 <= result.farthest <= expected + 0.005
    assert rings.format_result(result)[2] == f"  farthest ptap from a contact {result.farthest:.3f} um, at" \
                                             f" ({result.place.x:.3f}, {result.place.y:.3f}) um"


@pytest.mark.parametrize("reach, passed", [(0.99, True), (1.01, False)])
def test_tap_beyond_1_um_from_a_contact_fails(tmp_path, reach, passed):
    [result] = rings.check_cell(layouts.tab(tmp_path, reach), layouts.CELL, P_RING)
    assert reach - 1e-9 <= result.farthest <= reach + 0.005
    assert result.place.x == pytest.approx(-0.2, abs=0.01)
    assert result.place.y == pytest.approx(-2.78 - reach, abs=0.01)
    assert result.passed == passed
    if not passed:
        assert result.faults == [f"the ring's ptap at ({result.place.x:.3f}, {result.place.y:.3f}) um lies"
                                 f" {result.farthest:.3f} um from the nearest contact, more than 1 um"]


@pytest.mark.parametrize("bottom, top", [(layouts.WIDE_GAP, layouts.NARROW_GAP),
                                         (layouts.NARROW_GAP, layouts.WIDE_GAP)])
def test_wider_of_two_gaps_is_the_farthest(tmp_path, bottom, top):
    [result] = rings.check_cell(layouts.gaps(tmp_path, bottom, top), layouts.CELL, P_RING)
    wide = _gap(layouts.WIDE_GAP)
    assert wide - 1e-9 <= result.farthest <= wide + 0.005
    assert result.place.x == pytest.approx(-0.2, abs=0.01)
    side = -1 if bottom == layouts.WIDE_GAP else 1
    assert 2.4 - 0.01 <= side * result.place.y <= 3.0 + 0.01
    assert len(result.faults) == 1 and f"lies {result.farthest:.3f} um from the nearest contact" in result.faults[0]


@pytest.mark.parametrize("first, second", [(layouts.WIDE_GAP, layouts.NARROW_GAP),
                                           (layouts.NARROW_GAP, layouts.WIDE_GAP)])
def test_two_rings_report_their_own_farthest_tap(tmp_path, first, second):
    gds = layouts.gapped_rings(tmp_path, first, second)
    results = rings.check_cell(gds, layouts.CELL, [Ring("p", "B", 2), Ring("p", "VSS", 2)])
    for result, gap, shift in zip(results, (first, second), (0.0, 10.0)):
        assert _gap(gap) - 1e-9 <= result.farthest <= _gap(gap) + 0.005
        assert result.place.x == pytest.approx(shift - 0.2, abs=0.01)
        assert result.passed == (gap == layouts.NARROW_GAP)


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
                          "--report", str(report), "--blocks"], cwd=ROOT, capture_output=True, text=True)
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
    ([Shield("B", "Metal6", "VG", "Metal2")], "layer 'Metal6', not one of Metal1, Metal2, Metal3, Metal4"),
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
    # the sketch has no tap-device marker, which the standalone ring's own declaration asks for
    monkeypatch.setattr(guardring, "rings", lambda params: [Ring("p", "B", 0)])
    report = tmp_path / "rings.txt"

    assert rings.main(["--grid", str(grid), "--build", str(tmp_path), "--report", str(report), "--blocks"]) == 1
    lines = report.read_text().splitlines()
    assert f"{params.name}: p ring on B, 0 devices: pass" in lines
    assert f"{params.name}: shield on Metal3 (B) over VG on Metal2: FAIL" in lines
    assert "  protected 2.000 um2, uncovered 0.040 um2" in lines
    assert lines[-1] == "rings: 1 cells, 1 failures: FAIL"


def check_tracks(folder, case, declared=(TRACK,)):
    return rings.check_shields(getattr(layouts, case)(folder), layouts.CELL, list(declared))


def test_track_across_the_gates_passes(tmp_path):
    [result] = check_tracks(tmp_path, "shielded_row")
    assert result.faults == []
    assert rings.format_track_result(result) == [
        f"{layouts.CELL}: shield track on Metal2 (B) between the gates and CK, CKB: pass",
        "  gates from x = -1.100 to 1.100 um, band from y = -1.400 to -0.300 um, uncovered 0.000 um"]


UNSHIELDED = "2.200 um of the gates' span has no B track between the gates and CK, CKB, the widest gap from" \
             " x = -1.100 to 1.100 um"


@pytest.mark.parametrize("case, uncovered, expected", [
    ("track_short", 0.01, ["0.010 um of the gates' span has no B track between the gates and CK, CKB, the widest"
                           " gap from x = 1.090 to 1.100 um"]),
    ("track_removed", 2.2, [UNSHIELDED]),
    ("track_on_vdd", 2.2, [UNSHIELDED, "the Metal2 between the gates and CK, CKB is on net VDD"]),
    ("track_unlabelled", 2.2, [UNSHIELDED, "the Metal2 between the gates and CK, CKB is on an unlabelled net"]),
    ("track_labelled_only", 2.2, [UNSHIELDED, "the Metal2 between the gates and CK, CKB is on a net named B that"
                                              " does not reach the ring"]),
])
def test_faulty_track_fails(tmp_path, case, uncovered, expected):
    [result] = check_tracks(tmp_path, case)
    assert result.uncovered == pytest.approx(uncovered, abs=1e-6)
    assert result.span == pytest.approx(GATES)
    assert result.faults == expected
    assert "FAIL" in rings.format_track_result(result)[0]


@pytest.mark.parametrize("case, declared, expected", [
    ("shielded_row", ShieldTrack("VSS", "Metal2", ("CK", "CKB")), "no closed rings on VSS"),
    ("shielded_row", ShieldTrack("B", "Metal2", ("CK", "CLK")), "no CLK on Metal2 lies inside the ring on B"),
    ("shielded_row", ShieldTrack("B", "Metal3", ("CK", "CKB")), "no CK on Metal3 lies inside the ring on B"),
    ("empty_shielded_ring", TRACK, "the ring on B holds no gate"),
    ("clock_level", TRACK, "CKB on Metal2 at (-3.000, -0.200) to (3.000, 0.200) um is level with the gates"),
    ("clocks_both_sides", TRACK, "CK, CKB on Metal2 lie on both sides of the gates"),
    ("two_rings_on_b", TRACK, "2 closed rings on B"),
])
def test_track_that_cannot_be_judged_fails(tmp_path, case, declared, expected):
    [result] = check_tracks(tmp_path, case, [declared])
    assert result.uncovered is None
    assert len(result.faults) == 1 and expected in result.faults[0]
    assert rings.format_track_result(result)[1] == f"  FAIL {result.faults[0]}"


@pytest.mark.parametrize("step", [1, -1])
def test_two_shielded_rows_keep_their_own_lengths(tmp_path, step):
    declared = [TRACK, ShieldTrack("VDD", "Metal2", ("CK", "CKB"))][::step]
    results = check_tracks(tmp_path, "shielded_rows", declared)
    assert [result.shield for result in results] == declared
    assert {result.shield.net: result.uncovered for result in results} == pytest.approx({"B": 0.01, "VDD": 0.05})
    assert {result.shield.net: tuple(round(y, 3) for y in result.band) for result in results} == \
           {"B": (-1.4, -0.3), "VDD": (0.3, 1.4)}


@pytest.mark.parametrize("declared, expected", [
    (ShieldTrack("B", "Metal6", ("CK",)), "layer 'Metal6', not one of Metal1, Metal2, Metal3, Metal4"),
    (ShieldTrack("B", "GatPoly", ("CK",)), "layer 'GatPoly'"),
    (ShieldTrack("B", "Metal2", ()), "must screen one or more named nets"),
    (ShieldTrack("B", "Metal2", "CK"), "must screen one or more named nets"),
    (ShieldTrack("B", "Metal2", ("CK", "")), "must screen one or more named nets"),
    (ShieldTrack("B", "Metal2", ("CK", "B")), "can't screen its own net"),
])
def test_bad_track_declaration_raises(tmp_path, declared, expected):
    with pytest.raises(rings.RingsError, match=expected):
        check_tracks(tmp_path, "shielded_row", [declared])


def test_plate_and_track_are_judged_together(tmp_path):
    results = rings.check_declared(layouts.shielded_row(tmp_path), layouts.CELL, [Ring("p", "B", 2)],
                                   [TRACK, Shield("B", "Metal3", "CK", "Metal2")])
    assert [type(result) for result in results] == [rings.Result, rings.TrackResult, rings.ShieldResult]
    assert results[0].passed and results[1].passed
    assert "net B has no Metal3 shape" in results[2].faults[0]
