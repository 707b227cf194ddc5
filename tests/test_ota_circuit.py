import dataclasses
import re

import pytest

from dhara import pdk
from dhara.cells import cascode, common
from dhara.cells.common import token
from dhara.cells.caparray import CapArrayParams
from dhara.cells.diffpair import DiffPairParams
from dhara.cells.mirror import MirrorParams
from dhara.ota import circuit, sizing
from dhara.ota.circuit import Devices, OtaParams


@pytest.fixture(scope="module")
def sized():
    return sizing.size().params


@pytest.fixture(scope="module")
def text(sized):
    return common.spice(circuit.netlist(sized))


def top(text, name="ota"):
    return text.split(f".SUBCKT {name}\n", 1)[1].split(".ENDS", 1)[0]


def instances(body):
    """(name, nets, model, parameters) of every instance in a subcircuit body."""
    found = []
    for block in re.split(r"\n\s*\n", body.strip()):
        lines = [line for line in block.splitlines() if line.strip()]
        if not lines or not lines[0].startswith("x"):
            continue
        found.append((lines[0], lines[1].lstrip("+ ").split(), lines[2].lstrip("+ ").strip(),
                      " ".join(line.lstrip("+ ") for line in lines[3:])))
    return found


def test_ports_in_order(text):
    assert re.search(r"^\.SUBCKT ota\n\+ VDD VSS IBIAS INP INN OUT $", text, re.M)


def test_pair_mirrors_and_cc_are_the_project_cells(sized, text):
    models = {model for _, _, model, _ in instances(top(text))}
    assert {sized.pair.name, sized.load.name, sized.bias.name, sized.shift_source.name, sized.cc.name} <= models
    assert sized.pair.name == "dpair_n_w5_l1_f8"


def test_own_subcircuits_carry_no_parameters(sized, text):
    own = {sized.pair.name, sized.load.name, sized.bias.name, sized.shift_source.name, sized.cc.name,
           circuit.group(sized.cascode, cascode.CascodeParams).name,
           *(circuit.group(devices).name for devices in (sized.driver, sized.shift, sized.decap))}
    for name, _, model, parameters in instances(top(text)):
        if model in own:
            assert parameters == "", name
        else:
            assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"), name
            assert "m='1'" in parameters, name


def test_inputs_reach_the_right_sides(text):
    pair = next(nets for name, nets, model, _ in instances(top(text)) if name == "xxpair")
    # D1 D2 G1 G2 S B: the INN side feeds the load's diode, so INP is the non-inverting input
    assert pair == ["d1", "d2", "INN", "INP", "tail", "VSS"]
    load = next(nets for name, nets, _, _ in instances(top(text)) if name == "xxload")
    assert load == ["x", "o1", "VDD", "VDD"]


def test_device_groups_are_the_project_cells_sized_by_the_parameters(sized, text):
    body = instances(top(text))
    model = {name: cell for name, _, cell, _ in body}
    assert model["xxcas"] == f"cpair_n_w{token(sized.cascode.w)}_l{token(sized.cascode.l)}_f{sized.cascode.fingers}"
    for name, devices in (("xxdrv", sized.driver), ("xxlevel", sized.shift), ("xxdecap", sized.decap)):
        assert model[name] == f"fets_{devices.type}_w{token(devices.w)}_l{token(devices.l)}_f{devices.fingers}"
    rz = next(parameters for name, _, _, parameters in body if name == "xrz")
    assert f"l='{sized.rz_l:g}u'" in rz and f"w='{sized.rz_w:g}u'" in rz


def test_cascode_gate_sits_one_diode_above_the_tail(text):
    body = instances(top(text))
    nets = {name: nets for name, nets, _, _ in body}
    # D G S B of the finger groups, D1 D2 S1 S2 G B of the cascode pair
    assert nets["xxlevel"] == ["casc", "casc", "tail", "VSS"]
    assert nets["xxdecap"] == ["VSS", "casc", "VSS", "VSS"]
    assert nets["xxcas"] == ["x", "o1", "d1", "d2", "casc", "VSS"]
    assert nets["xxdrv"] == ["OUT", "o1", "VDD", "VDD"]
    # IN OUT1 OUT2 OUT3 S B and IN OUT1 S B
    assert nets["xxbias"] == ["IBIAS", "tail", "OUT", "pshift", "VSS", "VSS"]
    assert nets["xxshift"] == ["pshift", "casc", "VDD", "VDD"]


@pytest.mark.parametrize("change, words", [
    (dict(pair=DiffPairParams("p", 5.0, 1.0, 8)), "pair.type"),
    (dict(load=MirrorParams("p", 4.0, 0.75, (4, 5))), "load.ratios"),
    (dict(bias=MirrorParams("n", 2.6, 3.0, (2, 7, 26))), "bias.ratios"),
    (dict(shift_source=MirrorParams("p", 2.0, 0.75, (2, 2, 2))), "shift_source.ratios"),
    (dict(shift_source=MirrorParams("n", 2.0, 0.75, (2, 2))), "shift_source.type"),
    (dict(shift=Devices("p", 0.5, 1.0, 1)), "shift.type"),
    (dict(decap=Devices("n", 0.1, 3.0, 8)), "decap.w"),
    (dict(cascode=Devices("p", 4.0, 1.0, 2)), "cascode.type"),
    (dict(driver=Devices("p", 0.1, 0.3, 2)), "driver.w"),
    (dict(cc=CapArrayParams((8, 8), 62.5)), "cc.counts"),
    (dict(rz_w=0.3), "rz_w"),
    (dict(rz_l=True), "rz_l"),
    (dict(kit="nokit"), "kit"),
])
def test_bad_parameters_name_the_part(sized, change, words):
    with pytest.raises(pdk.ParameterError, match=f"^{re.escape(words)}"):
        circuit.netlist(dataclasses.replace(sized, **change))


def test_default_parameters_build(tmp_path):
    path = circuit.write(OtaParams(), tmp_path)
    assert path.read_text().startswith("* ota: written by dhara.build")
