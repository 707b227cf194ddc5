import re
import tomllib
from pathlib import Path

from dhara import build, pending

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_cells_equal_the_grid():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == build.cell_names()


def test_canonical_pair_is_on_the_grid_and_in_the_bench():
    grid = tomllib.loads(build.GRID.read_text())
    canonical = grid["canonical"]["diffpair"]
    assert canonical in build.cell_names()
    deck = (ROOT / "benches" / "primitives" / "pair.sp").read_text()
    assert re.search(rf"^xdut .* {canonical}$", deck, re.M)


def test_grid_covers_the_extremes():
    pairs = build.grid()["diffpair"]
    assert {p.type for p in pairs} == {"n", "p"}
    assert {0.13, 0.5, 1.0, 2.0} <= {p.l for p in pairs}
    assert min(p.w for p in pairs) == 0.15 and max(p.w for p in pairs) >= 10
    assert {2, 8} <= {p.fingers for p in pairs}
    assert len(pairs) >= 8


def test_pending_has_no_wildcard_and_no_built_part():
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    assert rows and not any("*" in row for row in rows)
    assert "unbuilt:cell:diffpair" not in rows


def test_pending_names_no_met_row():
    rows = pending.read_pending(ROOT / "signoff" / "pending")
    assert pending.covering_rows(rows, pending.read_met(ROOT / "signoff" / "met")) == []
