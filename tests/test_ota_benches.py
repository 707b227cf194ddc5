import math
import re
from pathlib import Path

import pytest

from dhara.ota import op as op_command
from dhara.ota import sizing
from devices import TT_HEADER, figure, ngspice, ota_bench, sized_ota, value

ROOT = Path(__file__).resolve().parent.parent
OPENLOOP = ROOT / "benches" / "ota" / "openloop.sp"
OP = ROOT / "benches" / "ota" / "op.sp"


def deck(bench, added=""):
    """A bench at tt and 1.2 V on the sized schematic, as signoff would run it."""
    circuit_part, control = ota_bench(bench, sized_ota() + added)
    return circuit_part + control


def op_run(folder, template=None, added=""):
    """The op command's deck at tt and 1.2 V on the sized schematic, with lines added to its control
    block; ngspice's output followed by the figures that the command prints."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(TT_HEADER + ".param vdd=1.2\n")
    netlist = folder / "ota.spice"
    netlist.write_text(sized_ota())
    found = op_command.devices(netlist)
    text = op_command.deck(template or OP.read_text(), header, netlist, found)
    output = ngspice(text.replace("\n.endc\n", f"\n{added}\n.endc\n"), folder)
    result, worst = op_command.figures(op_command.readings(output, found), value(output, "idd_ua"))
    return output + "\n".join(op_command.report(result, worst)) + "\n"


@pytest.fixture(scope="module")
def openloop(tmp_path_factory):
    return ngspice(deck(OPENLOOP), tmp_path_factory.mktemp("openloop"))


@pytest.fixture(scope="module")
def op(tmp_path_factory):
    # the first finger of each group, for the second methods below
    probes = "\n".join(f"print @n.xdut.{path}.nsg13_lv_{kind}[{name}]"
                       for path, kind in (("xxpair.xmb0", "nmos"), ("xxdrv.xm0", "pmos"),
                                          ("xxbias.xmout1_0", "nmos"), ("xxbias.xmout2_0", "nmos"),
                                          ("xxbias.xmout3_0", "nmos"), ("xxload.xmout1_0", "pmos"),
                                          ("xxcas.xmb0", "nmos"))
                       for name in ("ids", "gm", "gds"))
    return op_run(tmp_path_factory.mktemp("op"), added=probes)


def test_clef_of_the_bench_is_the_sizing_figure():
    clef = float(re.search(r"clef=([\d.]+)p", OPENLOOP.read_text()).group(1)) * 1e-12
    low = next(part for part in sizing.size().loops if part.mode.name == "phase P, DAMP low")
    assert clef == pytest.approx(low.clef, abs=1e-15)


def test_dc_loop_resonates_far_below_the_gain_frequency():
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", OPENLOOP.read_text(), re.M).group(1)))
    henry = float(params["lhold"].rstrip("g")) * (1e9 if params["lhold"].endswith("g") else 1)
    resonance = 1 / (2 * math.pi * math.sqrt(henry * float(params["chold"])))
    assert resonance < 1e-3
    assert float(params["fgain"]) >= 100 * resonance
    text = OPENLOOP.read_text()
    for kind in ("gain", "ugf"):
        assert re.search(rf"^l{kind} out_{kind} hold_{kind} {{lhold}}$", text, re.M), kind
        assert re.search(rf"^chold_{kind} inn_{kind} 0 {{chold}}$", text, re.M), kind


def test_output_sits_at_vcm(openloop):
    assert value(openloop, "out_v") == pytest.approx(0.6, abs=1e-3)


def test_dc_gain_against_the_operating_point(openloop, op):
    # second method: gm over gds of each stage at the operating point, with the cascoded side
    # taken as gds_pair gds_cascode / gm_cascode
    params = sizing.size().params
    read = lambda path, kind, name: figure(op, f"@n.xdut.{path}.nsg13_lv_{kind}[{name}]")
    gm1 = read("xxpair.xmb0", "nmos", "gm") * params.pair.fingers
    pair_gds = read("xxpair.xmb0", "nmos", "gds") * params.pair.fingers
    cascode_gm = read("xxcas.xmb0", "nmos", "gm") * params.cascode.fingers
    cascode_gds = read("xxcas.xmb0", "nmos", "gds") * params.cascode.fingers
    load_gds = read("xxload.xmout1_0", "pmos", "gds") * params.load.ratios[1]
    gm2 = read("xxdrv.xm0", "pmos", "gm") * params.driver.fingers
    driver_gds = read("xxdrv.xm0", "pmos", "gds") * params.driver.fingers
    sink_gds = read("xxbias.xmout2_0", "nmos", "gds") * params.bias.ratios[2]
    first = gm1 / (load_gds + pair_gds * cascode_gds / cascode_gm)
    second = gm2 / (driver_gds + sink_gds)
    assert value(openloop, "dc_gain_db") == pytest.approx(20 * math.log10(first * second), abs=1.5)


def test_unity_gain_frequency_against_gm1_over_cc(openloop, op):
    params = sizing.size().params
    gm1 = figure(op, "@n.xdut.xxpair.xmb0.nsg13_lv_nmos[gm]") * params.pair.fingers
    cc = params.cc.counts[0] * params.cc.unit * 1e-15
    ratio = value(openloop, "ugf_mhz") * 1e6 / (gm1 / (2 * math.pi * cc))
    # the load mirror's doublet and the Rz zero move it, by far less than a factor of 2
    assert 0.7 < ratio < 1.3


def test_supply_current_against_the_branches(op):
    params = sizing.size().params
    tail = figure(op, "@n.xdut.xxbias.xmout1_0.nsg13_lv_nmos[ids]") * params.bias.ratios[1]
    sink = figure(op, "@n.xdut.xxbias.xmout2_0.nsg13_lv_nmos[ids]") * params.bias.ratios[2]
    # the shift's PMOS diode draws the mirror's last output from VDD, and its copy flows into the tail
    shift = figure(op, "@n.xdut.xxbias.xmout3_0.nsg13_lv_nmos[ids]") * params.bias.ratios[3]
    assert value(op, "idd_ua") == pytest.approx((tail + sink + shift + 10e-6) * 1e6, rel=0.01)


def test_saturation_margins_are_the_smallest_of_the_groups(op):
    names = ("pair", "pair_a", "cascode", "cascode_a", "load", "driver", "tail", "sink", "shift", "shift_sink")
    groups = [value(op, f"sat_{name}_mv") for name in names]
    assert value(op, "sat_min_mv") == pytest.approx(min(groups))
    assert min(groups) > 0


def test_a_device_out_of_saturation_shows_negative(tmp_path):
    # unity feedback at 1.15 V leaves the second stage 50 mV across its drain and source
    template = OP.read_text().replace(".param vcm=0.6 ", ".param vcm=1.15 ")
    assert template != OP.read_text()
    output = op_run(tmp_path, template)
    assert value(output, "sat_driver_mv") < 0
    assert value(output, "sat_min_mv") <= value(output, "sat_driver_mv")


def test_pair_benches_run_at_the_ota_tail_and_input_pair():
    result = sizing.size()
    bench = (ROOT / "benches" / "primitives" / "pair.sp").read_text()
    itail = float(re.search(r"itail=([\d.]+)u", bench).group(1)) * 1e-6
    assert itail == pytest.approx(result.tail)
    assert re.search(rf"^xdut .* {result.params.pair.name}$", bench, re.M)
