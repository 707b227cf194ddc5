import re
import subprocess
import sys
from pathlib import Path

import pytest

from dhara.ota import op
from dhara.ota.op import Device, OpError
from devices import TT_HEADER, sized_ota, value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "op"

# op.sp's own margins before the command took over, kept as the second method: node voltages
# minus the VDSAT of each group's first finger, on the schematic only
OLD_PROBES = """\
let sat_pair_mv = (v(xdut.d2) - v(xdut.tail) - @n.xdut.xxpair.xmb0.nsg13_lv_nmos[vdss]) * 1000
let sat_pair_a_mv = (v(xdut.d1) - v(xdut.tail) - @n.xdut.xxpair.xma0.nsg13_lv_nmos[vdss]) * 1000
let sat_cascode_mv = (v(xdut.o1) - v(xdut.d2) - @n.xdut.xxcas.xmb0.nsg13_lv_nmos[vdss]) * 1000
let sat_cascode_a_mv = (v(xdut.x) - v(xdut.d1) - @n.xdut.xxcas.xma0.nsg13_lv_nmos[vdss]) * 1000
let sat_load_mv = (v(vdd) - v(xdut.o1) - abs(@n.xdut.xxload.xmout1_0.nsg13_lv_pmos[vdss])) * 1000
let sat_driver_mv = (v(vdd) - v(out) - abs(@n.xdut.xxdrv.xm0.nsg13_lv_pmos[vdss])) * 1000
let sat_tail_mv = (v(xdut.tail) - @n.xdut.xxbias.xmout1_0.nsg13_lv_nmos[vdss]) * 1000
let sat_sink_mv = (v(out) - @n.xdut.xxbias.xmout2_0.nsg13_lv_nmos[vdss]) * 1000
let sat_shift_mv = (v(vdd) - v(xdut.casc) - abs(@n.xdut.xxshift.xmout1_0.nsg13_lv_pmos[vdss])) * 1000
let sat_shift_sink_mv = (v(xdut.pshift) - @n.xdut.xxbias.xmout3_0.nsg13_lv_nmos[vdss]) * 1000
print sat_pair_mv sat_pair_a_mv sat_cascode_mv sat_cascode_a_mv sat_load_mv sat_driver_mv
print sat_tail_mv sat_sink_mv sat_shift_mv sat_shift_sink_mv
"""


def one_per_group(margin=100.0):
    return [(Device(f"x{name}", "sg13_lv_nmos", drain, gate, "s", "VSS"), margin)
            for name, (drain, gate) in op.GROUPS.items()]


def run_command(tmp_path, netlist, header=None, template=None):
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text(TT_HEADER + ".param vdd=1.2\n")
    arguments = ["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path)]
    if template:
        arguments += ["--template", str(template)]
    return subprocess.run([sys.executable, "-m", "dhara.ota.op", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


def test_flatten_hierarchical_netlist():
    found = op.flatten((CASES / "hierarchy.spice").read_text())
    by_path = {device.path: device for device in found}
    assert len(found) == 17
    assert by_path["xxpair.xmb0"] == Device("xxpair.xmb0", "sg13_lv_nmos", "d2", "INP", "tail", "VSS")
    assert by_path["xxpair.xmdum0"] == Device("xxpair.xmdum0", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS")
    assert by_path["xxcas.xma0"] == Device("xxcas.xma0", "sg13_lv_nmos", "x", "casc", "d1", "VSS")
    assert by_path["xxbias.xmout3_0"] == Device("xxbias.xmout3_0", "sg13_lv_nmos", "pshift", "IBIAS", "VSS", "VSS")
    # a net inside a subcircuit keeps the instance path, so it never meets a net of the cell
    assert by_path["xxdrv.xf1.xm0"] == Device("xxdrv.xf1.xm0", "sg13_lv_pmos", "OUT", "o1", "xxdrv.xf1.mid", "VDD")
    assert by_path["xxdrv.xf1.xm0"].probe == "@n.xdut.xxdrv.xf1.xm0.nsg13_lv_pmos"
    assert not by_path["xxdecap.xm0"].counted


def test_flatten_extracted_netlist():
    found = op.flatten((CASES / "extracted.spice").read_text())
    assert [device.path for device in found] == [f"X{index}" for index in range(16)]
    assert found[0] == Device("X0", "sg13_lv_nmos", "d2", "INP", "tail", "VSS")
    assert found[1] == Device("X1", "sg13_lv_nmos", "tail", "INN", "d1", "VSS")
    assert found[6] == Device("X6", "sg13_lv_pmos", "VDD", "o1", "OUT", "VDD")
    assert found[0].probe == "@n.xdut.x0.nsg13_lv_nmos"


def test_deck_reads_every_transistor():
    found = op.devices(CASES / "extracted.spice")
    text = op.deck(op.TEMPLATE.read_text(), "/run/header.spice", "/run/cells.spice", found)
    lines = text.splitlines()
    assert lines[0] == op.TEMPLATE.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert len(re.findall(r"^let vds_\d+ = @n\.xdut\.x\d+\.nsg13_lv_[np]mos\[vds\]$", text, re.M)) == 16
    assert len(re.findall(r"^let vdss_\d+ = ", text, re.M)) == 16
    assert text.index("print vds_15 vdss_15 sdint_15") < text.index(".endc")


@pytest.mark.parametrize("first, second", [(10.0, 3.0), (3.0, 10.0)])
def test_group_takes_the_least_margin(first, second):
    margins = one_per_group()
    margins += [(Device("xextra1", "sg13_lv_nmos", "d2", "INP", "tail", "VSS"), first),
                (Device("xextra2", "sg13_lv_nmos", "d2", "INP", "tail", "VSS"), second)]
    result, worst = op.figures(margins, 187.0)
    assert result["sat_pair_mv"] == 3.0
    assert result["sat_min_mv"] == 3.0
    assert result["sat_pair_a_mv"] == 100.0
    assert worst.path == ("xextra2" if second < first else "xextra1")


def test_drain_on_source_net_is_left_out():
    margins = one_per_group() + [(Device("xdecap", "sg13_lv_nmos", "VSS", "casc", "VSS", "VSS"), -900.0),
                                 (Device("xdum", "sg13_lv_pmos", "VDD", "VDD", "VDD", "VDD"), -800.0)]
    result, worst = op.figures(margins, 187.0)
    assert result["sat_min_mv"] == 100.0
    assert worst.drain != worst.source


def test_device_just_in_triode_is_negative():
    found = op.devices(CASES / "extracted.spice")
    output = (CASES / "extracted.out").read_text()
    result, worst = op.figures(op.readings(output, found), value(output, "idd_ua"))
    assert result["sat_sink_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["sat_driver_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert result["sat_min_mv"] == pytest.approx(-0.5, abs=1e-9)
    # X6 is drawn with VDD on its drain end, and sdint puts the drain on OUT
    assert (worst.path, worst.drain, worst.source) == ("X6", "OUT", "VDD")
    # X1 likewise, so the pair's side A is found on d1
    assert result["sat_pair_a_mv"] == pytest.approx((0.1493538 - 0.1199457) * 1e3)
    assert result["idd_ua"] == pytest.approx(187.3986)
    lines = op.report(result, worst)
    assert lines[-1] == "least margin: X6 (sg13_lv_pmos): drain OUT, gate o1, source VDD, bulk VDD"
    assert "=" not in lines[-1]


def test_missing_reading_fails():
    found = op.devices(CASES / "extracted.spice")
    output = (CASES / "extracted.out").read_text().replace("vdss_8 = 3.000000e-01\n", "")
    with pytest.raises(OpError, match=r"vdss_8 \(X8\) is missing"):
        op.readings(output, found)


@pytest.mark.parametrize("netlist, header, message", [
    ("absent.spice", None, "can't read the netlist"),
    (CASES / "extracted.spice", "absent.spice", "can't read the header"),
    (CASES / "no_cell.spice", None, "no .subckt ota"),
    (CASES / "garbled.spice", None, "line 17: X13 has 3 nodes"),
    (CASES / "no_group.spice", None, "no device of group shift_sink"),
])
def test_bad_input_fails_without_a_figure(tmp_path, netlist, header, message):
    netlist = tmp_path / netlist if isinstance(netlist, str) else netlist
    result = run_command(tmp_path, netlist, header=None if header is None else tmp_path / header)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_schematic_groups_against_the_old_probes(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(sized_ota())
    template = tmp_path / "op.sp"
    template.write_text(op.TEMPLATE.read_text().replace("\n.endc\n", "\n" + OLD_PROBES + ".endc\n"))
    result = run_command(tmp_path, netlist, template=template)
    assert result.returncode == 0, result.stderr
    old = (tmp_path / "op.log").read_text()
    for name in op.GROUPS:
        assert value(result.stdout, f"sat_{name}_mv") == pytest.approx(value(old, f"sat_{name}_mv"), abs=1.0), name
    assert value(result.stdout, "sat_min_mv") <= min(value(old, f"sat_{name}_mv") for name in op.GROUPS) + 1.0
    assert value(result.stdout, "idd_ua") == pytest.approx(value(old, "idd_ua"), rel=1e-6)


def test_ngspice_error_fails(tmp_path):
    header = tmp_path / "nokit.spice"
    header.write_text(".lib cornerMOSlv.lib mos_nokit\n.temp 27\n.param vdd=1.2\n")
    result = run_command(tmp_path, CASES / "extracted.spice", header=header)
    assert result.returncode != 0
    assert "ngspice exited with" in result.stderr
    assert result.stdout == ""


def test_ngspice_time_out_fails(tmp_path):
    stalled = "* stalled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sleep 3\n.endc\n.end\n"
    with pytest.raises(OpError, match="ngspice took more than 0.5 s"):
        op.simulate(stalled, tmp_path, timeout=0.5)
