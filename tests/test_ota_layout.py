import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dhara import pdk
from dhara.ota import circuit, layout, sizing
from devices import layout_devices, patched_build

PORTS = {"left": {"IBIAS", "INN", "INP"}, "right": {"OUT", "VSS", "VDD"}}


@pytest.fixture(scope="module")
def params():
    return sizing.size().params


@pytest.fixture(scope="module")
def drawn(params):
    return layout.layout(params)


def kit_devices(module, found=None):
    """Kit devices of an Hdl21 module and its submodules, counted by (model, w, l) in um."""
    found = Counter() if found is None else found
    for instance in module.instances.values():
        target = instance.of
        if hasattr(target, "module") and hasattr(target, "params"):
            values = target.params
            length = round(float(values.l) * 1e6, 4) if hasattr(values, "l") else None
            found[(target.module.name, round(float(values.w) * 1e6, 4), length)] += 1
        else:
            kit_devices(target, found)
    return found


def test_parts_hold_the_schematic_transistors_and_all_are_placed(params, drawn):
    schematic = Counter({key: count for key, count in kit_devices(circuit.netlist(params)).items()
                         if key[0] in ("sg13_lv_nmos", "sg13_lv_pmos")})
    parts = Counter()
    for part in layout.subcells(params).values():
        parts += layout_devices(part)
    assert Counter({key: count for key, count in parts.items() if key[0].startswith("sg13")}) == schematic
    assert parts[("res_rppd", params.rz_w, params.rz_l)] == 1
    assert layout._gates(drawn) == sum(schematic.values()) == 134


def test_ports_are_labelled_on_metal4_at_their_edges(drawn):
    box = drawn.cell.dbbox()
    found = {}
    for shape in drawn.cell.shapes(drawn.index("Metal4", "pin")).each():
        if shape.is_text():
            found[shape.text_string] = shape.dtext.trans.disp.x
    assert set(found) == PORTS["left"] | PORTS["right"]
    for net in PORTS["left"]:
        assert found[net] - box.left < 1.5, net
    for net in PORTS["right"]:
        assert box.right - found[net] < 1.5, net


def test_first_stage_is_centred_on_the_pair_axis(params):
    block = layout.floorplan(params)
    centres = {key: block.parts[key].box.center().x for key in ("pair", "cascode", "load")}
    assert max(centres.values()) - min(centres.values()) < 0.011
    assert block.xc == pytest.approx(centres["pair"], abs=0.011)


@pytest.mark.parametrize("left, right", [("d1", "d2"), ("x", "o1")])
def test_matched_risers_are_mirrored_and_equal(params, drawn, left, right):
    xc = layout.floorplan(params).xc
    texts = {shape.text_string: shape.dtext.trans.disp for shape in
             drawn.cell.shapes(drawn.index("Metal3", "text")).each() if shape.is_text()}
    metal3 = db.Region(drawn.cell.shapes(drawn.index("Metal3")))

    def riser(net):
        point = texts[net]
        [piece] = [polygon.bbox() for polygon in metal3.each()
                   if polygon.bbox().contains(db.Point(round(point.x / pdk.DBU), round(point.y / pdk.DBU)))]
        return point.x, piece.height() * pdk.DBU

    (x_left, long_left), (x_right, long_right) = riser(left), riser(right)
    assert xc - x_left == pytest.approx(x_right - xc, abs=0.006)
    assert long_left == pytest.approx(long_right, abs=0.011)


def test_rails_carry_the_supply_limit_by_the_kit_current_density():
    lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    metal4 = re.search(r"LAYER Metal4\b.*?DCCURRENTDENSITY AVERAGE ([\d.]+)", lef.read_text(), re.S)
    assert metal4, "no Metal4 current density in the kit's tech LEF"
    limit_ma = 0.250
    assert layout.RAIL * float(metal4.group(1)) >= 10 * limit_ma


def test_missing_pin_is_refused():
    part = layout.Part("load", db.DTrans(), db.DBox(0, 0, 1, 1), {("IN", "Metal2"): [db.DBox(0, 0, 1, 0.4)]})
    assert part.y("IN") == pytest.approx(0.2)
    with pytest.raises(layout.LayoutError, match="load has no OUT1 pin on Metal2"):
        part.pin("OUT1")


def test_odd_cascode_count_is_refused_and_nothing_is_written(params, tmp_path):
    import dataclasses
    odd = dataclasses.replace(params, cascode=dataclasses.replace(params.cascode, fingers=3))
    with pytest.raises(pdk.ParameterError, match="even"):
        layout.build(odd, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_declared_rings_count_every_device(params):
    rings = layout.rings(params)
    assert rings[-1] == layout.common.Ring("p", "VSS", 134)
    assert sum(ring.devices for ring in rings[:-1]) == 134


def test_shield_removed_probe_fails_the_rings_check(tmp_path):
    copy = patched_build(tmp_path, "ota_shield_removed.patch")
    run = subprocess.run([sys.executable, "-m", "dhara.checks.rings", "--build", "build/primitives"], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 1
    report = (copy / "build" / "checks" / "rings.txt").read_text()
    failed = [line for line in report.splitlines() if line.startswith("ota:") and line.endswith("FAIL")]
    assert failed == ["ota: shield on Metal4 (VSS) over o1 on Metal3: FAIL"]
