import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from dhara.ota import sizing
from dhara.ota.sizing import Mode, Spec, SpecError, Terminal

ROOT = Path(__file__).resolve().parent.parent

# The section 3.3.3 case: C1 0.5 pF, C2 1 pF, CL 1 pF and 0.38 pF at the virtual ground, with the
# switches left out so that Cm is the wiring alone.
BARE = Mode("phase P", ("c2",), ("c1",), (), (), True)
HAND = Spec(wiring=0.38e-12, ota_input=0.0, modes=(BARE,))


def test_k_and_clef_against_the_section_3_3_3_expressions():
    part = sizing.loop(HAND, BARE)
    # K = 1 / (1 + 0.5 + 0.38) and CLef = 1 + 1 (0.5 + 0.38) / 1.88
    assert part.k == pytest.approx(0.5319, abs=5e-5)
    assert part.clef == pytest.approx(1.4681e-12, rel=1e-4)


def test_requirements_worked_out_for_the_section_3_3_3_case():
    gain, ft, part = sizing.required(HAND)
    # A0 = (1 - 0.0005) / (0.5319 x 0.0005), from a static error of 1 / (1 + K A0); the step factor is 1 + 1 / (0.88 x 2 + 1) = 1.3623, so the exponent
    # must reach ln(1.3623 / 0.0003) = 8.4210 within 44 ns at K 0.5319
    assert gain == pytest.approx(0.9995 / (0.53191 * 5e-4), rel=1e-4)
    assert ft == pytest.approx(8.4210 / (2 * math.pi * 0.53191 * 44e-9), rel=1e-4)
    assert ft == pytest.approx(57.27e6, rel=1e-3)
    assert part.mode is BARE


def test_gm1_and_rz_against_a_hand_calculation():
    result = sizing.size()
    wt = 2 * math.pi * result.ft_design
    # gm1 = wT Cc with Cc 9 units of 62.5 fF, and Rz = 1/gm2 + 1/(1.1 wT Cc)
    assert result.cc == pytest.approx(0.5625e-12)
    assert result.gm1 == pytest.approx(wt * 0.5625e-12, rel=1e-9)
    assert result.rz == pytest.approx(1 / result.gm2 + 1 / (1.1 * wt * 0.5625e-12), rel=1e-9)
    # the same numbers from the printed page
    assert result.ft_design == pytest.approx(1.3 * result.ft)
    assert result.gm1 == pytest.approx(2 * math.pi * 83.01e6 * 0.5625e-12, rel=1e-3)
    assert result.rz == pytest.approx(459.8 + 1 / (1.1 * 2 * math.pi * 83.01e6 * 0.5625e-12), rel=2e-3)


def test_the_default_modes_against_a_hand_sum():
    # Cm in phase P, DAMP low: 100 fF wiring, 133.96 fF of OTA input, the on 36/72 um switch
    # (193.75 fF), C3's off top-plate switch (107.35 fF) and two off 12/24 um terminals (36.817 fF each)
    spec = dataclasses.replace(Spec(), ota_input=133.96e-15)
    parts = {part.mode.name: part for part in (sizing.loop(spec, mode) for mode in spec.modes)}
    low = parts["phase P, DAMP low"]
    cm = (100 + 133.96 + 193.75 + 107.35 + 2 * 36.817) * 1e-15
    assert low.cm == pytest.approx(cm, rel=1e-6)
    assert low.k == pytest.approx(1 / (1.5 + cm * 1e12), rel=1e-6)
    assert low.clef == pytest.approx(1e-12 + (107.35 + 36.817) * 1e-15 + 1e-12 * (0.5e-12 + cm) / (1.5e-12 + cm),
                                     rel=1e-6)
    # the committed figures of doc/ota_sizing.rst
    high, hold = parts["phase P, DAMP high"], parts["phase I"]
    assert (low.k, high.k, hold.k) == pytest.approx((0.4742, 0.5491, 0.6732), abs=2e-4)
    assert (low.clef, high.clef, hold.clef) == pytest.approx((1.6699e-12, 1.9438e-12, 1.4710e-12), rel=2e-4)


def test_the_window_sets_ft_44_and_50_ns_differ():
    # finding L17: the 44 ns left of phase P ask for 50/44 times the fT that Te/2 would
    _, short, _ = sizing.required(HAND)
    _, long, _ = sizing.required(dataclasses.replace(HAND, window=50e-9))
    assert short == pytest.approx(long * 50 / 44, rel=1e-9)
    assert short > long * 1.1


@pytest.mark.parametrize("change, parameter", [
    (dict(cl=-1e-12), "cl"),
    (dict(fs=0), "fs"),
    (dict(window=0), "window"),
    (dict(window=-44e-9), "window"),
    (dict(window=60e-9), "window"),
    (dict(c2=0), "c2"),
    (dict(vcm=1.3), "vcm"),
    (dict(static_error=True), "static_error"),
    (dict(wiring=-1e-15), "wiring"),
    (dict(swing=(0.3, 0.5)), "swing"),
])
def test_bad_specifications_name_the_parameter(change, parameter):
    with pytest.raises(SpecError, match=f"^{parameter}: "):
        sizing.required(dataclasses.replace(Spec(), **change))


def test_a_switch_size_without_figures_is_refused():
    mode = Mode("phase P", ("c2",), ("c1",), (Terminal("odd switch", "huge", "on"),), (), True)
    with pytest.raises(SpecError, match="^switch_caps: no on figure for size 'huge'"):
        sizing.required(dataclasses.replace(Spec(), modes=(mode,)))


def test_no_settling_mode_is_refused():
    hold = dataclasses.replace(BARE, settles=False)
    with pytest.raises(SpecError, match="^modes: "):
        sizing.required(dataclasses.replace(HAND, modes=(hold,)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_mode_with_the_least_k_sets_both_requirements_in_either_order(order):
    small = Mode("small K", ("c2",), ("c1",), (), (), True)
    large = Mode("large K", ("c2", "c3"), ("c1",), (), (), True)
    modes = tuple((small, large)[index] for index in order)
    gain, ft, part = sizing.required(dataclasses.replace(HAND, modes=modes))
    assert part.mode is small
    assert gain == pytest.approx(0.9995 / (sizing.loop(HAND, small).k * 5e-4))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_clef_sets_gm2_in_either_order(order):
    light, heavy = sizing.MODES[0], sizing.MODES[1]
    modes = tuple((light, heavy)[index] for index in order)
    spec = dataclasses.replace(Spec(), modes=modes)
    result = sizing.size(spec)
    wt = 2 * math.pi * result.ft_design
    assert result.gm2 == pytest.approx(wt * sizing.loop(spec, heavy).clef / math.tan(math.radians(25)))


@pytest.mark.parametrize("text, words", [
    ("", "no \\[size.NAME\\] tables"),
    ("[size.large]\non_ff = 193.75\n", "needs numbers on_ff and off_ff"),
    ("[size.large]\non_ff = 193.75\noff_ff = \"x\"\n", "needs numbers on_ff and off_ff"),
    ("[size.large\n", "can't read"),
])
def test_a_missing_or_garbled_switch_file_is_refused(tmp_path, text, words):
    path = tmp_path / "switch_caps.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=f"^switch_caps: .*{words}"):
        sizing.read_switch_caps(path)
    with pytest.raises(SpecError, match="^switch_caps: can't read"):
        sizing.read_switch_caps(tmp_path / "absent.toml")


def test_committed_page_is_the_generated_one():
    assert (ROOT / "doc" / "ota_sizing.rst").read_text() == sizing.render(sizing.size())


def test_switch_file_says_how_it_was_made():
    first = sizing.SWITCH_CAPS.read_text().splitlines()[0]
    assert first.startswith("# generated by python -m dhara.ota.sizing --read-switches")


def test_sized_devices_sit_inside_the_table_at_every_corner():
    result = sizing.size()
    for corner, figures in result.predicted.items():
        assert figures["gain_db"] > 20 * math.log10(result.gain), corner
        assert figures["sink_vdsat"] < result.spec.swing[0], corner


FINGER = ("@n.xdut.xma0.nsg13_lv_nmos[{}]", "@n.xdut.xma1.nsg13_lv_nmos[{}]")


def _input_log(values, cin_ac="1.3e-13", skip=None, twice=None):
    lines = []
    for pattern, figures in zip(FINGER, values):
        for name, number in zip(sizing.INPUT_FIGURES, figures):
            vector = pattern.format(name)
            if vector != skip:
                lines.append(f"{vector} = {number}")
            if vector == twice:
                lines.append(f"{vector} = {number}")
    return "\n".join(lines + [f"cin_ac = {cin_ac}", ""])


VECTORS = [[pattern.format(name) for name in sizing.INPUT_FIGURES] for pattern in FINGER]
# cgg, cgs, cgsol, cgdol, gm, gmb of two fingers
FIGURES = [("50e-15", "30e-15", "2e-15", "2e-15", "100e-6", "25e-6"),
           ("40e-15", "20e-15", "2e-15", "2e-15", "60e-6", "15e-6")]


def test_input_capacitance_against_a_hand_sum():
    # s = 160 / (2 x 200) = 0.4; Cin = (50 + 2 + 2 - 0.4 x 32) + (40 + 2 + 2 - 0.4 x 22) = 76.4 fF
    cin, cin_ac = sizing.reduce_input(_input_log(FIGURES), VECTORS)
    assert cin == pytest.approx(76.4e-15, rel=1e-9)
    assert cin_ac == pytest.approx(1.3e-13)


@pytest.mark.parametrize("change", [
    dict(skip=FINGER[1].format("gmb")),
    dict(twice=FINGER[0].format("cgs")),
    dict(cin_ac="nan"),
    dict(cin_ac="-1e-13"),
])
def test_a_missing_doubled_or_bad_input_figure_is_refused(change):
    with pytest.raises(SpecError, match="^ota_input: "):
        sizing.reduce_input(_input_log(FIGURES, **change), VECTORS)


def test_a_garbled_input_figure_is_refused():
    log = _input_log(FIGURES).replace("= 2e-15", "= 2e-15x", 1)
    with pytest.raises(SpecError, match="^ota_input: "):
        sizing.reduce_input(log, VECTORS)


@pytest.mark.parametrize("text", ["", "cin_ff = 130\ntail_ua = 35\n", 'cin_ff = "x"\ntail_ua = 35\ndrain_v = 0.5\n',
                                  "cin_ff = -130\ntail_ua = 35\ndrain_v = 0.5\n", "cin_ff = [\n"])
def test_a_missing_or_garbled_input_file_is_refused(tmp_path, text):
    path = tmp_path / "ota_input.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="^ota_input: "):
        sizing.read_ota_input(path)
    with pytest.raises(SpecError, match="^ota_input: "):
        sizing.read_ota_input(tmp_path / "absent.toml")


def test_committed_input_is_the_sized_pair_at_its_operating_point(tmp_path):
    result = sizing.size()
    committed = sizing.read_ota_input()
    assert tomllib.loads(sizing.OTA_INPUT.read_text())["pair"] == result.params.pair.name
    assert committed["tail"] == pytest.approx(result.tail)
    assert committed["drain"] == pytest.approx(result.headroom["tt"]["drain"], abs=1e-3)

    # a fresh ngspice run gives the committed figure, and the AC current agrees with the op sum
    cin, cin_ac = sizing.measure_input(result.params.pair, result.tail, result.headroom["tt"]["drain"], result.spec.vcm,
                                       tmp_path)
    assert cin == pytest.approx(committed["cin"], rel=2e-3)
    assert cin_ac == pytest.approx(cin, rel=0.05)


@pytest.mark.parametrize("width, even, expected", [(14.0, False, (4.67, 3)), (14.0, True, (3.5, 4)),
                                                   (9.0, True, (4.5, 2)), (4.0, True, (2.0, 2))])
def test_finger_count_is_rounded_up_to_even_when_asked(width, even, expected):
    assert sizing.fingers(width, even=even) == expected
