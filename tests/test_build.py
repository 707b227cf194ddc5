import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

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
