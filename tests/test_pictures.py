import importlib.util
import shutil
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dhara import build

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "pictures.py"
PNG = b"\x89PNG\r\n\x1a\n"


def script_cells():
    spec = importlib.util.spec_from_file_location("pictures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CELLS


CELLS = script_cells()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """The five pictured cells, built from their generators."""
    out = tmp_path_factory.mktemp("primitives")
    wanted = set(CELLS.values())
    for kind, entries in build.grid().items():
        for params in entries:
            if params.name in wanted:
                build.GENERATORS[kind][1](params, out)
    return out / "gds"


def run(gds, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--gds", str(gds), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def copy(layouts, tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(layouts, gds)
    return gds


def test_cells_are_the_canonical_ones_and_on_the_grid():
    canonical = tomllib.loads(build.GRID.read_text())["canonical"]
    assert {kind: CELLS[kind] for kind in canonical} == canonical
    assert set(CELLS) == set(build.GENERATORS)
    assert set(CELLS.values()) <= set(build.cell_names())


def test_every_picture_is_a_small_png(layouts, tmp_path):
    out = tmp_path / "pictures"
    result = run(copy(layouts, tmp_path), out)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{kind}.png" for kind in CELLS)
    for kind in CELLS:
        data = (out / f"{kind}.png").read_bytes()
        assert data[:8] == PNG
        assert struct.unpack(">II", data[16:24]) == (800, 600)
        assert 1000 < len(data) < 150_000


@pytest.mark.parametrize("kind", sorted(CELLS))
def test_missing_layout_fails_and_writes_nothing(layouts, tmp_path, kind):
    gds = copy(layouts, tmp_path)
    (gds / f"{CELLS[kind]}.gds").unlink()
    out = tmp_path / "pictures"
    result = run(gds, out)
    assert result.returncode != 0
    assert CELLS[kind] in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("damage, words", [
    (lambda path: path.write_bytes(b"not a layout\n"), "not a readable GDS"),
    (lambda path: path.write_bytes(b""), "not a readable GDS"),
    (lambda path: path.write_bytes(path.read_bytes()[:200]), "not a readable GDS"),
])
def test_garbled_layout_fails(layouts, tmp_path, damage, words):
    gds = copy(layouts, tmp_path)
    damage(gds / f"{CELLS['switch']}.gds")
    result = run(gds, tmp_path / "pictures")
    assert result.returncode != 0
    assert words in result.stderr and "Traceback" not in result.stderr


def test_layout_of_another_cell_fails(layouts, tmp_path):
    gds = copy(layouts, tmp_path)
    shutil.copy(gds / f"{CELLS['mirror']}.gds", gds / f"{CELLS['diffpair']}.gds")
    result = run(gds, tmp_path / "pictures")
    assert result.returncode != 0
    assert f"expected {CELLS['diffpair']}" in result.stderr


@pytest.fixture(scope="module")
def ota_layout(tmp_path_factory):
    from dhara.ota import layout, sizing
    _, gds = layout.build(sizing.size().params, tmp_path_factory.mktemp("ota"))
    return gds


def test_ota_picture_is_written_beside_the_primitives(layouts, ota_layout, tmp_path):
    out = tmp_path / "pictures"
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(layouts), "--ota", str(ota_layout),
                             "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    data = (out / "ota.png").read_bytes()
    assert data[:8] == PNG and 1000 < len(data) < 150_000


def test_missing_ota_layout_fails_and_writes_nothing(layouts, tmp_path):
    out = tmp_path / "pictures"
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(layouts), "--ota", str(tmp_path / "ota.gds"),
                             "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "ota.gds" in result.stderr
    assert not out.exists()
