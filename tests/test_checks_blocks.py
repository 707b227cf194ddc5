import importlib.util
import shutil
import sys
import types
from pathlib import Path

import pytest

from dhara import checks
from dhara.cells.common import Grouping, Ring, Shield
from dhara.checks import centroid, latchup, rings, widespace
from dhara.ota import circuit, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "centroid"
CHECKS = {"centroid": centroid, "rings": rings, "latchup": latchup, "widespace": widespace}
PAIR = [Grouping("D", ("D1", "D2")), Grouping("G", ("G1", "G2"))]


def helpers(folder):
    spec = importlib.util.spec_from_file_location(f"{folder}_layouts", ROOT / "tests" / "cases" / folder / "layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def terminals(devices, names=("D", "G", "S")):
    return sorted(tuple(next(iter(device.nets[name])) for name in names) for device in devices)


# hierarchical netlists

def test_two_levels_expand_to_top_level_nets():
    path = CASES / "two_levels.spice"
    assert terminals(centroid.schematic_devices(path)) == sorted([
        ("OUTN", "INP", "xa.xstack.mid"), ("xa.xstack.mid", "INP", "tail"), ("OUTN", "xa.bias", "VDD"),
        ("OUTP", "INN", "xb.xstack.mid"), ("xb.xstack.mid", "INN", "tail"), ("OUTP", "xb.bias", "VDD"),
        ("tail", "bias", "VSS"),
    ])
    capacitors = centroid.schematic_devices(path, centroid.CAPACITORS)
    assert terminals(capacitors, ("T", "B")) == [("OUTN", "0"), ("OUTP", "0")]


@pytest.mark.parametrize("case, expected", [
    ("wrong_nodes", "xs gives stack 3 nodes, but it has 4 ports"),
    ("undefined", "other is neither a kit device nor a subcircuit"),
    ("recursive", "xnext calls chain inside itself"),
    ("loop", "xping.xpong.xping calls ping inside itself"),
])
def test_bad_hierarchy_fails(case, expected):
    with pytest.raises(centroid.CentroidError, match=expected):
        centroid.schematic_devices(CASES / f"{case}.spice")


def test_ota_netlist_reads_with_top_level_nets(tmp_path):
    path = circuit.write(sizing.size().params, tmp_path)
    devices = terminals(centroid.schematic_devices(path))
    assert devices.count(("d1", "INN", "tail")) == devices.count(("d2", "INP", "tail")) == 8
    assert ("x", "casc", "d1") in devices and ("o1", "casc", "d2") in devices
    assert not any("." in net for device in devices for net in device)


# the OTA in the checks' command lines

def fake_layout(monkeypatch, **declared):
    module = types.ModuleType("dhara.ota.layout")
    for name, value in declared.items():
        setattr(module, name, lambda params, value=value: value)
    monkeypatch.setitem(sys.modules, "dhara.ota.layout", module)
    monkeypatch.setattr(sizing, "size", lambda: types.SimpleNamespace(params=types.SimpleNamespace(name="ota")))


def run(tmp_path, check, *options):
    grid = tmp_path / "grid.toml"
    grid.write_text("# no cells\n")
    report = tmp_path / f"{check}.txt"
    status = CHECKS[check].main(["--grid", str(grid), "--build", str(tmp_path / "primitives"),
                                 "--report", str(report), *options])
    return status, report.read_text().splitlines()


def good_layouts(tmp_path):
    """A clean further layout for each check that takes one, so that the OTA is its only failure."""
    return {
        "latchup": helpers("latchup").beside(tmp_path, "lub_box", 5.0),
        "widespace": helpers("widespace").pair("good", "Metal2", 0.40, 0.25, 1.01).write(tmp_path),
    }


@pytest.mark.parametrize("check, last", [
    ("centroid", "centroid: 1 cells, 2 failures: FAIL"),
    ("rings", "rings: 1 cells, 2 failures: FAIL"),
    ("latchup", "latchup: 2 cells, 1 failures: FAIL"),
    ("widespace", "widespace: 2 cells, 1 failures: FAIL"),
])
def test_ota_without_its_gds_fails(tmp_path, monkeypatch, check, last):
    fake_layout(monkeypatch, rings=[Ring("p", "VSS", 4)], shields=[Shield("VSS", "Metal3", "INP", "Metal2")],
                centroid_groups=PAIR)
    further = good_layouts(tmp_path)
    options = ["--layout", str(further[check])] if check in further else []
    status, lines = run(tmp_path, check, *options)
    assert status == 1
    assert f"ota: FAIL {tmp_path / 'ota' / 'gds' / 'ota.gds'}: no such layout" in lines
    assert lines[-1] == last


@pytest.mark.parametrize("check", CHECKS)
def test_ota_without_its_generator_fails(tmp_path, monkeypatch, check):
    monkeypatch.setitem(sys.modules, "dhara.ota.layout", None)
    status, lines = run(tmp_path, check)
    assert status == 1
    assert any(line.startswith("ota: FAIL cannot import dhara.ota.layout") for line in lines)


@pytest.mark.parametrize("check, missing", [("centroid", "centroid_groups"), ("rings", "shields")])
def test_ota_without_a_declaration_fails(tmp_path, monkeypatch, check, missing):
    declared = dict(rings=[Ring("p", "VSS", 4)], shields=[], centroid_groups=PAIR)
    del declared[missing]
    fake_layout(monkeypatch, **declared)
    status, lines = run(tmp_path, check)
    assert status == 1
    assert f"ota: FAIL dhara.ota.layout declares no {missing}, so there is nothing to check" in lines


def test_blocks_option_alone_judges_the_grid_only(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "dhara.ota.layout", None)
    status, lines = run(tmp_path, "latchup", "--layout", str(good_layouts(tmp_path)["latchup"]), "--blocks")
    assert status == 0
    assert not any(line.startswith("ota") for line in lines)


def test_drawn_ota_is_judged_in_its_top_cell(tmp_path, monkeypatch):
    fake_layout(monkeypatch, centroid_groups=PAIR)
    gds_folder, netlist = tmp_path / "ota" / "gds", tmp_path / "ota" / "netlist"
    helpers("centroid").write(gds_folder, "ota", [(0, 0, "D1", "G1"), (2, 0, "D2", "G2"), (4, 0, "D2", "G2"),
                                                  (6, 0, "D1", "G1")])
    netlist.mkdir(parents=True)
    shutil.copy(CASES / "abba_block.spice", netlist / "ota.spice")

    # the empty grid fails centroid on its own, so only the OTA's lines are looked at
    _, lines = run(tmp_path, "centroid")
    assert "ota by D (D1, D2), spread allowed 1 dbu: pass" in lines
    assert "ota by G (G1, G2), spread allowed 1 dbu: pass" in lines
    assert [line for line in lines if line.startswith("ota") and "FAIL" in line] == []

    helpers("latchup").beside(gds_folder, "ota", 5.0)
    status, lines = run(tmp_path, "latchup")
    assert status == 0 and lines[0].startswith("ota: farthest N+ 5.000 um")


def test_ota_is_listed_with_its_sizing(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "dhara.ota.layout", types.ModuleType("dhara.ota.layout"))
    [block] = checks.blocks(tmp_path)
    assert block.problem == "" and block.params.name == "ota"
    assert block.gds == tmp_path / "ota" / "gds" / "ota.gds"
    assert block.spice == tmp_path / "ota" / "netlist" / "ota.spice"
