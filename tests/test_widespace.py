import importlib.util
from pathlib import Path

import pytest

from dhara import pdk
from dhara.checks import widespace

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layouts", ROOT / "tests" / "cases" / "widespace" / "layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)

NO_WIDE = "no line wider than"
NO_FACING = "no metal faces a wide line"


def judge(folder, sketch, layer):
    result = widespace.check_cell(sketch.write(folder), sketch.name)
    [found] = [item for item in result.layers if item.layer == layer]
    return result, found


def expect(result, found, rule, margin):
    """rule and margin (um) of the layer's smallest margin, or the start of its note with rule None."""
    if rule is None:
        assert found.worst is None and found.note.startswith(margin)
        assert result.passed
        return
    assert found.worst.rule == rule
    assert found.worst.margin * pdk.DBU == pytest.approx(margin, abs=1e-9)
    assert result.passed == (margin >= 0)


# layer, wide line width, space, run, rule, margin or note
THRESHOLDS = [
    # Metal1, wider than 0.3 um over more than 1 um
    ("Metal1", 0.31, 0.21, 1.01, "M1.e", -0.01),
    ("Metal1", 0.31, 0.23, 1.01, "M1.e", 0.01),
    ("Metal1", 0.301, 0.219, 1.001, "M1.e", -0.001),
    ("Metal1", 0.301, 0.22, 1.001, "M1.e", 0.0),
    ("Metal1", 0.30, 0.21, 1.01, None, NO_WIDE),
    ("Metal1", 0.31, 0.21, 1.0, None, NO_FACING),
    ("Metal1", 0.31, 0.21, 0.99, None, NO_FACING),
    # Metal1, wider than 10 um over more than 10 um
    ("Metal1", 10.01, 0.59, 10.01, "M1.f", -0.01),
    ("Metal1", 10.01, 0.61, 10.01, "M1.f", 0.01),
    ("Metal1", 9.99, 0.59, 10.01, "M1.e", 0.37),
    ("Metal1", 10.0, 0.59, 10.01, "M1.e", 0.37),
    ("Metal1", 10.01, 0.59, 9.99, "M1.e", 0.37),
    ("Metal1", 10.01, 0.59, 10.0, "M1.e", 0.37),
    # Metal2 to Metal5, wider than 0.39 um over more than 1 um
    ("Metal2", 0.40, 0.23, 1.01, "M2.e", -0.01),
    ("Metal2", 0.40, 0.25, 1.01, "M2.e", 0.01),
    ("Metal2", 0.391, 0.239, 1.001, "M2.e", -0.001),
    ("Metal2", 0.40, 0.24, 1.01, "M2.e", 0.0),
    ("Metal2", 0.39, 0.23, 1.01, None, NO_WIDE),
    ("Metal2", 0.40, 0.23, 1.0, None, NO_FACING),
    ("Metal2", 0.40, 0.23, 0.99, None, NO_FACING),
    ("Metal3", 0.40, 0.23, 1.01, "M3.e", -0.01),
    ("Metal4", 0.40, 0.23, 1.01, "M4.e", -0.01),
    ("Metal5", 0.40, 0.25, 1.01, "M5.e", 0.01),
    # Metal2 to Metal5, wider than 10 um over more than 10 um
    ("Metal3", 10.01, 0.59, 10.01, "M3.f", -0.01),
    ("Metal3", 10.01, 0.61, 10.01, "M3.f", 0.01),
    ("Metal3", 10.001, 0.599, 10.001, "M3.f", -0.001),
    ("Metal3", 9.99, 0.59, 10.01, "M3.e", 0.35),
    ("Metal3", 10.0, 0.59, 10.01, "M3.e", 0.35),
    ("Metal3", 10.01, 0.59, 9.99, "M3.e", 0.35),
    ("Metal5", 10.01, 0.59, 10.01, "M5.f", -0.01),
    # TopMetal2, wider than 5 um over more than 50 um
    ("TopMetal2", 5.01, 4.99, 50.01, "TM2.bR", -0.01),
    ("TopMetal2", 5.01, 5.01, 50.01, "TM2.bR", 0.01),
    ("TopMetal2", 5.001, 4.999, 50.001, "TM2.bR", -0.001),
    ("TopMetal2", 5.0, 4.99, 50.01, None, NO_WIDE),
    ("TopMetal2", 5.01, 4.99, 50.0, None, NO_FACING),
    ("TopMetal2", 5.01, 4.99, 49.99, None, NO_FACING),
]


@pytest.mark.parametrize("layer, width, space, run, rule, margin", THRESHOLDS)
def test_width_run_and_space_thresholds(tmp_path, layer, width, space, run, rule, margin):
    sketch = layouts.pair("case", layer, width, space, run)
    expect(*judge(tmp_path, sketch, layer), rule, margin)


def test_margin_is_the_drawn_space_less_the_kit_space(tmp_path):
    drawn, kit = 0.23, 0.24
    result, found = judge(tmp_path, layouts.pair("case", "Metal2", 0.40, drawn, 1.01), "Metal2")
    assert found.worst.margin * pdk.DBU == pytest.approx(drawn - kit, abs=1e-9)
    assert (found.worst.space, found.worst.run) == (230, 1010)
    assert widespace.format_result(result) == [
        "case: smallest margin -0.010 um on Metal2: FAIL",
        "  Metal2: smallest margin -0.010 um (M2.e, space 0.230 um over a 1.010 um run) at (0.515, 0.505),"
        " FAIL with 1 pair below the space",
        "  no shapes on Metal1, Metal3, Metal4, Metal5, TopMetal2",
    ]


def test_far_neighbour_is_outside_the_search_window(tmp_path):
    space = widespace.RULES["m2_wide_space"] + widespace.SEARCH
    result, found = judge(tmp_path, layouts.pair("case", "Metal2", 0.40, space, 1.01), "Metal2")
    assert found.worst.margin * pdk.DBU == pytest.approx(widespace.SEARCH, abs=1e-9)
    result, found = judge(tmp_path, layouts.pair("case", "Metal2", 0.40, space + 0.001, 1.01), "Metal2")
    expect(result, found, None, NO_FACING)


@pytest.mark.parametrize("gap, margin", [(0.23, -0.01), (0.25, 0.01)])
def test_notch_of_one_polygon(tmp_path, gap, margin):
    # the kit's deck reports neither this notch nor two wide lines 0.23 um apart
    result, found = judge(tmp_path, layouts.notch("case", "Metal2", 0.40, gap, 1.5), "Metal2")
    expect(result, found, "M2.e", margin)
    assert (found.worst.x, found.worst.y) == pytest.approx((0.40 + gap / 2, 0.5 + 0.75))


def test_two_wide_lines_facing_each_other(tmp_path):
    expect(*judge(tmp_path, layouts.pair("case", "Metal2", 0.40, 0.23, 1.01, neighbour=0.40), "Metal2"),
           "M2.e", -0.01)


@pytest.mark.parametrize("spaces", [(0.26, 0.28), (0.28, 0.26), (0.23, 0.25), (0.25, 0.23)])
def test_the_nearer_of_two_neighbours_is_reported(tmp_path, spaces):
    result, found = judge(tmp_path, layouts.between("case", "Metal2", 0.40, spaces, 1.01), "Metal2")
    nearer = min(spaces)
    expect(result, found, "M2.e", round(nearer - 0.24, 3))
    x = -nearer / 2 if spaces[0] < spaces[1] else 0.40 + nearer / 2
    assert (found.worst.x, found.worst.y) == pytest.approx((x, 0.505))


def test_slanted_edge_fails_the_cell(tmp_path):
    sketch = layouts.slanted("case")
    with pytest.raises(widespace.WidespaceError, match="Metal2 has 1 edge off the 0 and 90 degree axes"):
        widespace.check_cell(sketch.write(tmp_path), "case")


def test_cell_with_no_judged_metal_fails(tmp_path):
    sketch = layouts.Sketch("case")
    sketch.box("TopMetal1", 0.0, 0.0, 5.0, 5.0)
    with pytest.raises(widespace.WidespaceError, match="nothing to judge"):
        widespace.check_cell(sketch.write(tmp_path), "case")


def test_planted_cells_meet_their_expectations(tmp_path):
    cases = layouts.write_planted(tmp_path)
    assert len(cases) == 8 and all(name.startswith("wide_") for name, _, _ in cases)
    for name, fails, note in cases:
        result = widespace.check_cell(tmp_path / f"{name}.gds", name)
        assert result.passed != fails, note
        assert abs(result.worst_layer.worst.margin) == 10


def run(tmp_path, *layouts_given, grid=None):
    if grid is None:
        grid = tmp_path / "grid.toml"
        grid.write_text("# no cells\n")
    report = tmp_path / "widespace.txt"
    arguments = ["--grid", str(grid), "--build", str(tmp_path), "--report", str(report), "--blocks"]
    for path in layouts_given:
        arguments += ["--layout", str(path)]
    status = widespace.main(arguments)
    return status, report.read_text().splitlines() if report.exists() else []


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_cell_with_the_smaller_margin(tmp_path, order):
    near = layouts.pair("near", "Metal2", 0.40, 0.26, 1.01).write(tmp_path)
    far = layouts.pair("far", "Metal1", 0.31, 0.26, 1.01).write(tmp_path)
    status, lines = run(tmp_path, *[near, far][::order])
    assert status == 0
    assert lines[-2] == "smallest margin over all cells: 0.020 um (M2.e) in near on Metal2 at (0.530, 0.505)"
    assert lines[-1] == "widespace: 2 cells, 0 failures: PASS"


def test_failing_cell_fails_the_run(tmp_path):
    cases = layouts.write_planted(tmp_path)
    status, lines = run(tmp_path, *[tmp_path / f"{name}.gds" for name, _, _ in cases])
    assert status == 1
    assert lines[-1] == "widespace: 8 cells, 4 failures: FAIL"


def _garbled(path):
    path.write_bytes(b"this is no GDS stream\n" * 8)


@pytest.mark.parametrize("make, expected", [
    (None, "no such layout"),
    (lambda path: path.write_bytes(b""), "the file is empty"),
    (_garbled, "cannot read it"),
    (lambda path: layouts.pair("other", "Metal2", 0.40, 0.25, 1.01).write(path.parent).rename(path), "no cell case"),
])
def test_missing_or_bad_layout_fails(tmp_path, make, expected):
    path = tmp_path / "case.gds"
    if make is not None:
        make(path)
    good = layouts.pair("good", "Metal2", 0.40, 0.25, 1.01).write(tmp_path)
    status, lines = run(tmp_path, good, path)
    assert status == 1
    assert any(line.startswith("case: FAIL") and expected in line for line in lines)
    assert lines[-1] == "widespace: 2 cells, 1 failures: FAIL"


@pytest.mark.parametrize("grid", ["missing.toml", "garbled.toml", "refused.toml"])
def test_grid_that_cannot_be_read_fails(tmp_path, grid):
    path = tmp_path / grid if grid == "missing.toml" else ROOT / "tests" / "cases" / "grids" / grid
    status, lines = run(tmp_path, grid=path)
    assert status == 1
    assert lines[0].startswith("FAIL cannot read the grid (")
    assert lines[-1] == "widespace: 0 cells, 1 failures: FAIL"


def test_nothing_to_judge_fails(tmp_path):
    status, lines = run(tmp_path)
    assert status == 1
    assert lines == ["FAIL no layout to judge: the grid is empty and no layout was given",
                     "widespace: 0 cells, 1 failures: FAIL"]


def test_cells_the_kit_misses_fail_here(tmp_path):
    cases = layouts.write_kit_misses(tmp_path)
    assert len(cases) == 5
    for name, fails, note in cases:
        result = widespace.check_cell(tmp_path / f"{name}.gds", name)
        assert fails and not result.passed, note


def test_broken_names_every_rule_broken_in_the_cell(tmp_path):
    sketch = layouts.pair("two_rules", "Metal2", 0.40, 0.23, 1.01)
    sketch.box("Metal3", 0.0, 0.0, 10.01, 10.01)
    sketch.box("Metal3", 10.60, 0.0, 10.80, 10.01)
    result = widespace.check_cell(sketch.write(tmp_path), sketch.name)
    assert widespace.broken(result) == {"M2.e", "M3.f"}
