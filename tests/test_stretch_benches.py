import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from dhara.ota import sizing
from dhara.ota.loop import read_raw
from devices import figure, ngspice, ota_bench, sized_ota, stopped, value

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ota"
OPENLOOP = BENCHES / "openloop.sp"
PSRR = BENCHES / "psrr.sp"
NOISE = BENCHES / "noise.sp"
SLEW = BENCHES / "slew.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12
KELVIN = 273.15 + 27

# slope factor of both lv devices, from gm/ID of 31.5 /V in deep weak inversion (18 nA in a 5/1 um finger, tt)
SLOPE = 1.23


def deck(bench, **params):
    """A bench at tt and 1.2 V on the sized schematic, with some .param values overridden."""
    circuit_part, control = ota_bench(bench, sized_ota(), **params)
    return circuit_part + control


def probes(instance, devices):
    """Print lines for the first finger of each named group, after the first op."""
    return "\n".join(f"print @n.{instance}.{path}.nsg13_lv_{kind}[{name}]"
                     for path, kind in devices for name in ("ids", "gm"))


def after_op(text, lines):
    assert text.count("\nop\n") == 1
    return text.replace("\nop\n", f"\nop\n{lines}\n")


def refused(text, folder, message):
    """The deck must stop with a non-zero exit and print its error line."""
    assert message in stopped(text, folder)


# PSRR: above the dominant pole Cc ties the second stage's gate to OUT, so OUT follows VDD with a
# gain near 1 and the PSRR is close to the open-loop gain at the same frequency

@pytest.fixture(scope="module")
def psrr(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    return ngspice(deck(PSRR), folder), folder


@pytest.fixture(scope="module")
def openloop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("openloop")
    return ngspice(deck(OPENLOOP), folder), folder


def test_psrr_is_the_open_loop_gain_over_the_supply_gain(psrr, openloop):
    output, _ = psrr
    gain = figure(openloop[0], "a_1mhz_db")
    supply = figure(output, "avdd_1mhz_db")
    # the dm copy is the openloop bench's gain copy, so their gains at 1 MHz agree
    assert figure(output, "adm_1mhz_db") == pytest.approx(gain, abs=0.05)
    # The supply gain is within 3 dB of 1 (measured -0.1 dB at tt), so PSRR lies within 3 dB of
    # |A(1 MHz)|; a PSRR off by a factor of 2 (6 dB) fails.
    assert abs(supply) < 3
    assert abs(value(output, "psrr_1mhz_db") - gain) < 3


def test_psrr_is_the_difference_of_the_two_gains(psrr):
    output, _ = psrr
    expected = figure(output, "adm_1mhz_db") - figure(output, "avdd_1mhz_db")
    assert value(output, "psrr_1mhz_db") == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench, name, vectors", [
    ("psrr", "psrr_ac", {"adm", "avdd"}),
    ("openloop", "openloop_ac", {"gain", "ugf"}),
])
def test_ac_raw_files(request, bench, name, vectors):
    _, folder = request.getfixturevalue(bench)
    plot, data = read_raw(folder / name)
    assert plot == "AC Analysis"
    assert set(data) == vectors | {"frequency"}
    frequency = data["frequency"].real
    assert len(frequency) == 181
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e9)
    for vector in vectors:
        assert np.iscomplexobj(data[vector]) and np.all(np.isfinite(data[vector]))


def test_raw_gain_agrees_with_the_printed_psrr(psrr):
    output, folder = psrr
    _, data = read_raw(folder / "psrr_ac")
    at = int(np.argmin(abs(data["frequency"].real - 1e6)))
    ratio = 20 * math.log10(abs(data["adm"][at]) / abs(data["avdd"][at]))
    assert ratio == pytest.approx(value(output, "psrr_1mhz_db"), abs=0.01)


# noise: hand calculation from the pair's and the load's gm and the kit's PSP noise parameters

def kit_model(name):
    """Parameters of one model card in the kit's lv MOS parameter file, as written."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    text = path.read_text()
    start = text.index(f".model {name} ")
    end = text.find(".model", start + 1)
    card = text[start:end if end > 0 else None]
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card))


def kit_number(card, name):
    # toxo is written as 'VALUE*corner_factor'; the factor is 1 at tt
    written = card[name].strip("'")
    return float(written.split("*")[0])


def noise_parameters(kind):
    card = kit_model(f"sg13g2_lv_{kind}_psp")
    names = ("nfalw", "lintnoi", "alpnoi", "efo", "fnto", "toxo", "epsroxo")
    return {name: kit_number(card, name) for name in names}


def device_noise(kind, ids, gm, width, length):
    """(thermal current density in A2/Hz, flicker current density at 1 Hz in A2/Hz) of one finger.

    Flicker is PSP's NFA term for a saturated device, input-referred: q^2 phit NFA / Cox^2 times
    (1 + q) ln(1 + 2q) / 2q, which is 1 in weak inversion. NFA is NFALW over the area in um2,
    shortened by (1 - 2 LINTNOI / L)^-ALPNOI. The drain charge is taken as zero, PSP's alpha as
    the slope factor, velocity saturation and the NFB and NFC terms are left out. In deep weak
    inversion this reads the pmos within 5 percent of PSP's own figure and the nmos 1.6 times
    above it. Thermal noise is FNT 4kT gamma gm with the long-channel gamma, n/2 in weak and
    2n/3 in strong inversion."""
    kit = noise_parameters(kind)
    thermal_voltage = BOLTZMANN * KELVIN / CHARGE
    oxide = kit["epsroxo"] * EPSILON_0 / kit["toxo"]
    shrink = (1 - 2 * kit["lintnoi"] / length) ** -kit["alpnoi"]
    nfa = kit["nfalw"] * 1e-12 / (width * length) * shrink
    # q: source inversion charge over 2 n Cox phit, from gm/ID = 1 / (n phit (1 + q))
    charge = max(ids / (gm * SLOPE * thermal_voltage) - 1, 0)
    moderate = 1 if charge < 1e-6 else (1 + charge) * math.log(1 + 2 * charge) / (2 * charge)
    gate_flicker = CHARGE ** 2 * thermal_voltage * nfa / oxide ** 2 * moderate
    gamma = SLOPE * (0.5 + 2 * charge / 3) / (1 + charge)
    thermal = kit["fnto"] * 4 * BOLTZMANN * KELVIN * gamma * gm
    assert kit["efo"] == 1, "the band integral below assumes 1/f flicker"
    return thermal, gate_flicker * gm ** 2


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    devices = (("xxpair.xmb0", "nmos"), ("xxload.xmout1_0", "pmos"))
    folder = tmp_path_factory.mktemp("noise")
    return ngspice(after_op(deck(NOISE), probes("xdut", devices)), folder), folder


def test_band_noise_against_the_hand_calculation(noise):
    output, _ = noise
    params = sizing.size().params
    read = lambda path, kind, name: figure(output, f"@n.xdut.{path}.nsg13_lv_{kind}[{name}]")
    pair_ids, pair_gm = (read("xxpair.xmb0", "nmos", name) for name in ("ids", "gm"))
    load_ids, load_gm = (read("xxload.xmout1_0", "pmos", name) for name in ("ids", "gm"))
    pair_thermal, pair_flicker = device_noise("nmos", pair_ids, pair_gm, params.pair.w * 1e-6,
                                              params.pair.l * 1e-6)
    load_thermal, load_flicker = device_noise("pmos", abs(load_ids), load_gm, params.load.w * 1e-6,
                                              params.load.l * 1e-6)

    # both sides of the pair and of the load, each side's fingers in parallel, over gm1 squared
    pair_fingers, load_fingers = params.pair.fingers, params.load.ratios[1]
    gm1 = pair_gm * pair_fingers
    thermal = 2 * (pair_fingers * pair_thermal + load_fingers * load_thermal) / gm1 ** 2
    flicker = 2 * (pair_fingers * pair_flicker + load_fingers * load_flicker) / gm1 ** 2
    low, high = value(output, "flow"), value(output, "fhigh")
    hand = math.sqrt(thermal * (high - low) + flicker * math.log(high / low))
    ratio = value(output, "vn_band_uv") * 1e-6 / hand
    assert 0.7 < ratio < 1.4, ratio


def test_noise_spectrum_file(noise):
    output, folder = noise
    plot, data = read_raw(folder / "noise_spectrum")
    assert plot == "Noise Spectral Density Curves"
    assert set(data) == {"frequency", "inoise", "onoise"}
    frequency = data["frequency"]
    assert frequency[0] == pytest.approx(value(output, "flow")) and frequency[-1] == pytest.approx(1e9)
    assert np.all(data["inoise"] > 0) and np.all(data["onoise"] > 0)
    at = int(np.argmin(abs(frequency - 1e6)))
    assert data["inoise"][at] * 1e9 == pytest.approx(value(output, "vn_1mhz_nv"), rel=1e-3)

    # the band figure is the spectrum's integral up to fhigh; the density is a power law between points
    low, high = value(output, "flow"), value(output, "fhigh")
    grid = np.linspace(math.log(low), math.log(high), 20001)
    density = np.exp(np.interp(grid, np.log(frequency), np.log(data["inoise"] ** 2)))
    band = math.sqrt(np.trapezoid(density * np.exp(grid), grid))
    assert band * 1e6 == pytest.approx(value(output, "vn_band_uv"), rel=0.01)


# slew: the tail current over Cc, with the linear settling that ends each edge

def edge_time(step, rate, linear):
    """10 to 90 percent time of a step that slews at `rate` until `linear` volts remain, the
    tail current over gm1, and then settles with the time constant Cc / gm1."""
    tau = linear / rate
    slewed = max(step - linear, 0)

    def reach(level):
        if level <= slewed:
            return level / rate
        return slewed / rate + tau * math.log((step - slewed) / (step - level))

    return reach(0.9 * step) - reach(0.1 * step)


def slew_run(folder, **params):
    devices = (("xxbias.xmout1_0", "nmos"), ("xxbias.xmout3_0", "nmos"), ("xxpair.xmb0", "nmos"))
    return ngspice(after_op(deck(SLEW, **params), probes("xdut", devices)), folder)


@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    # 0.6 V to 0.8 V: the operating point at VCM, and a step that keeps the pair saturated
    return slew_run(tmp_path_factory.mktemp("slew_centred"), vlow=0.6, vhigh=0.8)


def expected_rate(centred, step):
    params = sizing.size().params
    # the tail mirror also sinks the level shift's current, which the 2:2 PMOS mirror copies from
    # the bias mirror's last output
    tail = (figure(centred, "@n.xdut.xxbias.xmout1_0.nsg13_lv_nmos[ids]") * params.bias.ratios[1]
            - figure(centred, "@n.xdut.xxbias.xmout3_0.nsg13_lv_nmos[ids]") * params.bias.ratios[3])
    gm1 = figure(centred, "@n.xdut.xxpair.xmb0.nsg13_lv_nmos[gm]") * params.pair.fingers
    cc = params.cc.counts[0] * params.cc.unit * 1e-15
    return 0.8 * step / edge_time(step, tail / cc, tail / gm1) / 1e6


def test_edge_time_slews_then_settles():
    # all slewing, all linear, and the two parts
    assert edge_time(1.0, 1e8, 1e-9) == pytest.approx(0.8 / 1e8)
    assert edge_time(0.01, 1e8, 0.1) == pytest.approx(0.1 / 1e8 * math.log(9))
    assert edge_time(0.2, 1e8, 0.1) == pytest.approx(0.08 / 1e8 + 1e-9 * math.log(0.1 / 0.02))


def test_falling_edge_in_the_input_range_against_the_tail_over_cc(centred):
    ratio = value(centred, "slew_fall_vus") / expected_rate(centred, 0.2)
    assert 0.7 < ratio < 1.4, ratio


def test_rising_edge_in_the_input_range_against_the_tail_over_cc(centred):
    ratio = value(centred, "slew_rise_vus") / expected_rate(centred, 0.2)
    assert 0.7 < ratio < 1.4, ratio


@pytest.fixture(scope="module")
def as_defined(tmp_path_factory):
    return slew_run(tmp_path_factory.mktemp("slew"))


@pytest.mark.xfail(strict=True, reason="at tt the 0.3 V to 0.9 V step reads 28 V/us rising and 35 V/us falling "
                   "against about 67 V/us: at 0.3 V the tail leaves saturation and the pair carries 15.6 uA "
                   "against 33.5 uA at VCM, so the edges start slowly")
def test_slew_as_defined_against_the_tail_over_cc(as_defined, centred):
    ratio = value(as_defined, "slew_vus") / expected_rate(centred, 0.6)
    assert 0.7 < ratio < 1.4, ratio


def test_slew_is_the_slower_edge(as_defined):
    rise, fall = value(as_defined, "slew_rise_vus"), value(as_defined, "slew_fall_vus")
    assert rise != pytest.approx(fall, rel=0.05)
    assert value(as_defined, "slew_vus") == pytest.approx(min(rise, fall))
    slower = max(value(as_defined, "rise_ns"), value(as_defined, "fall_ns"))
    assert value(as_defined, "slew_vus") == pytest.approx(0.48 / (slower * 1e-3), rel=1e-4)


# refusals: each bench stops when its DC path is broken

def psrr_shifted(shift):
    """The psrr deck with a DC source of `shift` volts in the dm copy's loop, which moves its OUT."""
    text = deck(PSRR).replace("ldm out_dm inn_dm {lhold}", f"ldm out_dm shift_dm {{lhold}}\nvshift shift_dm inn_dm {shift}")
    assert "vshift" in text
    return text


# With 1 pF, 229.7 H and 280.7 H resonate at 10.5 and 9.5 kHz, 5 percent either side of 1 MHz / 100.
@pytest.mark.parametrize("henry, stops", [("229.7", True), ("280.7", False)])
def test_psrr_refuses_a_read_near_the_resonance(tmp_path, henry, stops):
    text = deck(PSRR, lhold=henry, chold="1p")
    if stops:
        refused(text, tmp_path, "psrr bench: error: the PSRR is read less than 100 times above")
    else:
        assert "psrr_1mhz_db" in ngspice(text, tmp_path)


@pytest.mark.parametrize("shift, stops", [(0.055, True), (0.045, False)])
def test_psrr_refuses_out_away_from_vcm(tmp_path, shift, stops):
    if stops:
        refused(psrr_shifted(shift), tmp_path, "psrr bench: error: OUT is more than 50 mV from VCM")
    else:
        output = ngspice(psrr_shifted(shift), tmp_path)
        assert value(output, "out_dm_v") == pytest.approx(0.6 + shift, abs=2e-3)


def test_noise_refuses_a_band_near_the_resonance(tmp_path):
    refused(deck(NOISE, flow="1e-4"), tmp_path, "noise bench: error: the band starts")


def test_slew_refuses_out_away_from_the_first_level(tmp_path):
    text = deck(SLEW).replace("xdut vdd 0 bias inp out out ota", "xdut vdd 0 bias inp inn out ota\nvshift inn out 0.2")
    assert "vshift" in text
    refused(text, tmp_path, "slew bench: error: OUT is more than 50 mV")


def test_slew_refuses_a_level_never_reached(tmp_path):
    # the 90 percent level of a step to 1.4 V lies above VDD
    refused(deck(SLEW, vhigh=1.4, width="30n"), tmp_path, "slew bench: error: OUT never reaches")
