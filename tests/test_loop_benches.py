import re
from pathlib import Path

import pytest

from dhara.ota.loop import judge, margins, read_raw
from devices import ngspice, ota_bench, sized_ota, stopped, value

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ota"
LOOPGAIN = BENCHES / "loopgain.sp"


def cells():
    """Schematic netlists of the project cells that the integrator's network instantiates."""
    names = re.findall(r"^x\S+ .* (\S+)$", (BENCHES / "network.sp").read_text(), re.M)
    return "".join((ROOT / "build" / "primitives" / "netlist" / f"{name}.spice").read_text()
                   for name in dict.fromkeys(names))


def deck(bench, **params):
    """A bench at tt and 1.2 V on the sized schematic and the cells' schematics, as signoff would run
    it, with some of its .param values overridden. Returns the circuit part and the control part."""
    return ota_bench(bench, sized_ota() + cells(), **params)


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def copies(text):
    return re.search(r"^set copies = \( (.*) \)$", text, re.M).group(1).split()


def printed(output, name):
    # ngspice names a vector with its plot or without, depending on the plot that is current
    match = re.search(rf"^(?:\w+\.)?{re.escape(name)} = (\S+)$", output, re.M)
    assert match, f"{name} missing from ngspice output"
    return float(match.group(1))


def forced(text, names, current):
    for copy in names:
        text = edited(text, f"iprobe_{copy} 0 vg_{copy} dc 0 ", f"iprobe_{copy} 0 vg_{copy} dc {current} ")
    return text


# DC path against leakage into the virtual grounds

def test_virtual_grounds_hold_against_10na(tmp_path):
    circuit_part, control = deck(LOOPGAIN)
    output = ngspice(forced(circuit_part, copies(control), "10n") + control, tmp_path)
    vcm = printed(output, "vcm_level")
    for copy in copies(control):
        assert abs(printed(output, f"v(out_{copy})") - vcm) < 0.05, copy


def test_bench_stops_when_the_dc_path_cannot_hold(tmp_path):
    circuit_part, control = deck(LOOPGAIN)
    circuit_part = forced(circuit_part, copies(control), "10n")
    for copy in copies(control):
        circuit_part = edited(circuit_part, f"lhold_{copy} out_{copy} vg_{copy} {{lhold}}",
                              f"rhold_{copy} out_{copy} vg_{copy} 1t")
    output = stopped(circuit_part + control, tmp_path)
    assert re.search(r"loop bench: error: OUT of \w+ is more than 50 mV from VCM", output)


# sweep start against the DC path's resonance

@pytest.mark.parametrize("bench", ["loopgain.sp", "holdloop.sp"])
def test_bench_refuses_a_sweep_near_the_resonance(tmp_path, bench):
    output = stopped("".join(deck(BENCHES / bench, fstart="1")), tmp_path)
    assert "loop bench: error: fstart lies less than 100 times" in output


# Tian probe against a loop broken at the gate

@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    """Run folder of the phase-P bench at defaults, and the virtual grounds' levels at full precision."""
    folder = tmp_path_factory.mktemp("loopgain")
    circuit_part, control = deck(LOOPGAIN)
    names = copies(control)
    levels = "\n".join(f"print op1.v(vg_{copy})" for copy in names)
    control = edited(control, "\n.end\n", f"\n.control\nset numdgt=15\n{levels}\n.endc\n.end\n")
    output = ngspice(circuit_part + control, folder)
    return folder, {copy: printed(output, f"op1.v(vg_{copy})") for copy in names}


def broken(levels):
    """The phase-P bench with each gate driven by an ideal source at the closed loop's DC level, and a
    replica OTA whose inverting gate loads the virtual ground as the real gate would."""
    circuit_part, _ = deck(LOOPGAIN)
    control = [".control", "set filetype=ascii", "op"]
    for copy, level in levels.items():
        # The replica's DC loop swings its output by the OTA's gain across the inductor, which at the
        # bench's 1 GH would load VG by A / (w L), several percent at 1 kHz; we take 1e15 H instead.
        replica = (f"vdrive_{copy} g_{copy} 0 dc {level!r} ac 1\n"
                   f"ibias_replica_{copy} vdd_bias bias_replica_{copy} {{ibias}}\n"
                   f"xota_replica_{copy} vdd 0 bias_replica_{copy} vcm g_replica_{copy} out_replica_{copy} ota\n"
                   f"cl_replica_{copy} out_replica_{copy} 0 {{cl}}\n"
                   f"ccouple_replica_{copy} vg_{copy} g_replica_{copy} 1\n"
                   f"lhold_replica_{copy} out_replica_{copy} g_replica_{copy} 1e15")
        circuit_part = edited(circuit_part, f"vprobe_{copy} g_{copy} vg_{copy} dc 0 ac 1", replica)
        control.append(f"print v(out_{copy})")
    control.append("ac dec 20 $&fstart $&fstop")
    control += [f"let loop_{copy} = -v(vg_{copy}) / v(g_{copy})" for copy in levels]
    control += ["write broken " + " ".join(f"loop_{copy}" for copy in levels), ".endc", ".end", ""]
    return circuit_part + "\n".join(control)


def test_tian_probe_against_the_broken_loop(probed, tmp_path):
    """Phase margin and unity-gain frequency of each phase-P loop, from the bench's Tian probe through
    dhara.ota.loop, against a plain AC of the same network with the loop broken at the OTA's gate:
    -v(vg) / v(g) with the gate driven at the closed loop's DC level and a replica OTA loading VG. Both
    see the same loop, so they must agree to within 1 degree and 2 percent. A swapped sign or a
    factor of two in frequency misses by far more, and so does Tv alone without the current run."""
    folder, levels = probed
    output = ngspice(broken(levels), tmp_path)
    _, data = read_raw(tmp_path / "broken")
    for copy, level in levels.items():
        # with a DC gain in the thousands, a gate level a few uV off would already move OUT by mV
        assert printed(output, f"v(out_{copy})") == pytest.approx(level, abs=1e-3)

        tian = judge(folder / f"probe_{copy}")
        _, probe = read_raw(folder / f"probe_{copy}")
        plain = margins(data["frequency"].real, data[f"loop_{copy}"], float(probe["resonance_hz"][0].real))
        assert plain.pm_deg == pytest.approx(tian.pm_deg, abs=1), copy
        assert plain.ugf_hz == pytest.approx(tian.ugf_hz, rel=0.02), copy


# openloop bench's DC path

def test_openloop_dc_path_resonates_below_100_uhz(tmp_path):
    output = ngspice("".join(deck(BENCHES / "openloop.sp")), tmp_path)
    assert value(output, "fres") < 1e-4
    assert value(output, "fgain") >= 100 * value(output, "fres")


@pytest.mark.parametrize("params", [{"fgain": "1e-5"}, {"chold": "1p"}], ids=["fgain 10 uHz", "chold 1 pF"])
def test_openloop_refuses_a_gain_read_near_the_resonance(tmp_path, params):
    output = stopped("".join(deck(BENCHES / "openloop.sp", **params)), tmp_path)
    assert "openloop bench: error" in output


@pytest.mark.parametrize("fgain", ["0.5", "2e9"])
def test_openloop_refuses_a_gain_read_outside_its_sweep(tmp_path, fgain):
    output = stopped("".join(deck(BENCHES / "openloop.sp", fgain=fgain)), tmp_path)
    assert "fgain lies outside the sweep" in output
