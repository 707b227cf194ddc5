"""The kit's DRC deck, run by signoff, against our latchup and widespace checks on the planted layouts."""

import importlib.util
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dhara.checks import latchup, widespace

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tests" / "cases" / "planted_drc.toml"
PLANTED = ROOT / "build" / "planted"
REPORT = ROOT / "build" / "signoff" / "planted_drc" / "report.json"


def _load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layouts", ROOT / "tests" / "cases" / name / "layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Cells that break their rule where the kit's deck reports nothing, each with the reason
KIT_MISSES = {
    **{cell: "the deck runs its wide-metal separation shielded, so a wide line hides the wide line facing it"
       for cell in ("wide_m1e_both", "wide_m2e_both", "wide_m3f_both", "wide_tm2_both")},
    "wide_m2e_notch": "the deck runs its wide-metal separation shielded, so the arms of a notch hide each other",
    "lub_lshape": "the deck passes an N+ shape once any part of it lies within the grown ties",
    "lub_skew": "the deck grows the ties in octagon steps, which reach about 21.7 um on a diagonal",
}


def _write(out_dir):
    """(cell, expected to fail, our check) of every planted layout, written to out_dir."""
    cases = []
    for name, check in (("widespace", widespace), ("latchup", latchup)):
        drawn = _load(name)
        for cell, fails, _ in drawn.write_planted(out_dir) + drawn.write_kit_misses(out_dir):
            cases.append((cell, fails, check))
    return cases


def _ours(check, cell):
    """The rules that our check finds broken in a planted cell."""
    return check.broken(check.check_cell(PLANTED / f"{cell}.gds", cell))


@pytest.fixture(scope="module")
def kit():
    """Planted cells, and the rules that the kit's deck reports broken in each."""
    shutil.rmtree(PLANTED, ignore_errors=True)
    PLANTED.mkdir(parents=True)
    cases = _write(PLANTED)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc", "-j", "2"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=1200)
    # The cells planted past a rule fail drc, so the run ends FAIL; only drc may have failed.
    last = run.stdout.splitlines()[-1] if run.stdout.strip() else ""
    if not last.startswith(("SIGNOFF FAIL planted_drc", "SIGNOFF PARTIAL planted_drc")) or "failed: drc;" not in last + ";":
        pytest.fail(f"signoff's drc did not run through:\n{run.stdout}{run.stderr}")
    # A clean cell is one passed item; a dirty one is an item CELL/RULE for each rule it breaks.
    verdicts = {}
    for item in json.loads(REPORT.read_text())["checks"]["drc"]["items"]:
        cell, _, rule = item["name"].partition("/")
        if item["status"] not in ("pass", "fail") or (item["status"] == "fail") != bool(rule):
            pytest.fail(f"signoff's drc item can't be read: {item}")
        verdicts.setdefault(cell, set())
        if rule:
            verdicts[cell].add(rule)
    return {cell: (fails, check) for cell, fails, check in cases}, verdicts


def test_the_configuration_lists_every_planted_cell(tmp_path):
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert sorted(listed) == sorted(cell for cell, _, _ in _write(tmp_path))


def test_the_kit_judged_every_planted_cell(kit):
    cases, verdicts = kit
    assert sorted(verdicts) == sorted(cases)


CELLS = tomllib.loads(CONFIG.read_text())["library"]["cells"]


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell not in KIT_MISSES])
def test_the_kit_and_our_check_agree(kit, cell):
    cases, verdicts = kit
    fails, check = cases[cell]
    ours = _ours(check, cell)
    assert bool(ours) == fails
    assert verdicts[cell] == ours


@pytest.mark.parametrize("cell", KIT_MISSES)
def test_our_check_flags_each_case_the_kit_misses(kit, cell):
    cases, _ = kit
    fails, check = cases[cell]
    assert fails and _ours(check, cell)


# listed misses of the kit's deck: each is expected to fail until the deck reports the case
@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
                                  for cell, reason in KIT_MISSES.items()])
def test_the_kit_flags_what_our_check_flags(kit, cell):
    cases, verdicts = kit
    _, check = cases[cell]
    assert verdicts[cell] == _ours(check, cell)
