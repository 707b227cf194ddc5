import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dhara import build

ROOT = Path(__file__).resolve().parent.parent


def _xor(first, second, cell):
    """Layers on which two GDS files of one cell differ, flattened."""
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    keys = {(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()}
    differ = []
    for key in sorted(keys):
        regions = []
        for layout in layouts:
            index = layout.find_layer(*key)
            top = layout.cell(cell)
            regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            differ.append(key)
    return differ


def test_two_builds_at_once_give_equal_layouts(tmp_path):
    # A folder where the kit writes its preprocessed bondpad module makes that write fail, so a build
    # that used the shared temporary folder itself would crash here.
    shared = tmp_path / "tmp"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    env = {**os.environ, "TMPDIR": str(shared)}
    outs = [tmp_path / "first", tmp_path / "second"]
    runs = [subprocess.Popen([sys.executable, "-m", "dhara.build", "--out", str(out)], cwd=ROOT, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for out in outs]
    for run in runs:
        output, _ = run.communicate(timeout=600)
        assert run.returncode == 0, output

    cells = sorted(path.stem for path in (outs[0] / "gds").glob("*.gds"))
    assert cells and cells == sorted(path.stem for path in (outs[1] / "gds").glob("*.gds"))
    for cell in cells:
        assert _xor(outs[0] / "gds" / f"{cell}.gds", outs[1] / "gds" / f"{cell}.gds", cell) == [], cell
        assert (outs[0] / "netlist" / f"{cell}.spice").read_text() == \
               (outs[1] / "netlist" / f"{cell}.spice").read_text()
    assert sorted(path.name for path in shared.iterdir()) == ["bondpad_code_pre.py"]


GRIDS = ROOT / "tests" / "cases" / "grids"


def _build(grid, out):
    return subprocess.run([sys.executable, "-m", "dhara.build", "--grid", str(grid), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_refused_entries_are_one_line_each_and_the_rest_is_built(tmp_path):
    result = _build(GRIDS / "refused.toml", tmp_path)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("refused: guardring entry 2 {type = 'p', width = 0.5, height = 5.0, ring = 0.5}: ")
    assert lines[0].endswith("width: inner box side must be at least 0.6 um, got 0.5")
    assert lines[1].startswith("refused: switch entry 1 {wn = 1.89, wp = 3.0, l = 0.13}: wn: 1.89 um does not split")
    assert lines[1].endswith("; nearest buildable widths 1.88 and 1.90 um")
    built = sorted(path.name for path in tmp_path.rglob("*") if path.is_file())
    assert built == ["gring_n_w2_h2_r0p3.gds", "gring_n_w2_h2_r0p3.spice",
                     "switch_wn2_wp5_l1.gds", "switch_wn2_wp5_l1.spice"]


def test_sizes_given_as_a_flag_or_text_are_refused(tmp_path):
    result = _build(GRIDS / "wrong_types.toml", tmp_path)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.splitlines() == [
        "refused: diffpair entry 1 {type = 'n', w = True, l = 1.0, fingers = 4}: w: must be a length in um, got True",
        "refused: diffpair entry 2 {type = 'n', w = 4.0, l = 1.0, fingers = 4, rows = True}: rows: must be 1 or 2, got True",
        "refused: mirror entry 1 {type = 'p', w = '2', l = 1.0, ratios = [1, 1]}: w: must be a length in um, got '2'",
        "refused: guardring entry 1 {type = 'p', width = 5.0, height = 5.0, ring = True}: ring: must be a length in um, got True",
    ]
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


@pytest.mark.parametrize("grid, says", [
    ("unknown_parameter.toml", "refused: guardring entry 1 {type = 'p', width = 5.0, height = 5.0, ring = 0.5, "
                               "colour = 'red'}: unknown parameter colour; guardring takes height, kit, ring, type, width"),
    ("unknown_kind.toml", "no generator for switches"),
    ("garbled.toml", "garbled.toml: "),
    ("not_tables.toml", "switch must be an array of tables ([[switch]])"),
    ("missing.toml", "missing.toml: [Errno 2]"),
])
def test_a_bad_grid_fails_in_one_line_and_writes_nothing(tmp_path, grid, says):
    result = _build(GRIDS / grid, tmp_path)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert says in result.stderr
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_the_grid_reader_refuses_as_the_build_does():
    with pytest.raises(build.GridError, match=r"^refused: guardring entry 2 .*at least 0.6 um"):
        build.grid(GRIDS / "refused.toml")
