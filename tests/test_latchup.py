import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from dhara import build, pdk
from dhara.checks import latchup

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layouts", ROOT / "tests" / "cases" / "latchup" / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)
LIMIT = pdk.RULES["latchup_tie_distance"]
# the tie's top right corner, in um
CORNER = (layouts.TIE[2], layouts.TIE[3])


def judge(gds):
    return latchup.check_cell(gds, gds.stem)


def run(tmp_path, *layouts_given, grid=None):
    """The check's command line over the given layouts and an empty grid; exit status and report lines."""
    if grid is None:
        grid = tmp_path / "grid.toml"
        grid.write_text("")
    report = tmp_path / "latchup.txt"
    argv = ["--grid", str(grid), "--build", str(tmp_path / "build"), "--report", str(report), "--blocks"]
    for gds in layouts_given:
        argv += ["--layout", str(gds)]
    status = latchup.main(argv)
    return status, report.read_text().splitlines()


@pytest.mark.parametrize("far, passed", [(19.99, True), (20.0, True), (20.001, False), (20.01, False)])
def test_nplus_just_within_the_limit_passes_and_just_past_fails(tmp_path, far, passed):
    result = judge(layouts.beside(tmp_path, "lub_box", far))
    assert result.distance == round(far / pdk.DBU)
    assert result.passed == passed
    assert result.far.x == pytest.approx(CORNER[0] + far)
    assert result.tie.x == pytest.approx(CORNER[0])
    heading = latchup.format_result(result)[0]
    assert heading.startswith(f"lub_box: farthest N+ {far:.3f} um from a substrate tie")
    if not passed:
        assert latchup.format_result(result)[1] == (f"  FAIL N+ at ({CORNER[0] + far:.3f}, {result.far.y:.3f}) um lies"
                                                   f" {far:.3f} um from the nearest substrate tie, more than 20.000 um")


def test_planted_cases_meet_their_expectation(tmp_path):
    planted = layouts.write_planted(tmp_path)
    assert [cell for cell, _, _ in planted] == ["lub_past", "lub_inside", "lub_lshape"]
    distances = {}
    for cell, expected_to_fail, _ in planted:
        result = judge(tmp_path / f"{cell}.gds")
        assert result.passed != expected_to_fail, cell
        distances[cell] = result.distance * pdk.DBU
    assert distances == pytest.approx({"lub_past": 21.01, "lub_inside": 19.99, "lub_lshape": 20.5})


def test_lshape_fails_at_its_far_arm(tmp_path):
    # the near arm alone would pass, so the fault can only come from the far arm
    assert layouts.near_arm_reach() < LIMIT
    result = judge(layouts.lshape(tmp_path, "lub_lshape", 20.5))
    assert not result.passed
    assert 0.5 <= result.far.x <= 1.5 and result.far.y == pytest.approx(22.5)
    assert result.tie.y == pytest.approx(CORNER[1])
    assert "lies 20.500 um from the nearest substrate tie" in result.faults[0]


@pytest.mark.parametrize("dx, dy", [(12.345, 14.321), (12.0, 16.0), (12.001, 16.0)])
def test_diagonal_distance_is_the_hypotenuse(tmp_path, dx, dy):
    # the box's far corner faces the tie's corner, so the distance is exact once rounded up to the dbu
    hand = math.sqrt(dx ** 2 + dy ** 2)
    result = judge(layouts.diagonal(tmp_path, "lub_diagonal", dx, dy))
    assert result.distance == math.ceil(round(hand / pdk.DBU, 6))
    assert (result.far.x, result.far.y) == pytest.approx((CORNER[0] + dx, CORNER[1] + dy))
    assert (result.tie.x, result.tie.y) == pytest.approx(CORNER)
    assert result.passed == (hand <= LIMIT)


def test_farthest_point_between_two_ties_lies_within_the_stated_resolution(tmp_path):
    # An N+ bar over two ties 18 um apart: the middle of its top edge is farthest, from both tie corners
    # at once, and is no corner of the N+, so the answer may be up to 1.41 dbu high or 1/16 dbu low.
    sketch = layouts.Sketch("lub_between")
    sketch.tie()
    for layer, grow in (("Activ", 0.0), ("pSD", layouts.PSD_BEYOND)):
        sketch.box(layer, 20.0 - grow, -grow, 22.0 + grow, 2.0 + grow)
    sketch.box("Activ", 0.0, 10.0, 22.0, 11.0)
    result = judge(sketch.write(tmp_path))
    hand = math.sqrt(9.0 ** 2 + 9.0 ** 2) / pdk.DBU
    assert hand - 1 / 16 <= result.distance < hand + 1.41
    assert (result.far.x, result.far.y) == pytest.approx((11.0, 11.0), abs=0.002)


@pytest.mark.parametrize("first, second", [(5.0, 7.5), (7.5, 5.0)])
def test_the_worse_of_two_cells_is_named_in_the_summary(tmp_path, first, second):
    cells = [layouts.beside(tmp_path, "lub_first", first), layouts.beside(tmp_path, "lub_second", second)]
    status, lines = run(tmp_path, *cells)
    worse = "lub_first" if first > second else "lub_second"
    assert status == 0
    assert lines[-2:] == [f"farthest over all cells: {worse}, 7.500 um", "latchup: 2 cells, 0 failures: PASS"]


def test_cell_without_nplus_passes_and_says_so(tmp_path):
    gds = layouts.well_only(tmp_path, "lub_well")
    assert judge(gds).passed
    status, lines = run(tmp_path, gds)
    assert status == 0
    assert lines == ["lub_well: no N+ area outside a well: pass",
                     "farthest over all cells: no N+ area outside a well in any cell",
                     "latchup: 1 cells, 0 failures: PASS"]


def test_nplus_without_a_tie_fails(tmp_path):
    bare = layouts.beside(tmp_path, "lub_bare", 5.0, tie=False)
    result = judge(bare)
    assert not result.passed and result.distance is None
    assert result.faults[0].startswith("no substrate tie")
    status, lines = run(tmp_path, layouts.beside(tmp_path, "lub_near", 5.0), bare)
    assert status == 1
    assert "lub_bare: 1.000 um2 of N+ outside a well, no substrate tie: FAIL" in lines
    assert lines[-2:] == ["farthest over all cells: lub_bare, no substrate tie", "latchup: 2 cells, 1 failures: FAIL"]


def _missing(gds):
    gds.unlink()


def _empty(gds):
    gds.write_bytes(b"")


def _garbled(gds):
    gds.write_bytes(gds.read_bytes()[:200])


def _blank(gds):
    layout = db.Layout()
    layout.dbu = pdk.DBU
    layout.create_cell(gds.stem)
    layout.write(str(gds))


@pytest.mark.parametrize("spoil, expected", [
    (_missing, "no such layout"),
    (_empty, "the file is empty"),
    (_garbled, "cannot read it|no cell"),
    (_blank, "cell lub_past holds no shapes"),
], ids=["missing", "empty", "garbled", "blank cell"])
def test_layout_that_cannot_be_read_fails(tmp_path, spoil, expected):
    layouts.write_planted(tmp_path)
    gds = tmp_path / "lub_past.gds"
    spoil(gds)
    status, lines = run(tmp_path, gds, tmp_path / "lub_inside.gds")
    assert status == 1
    assert re.match(f"lub_past: FAIL .*({expected})", lines[0])
    assert lines[-2:] == ["farthest over all cells: lub_inside, 19.990 um", "latchup: 2 cells, 1 failures: FAIL"]


def test_layout_without_its_cell_fails(tmp_path):
    gds = layouts.beside(tmp_path, "lub_box", 5.0)
    other = gds.rename(tmp_path / "lub_other.gds")
    status, lines = run(tmp_path, other)
    assert status == 1
    assert lines[0].startswith("lub_other: FAIL") and lines[0].endswith("no cell lub_other")


@pytest.mark.parametrize("grid", ["garbled.toml", "unknown_kind.toml", "refused.toml", "absent.toml"])
def test_grid_that_cannot_be_read_fails(tmp_path, grid):
    status, lines = run(tmp_path, layouts.beside(tmp_path, "lub_box", 5.0),
                        grid=ROOT / "tests" / "cases" / "grids" / grid)
    assert status == 1
    assert lines[0].startswith("FAIL ") and "cannot read the grid" in lines[0]
    assert lines[-1] == "latchup: 0 cells, 1 failures: FAIL"


def test_nothing_to_judge_fails(tmp_path):
    status, lines = run(tmp_path)
    assert status == 1
    assert lines == ["FAIL no layout to judge: the grid is empty and no layout was given",
                     "latchup: 0 cells, 1 failures: FAIL"]


def test_every_grid_cell_passes(tmp_path):
    assert build.main(["--out", str(tmp_path / "build")]) == 0
    status, lines = run(tmp_path, grid=build.GRID)
    names = build.cell_names()
    assert status == 0 and len(names) == 47
    assert [line.split(":")[0] for line in lines[:-2]] == names
    measured = {line.split(":")[0]: float(re.search(r"farthest N\+ ([0-9.]+) um", line).group(1))
                for line in lines if "farthest N+" in line}
    # only the N-type pairs and mirrors and the switches hold N+ outside a well
    assert set(measured) == {name for name in names if name.startswith(("dpair_n", "mirror_n", "switch"))}
    worst = max(measured, key=measured.get)
    assert lines[-2:] == [f"farthest over all cells: {worst}, {measured[worst]:.3f} um", "latchup: 47 cells, 0 failures: PASS"]
