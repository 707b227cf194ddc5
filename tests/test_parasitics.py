import math
import re
import shutil
import sys
from pathlib import Path

import pytest

from dhara.ota.parasitics import (Row, StudyError, coupling, greatest_rise, ngspice, phase_margin, remove,
                                  table, variant, wiring_nets)

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"


def lines_of(text):
    return text.splitlines()


# removal

def test_removal_takes_exactly_the_lines_of_the_net():
    text = (CASES / "small.spice").read_text()
    kept, farads = remove(text, ["o1"])
    gone = [line for line in lines_of(text) if line not in lines_of(kept)]
    assert gone == ["Cw0 o1__label5xt0 VSS 2e-15", "Cw2 OUT__label13xn35 o1 1.5e-15"]
    assert math.isclose(farads, 3.5e-15)
    assert [line for line in lines_of(text) if line not in gone] == lines_of(kept)


def test_removal_keeps_nets_that_only_start_alike_and_other_cells():
    kept, _ = remove((CASES / "small.spice").read_text(), ["o1"])
    for line in ("Cw1 o10__label6xt1 VSS 3e-15", "Cw3 IBIAS o10 1e-16", "Cw5 o1_b VSS 4e-16"):
        assert line in lines_of(kept)
    assert kept.split(".ends ota", 1)[1] == (CASES / "small.spice").read_text().split(".ends ota", 1)[1]


def test_every_wiring_net_is_found():
    nets = wiring_nets((CASES / "small.spice").read_text())
    assert nets == ["o1", "VSS", "o10", "OUT", "IBIAS", "d1", "INN", "o1_b"]


@pytest.mark.parametrize("case, nets, message", [
    ("small.spice", ["o2"], "no capacitor of .subckt ota touches o2"),
    ("garbled.spice", ["o1"], "line 4: can't parse the capacitor 'Cw1 o10__label6xt1 VSS'"),
    ("no_ota.spice", ["o1"], "no .subckt ota in the netlist"),
])
def test_removal_refuses(case, nets, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        remove((CASES / case).read_text(), nets)


# the net that helped most

def row(net, loopgain, holdloop):
    return Row(net, "tt", 1.0, {"loopgain": 60 + loopgain, "holdloop": 50 + holdloop},
               {"loopgain": loopgain, "holdloop": holdloop})


@pytest.mark.parametrize("order", [1, -1])
def test_table_names_the_greatest_rise(order):
    rows = [row("none", 0, 0), *[row("o1", 2.2, 0.4), row("x", 1.5, 0.9)][::order], row("all", 6.1, 5.0)]
    assert greatest_rise(rows, "loopgain").net == "o1"
    assert greatest_rise(rows, "holdloop").net == "x"
    printed = table(rows, ["tt"])
    assert "tt, phase P: removing o1 raised the margin most (+2.20 deg)" in printed
    assert "tt, phase I: removing x raised the margin most (+0.90 deg)" in printed


# runs that must stop

def test_a_failed_ngspice_run_stops(tmp_path):
    shutil.copy(CASES / "broken.sp", tmp_path / "run.sp")
    with pytest.raises(StudyError, match="ngspice failed"):
        ngspice(tmp_path)


@pytest.mark.parametrize("script, message", [
    ("import sys; sys.exit('loop: no vector tv')", "the post failed"),
    ("print('pm_low_deg = 61.3')", "printed no pm_deg"),
])
def test_a_post_without_a_margin_stops(tmp_path, script, message):
    with pytest.raises(StudyError, match=message):
        phase_margin(f'{sys.executable} -c "{script}"', tmp_path)


def test_a_missing_run_folder_stops(tmp_path):
    with pytest.raises(StudyError, match="no run folder"):
        variant(tmp_path / "absent", ["o1"], "true", tmp_path / "copy")


# second method: an RC pole against 1/(2 pi R C)

def pole(folder):
    match = re.search(r"^f3db\s*=\s*(\S+)", ngspice(folder), re.M)
    assert match, "f3db missing from ngspice output"
    return float(match[1])


def test_removing_a_net_moves_the_pole_as_the_hand_formula_says(tmp_path):
    resistance, total = 10e3, 3e-12
    before, after = tmp_path / "before", tmp_path / "after"
    shutil.copytree(CASES / "rc", before)
    shutil.copytree(CASES / "rc", after)
    text, farads = remove((after / "cells.spice").read_text(), ["out"])
    (after / "cells.spice").write_text(text)
    assert math.isclose(farads, 1.5e-12)

    for folder, capacitance in ((before, total), (after, total - farads)):
        expected = 1 / (2 * math.pi * resistance * capacitance)
        assert pole(folder) == pytest.approx(expected, rel=0.02)


def test_runs_compare_by_net_not_by_piece():
    text = (CASES / "small.spice").read_text()
    renumbered = re.sub(r"__label(\d+)x", lambda match: f"__label{int(match[1]) + 7}x", text)
    assert renumbered != text
    assert coupling(renumbered) == coupling(text)
    assert coupling(remove(text, ["o10"])[0]) != coupling(text)
