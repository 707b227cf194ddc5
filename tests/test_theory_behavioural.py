import math
import re
from pathlib import Path

import pytest

from dhara import spice
from dhara.theory import model

DECK = Path(__file__).resolve().parent / "cases" / "theory" / "onepole.sp"

NETWORK = model.Network(c1=0.5e-12, c2=1e-12, cm=0.6e-12, cl=1.15e-12)
DAMPED = model.Network(c1=0.5e-12, c2=1e-12, cm=0.6e-12, cl=1.15e-12, c3=0.5e-12, damp=True)
OTA = {"a0": 5000, "ft": 90e6, "sr": 22e6}

# a slew rate the step never reaches
FAST = {**OTA, "sr": 1000e6}

# edge values are read this long after the edge
NEAR = 2e-12

# ngspice prints 7 digits, so a settled output of about 0.15 V is read to 1e-7 V
MICROVOLT = 1e-6


def simulate(folder, network, a0, ft, sr, vin, previous=0.0, offset=0.0, window=22e-9, run=60e-9):
    """The deck's figures for one phase P of the network, each of them required unless it is slew."""
    feedback = network.c2 + (network.c3 if network.damp else 0.0)
    values = {"c1": network.c1, "c2": network.c2, "c3": network.c3, "cm": network.cm, "cl": network.cl,
              "damp": int(network.damp), "a0": a0, "ft": ft, "sr": sr, "vin": vin, "previous": previous,
              "vos": offset, "near": NEAR, "window": window, "run": run,
              "clef": model.effective_load(network.cl, feedback, network.c1, network.cm)}
    text = DECK.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param .*\b{name}=)(?:'[^']*'|\S+)", rf"\g<1>{value!r}", text, count=1,
                              flags=re.M)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "onepole.sp").write_text(text)
    code, output = spice.ngspice(folder, "onepole.sp", 60)
    assert code == 0, output

    figures = {}
    for name in ("vm0", "vs0", "slew", "vwindow", "vfinal"):
        match = re.search(rf"^{name}\s+=\s+(\S+)", output, re.M)
        assert match or name == "slew", f"{name} missing from ngspice output\n{output}"
        if match:
            figures[name] = float(match.group(1))
    return figures


def dynamic_error(figures, previous):
    return abs(figures["vwindow"] - figures["vfinal"]) / abs(figures["vfinal"] - previous)


# 0.3 V step with slewing

@pytest.fixture(scope="module")
def slewing(tmp_path_factory):
    # the exponential is down to about 1e-2 at 22 ns, so the output is still well away from final
    values = model.evaluate(NETWORK, **OTA, window=22e-9, vin=0.3)
    figures = simulate(tmp_path_factory.mktemp("slewing"), NETWORK, **OTA, vin=0.3, window=22e-9)
    return values, figures


@pytest.mark.parametrize("point", ["slewing", "damped"])
def test_edge_values(request, point):
    values, figures = request.getfixturevalue(point)
    # 0.5 % because the OTA has already moved VOUT by SR times 2 ps (0.1 %) when the figures are taken
    assert figures["vm0"] == pytest.approx(values.vm0, rel=5e-3)
    assert figures["vs0"] == pytest.approx(values.vs0, rel=5e-3)


def test_slew_time(slewing):
    values, figures = slewing
    assert values.slew > 0
    assert figures["slew"] == pytest.approx(values.slew, rel=1e-3)


def test_settling_after_the_slew(slewing):
    values, figures = slewing
    assert figures["vfinal"] == pytest.approx(values.final, abs=MICROVOLT)
    # a 1 % error in tau would move this by about 5 %
    assert dynamic_error(figures, 0.0) == pytest.approx(values.dynamic_error, rel=1e-2)


# 10 mV step, linear from the edge

@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    values = model.evaluate(NETWORK, **FAST, window=17e-9, vin=0.01)
    figures = simulate(tmp_path_factory.mktemp("linear"), NETWORK, **FAST, vin=0.01, window=17e-9)
    return values, figures


def test_no_slew_in_a_small_step(linear):
    values, figures = linear
    assert values.slew == 0
    assert "slew" not in figures


def test_time_constant(linear):
    values, figures = linear
    settled = figures["vfinal"]
    tau = (17e-9 - NEAR) / math.log((settled - figures["vs0"]) / (settled - figures["vwindow"]))
    assert tau == pytest.approx(values.tau, rel=1e-3)


def test_dynamic_error_without_slewing(linear):
    values, figures = linear
    assert 3e-3 < values.dynamic_error < 3e-2
    assert dynamic_error(figures, 0.0) == pytest.approx(values.dynamic_error, rel=1e-2)


# DAMP high

@pytest.fixture(scope="module")
def damped(tmp_path_factory):
    values = model.evaluate(DAMPED, **OTA, window=60e-9, vin=0.3, previous=0.1)
    figures = simulate(tmp_path_factory.mktemp("damped"), DAMPED, **OTA, vin=0.3, previous=0.1)
    return values, figures


def test_slew_time_with_damp(damped):
    values, figures = damped
    # The model drops Gs during the slew. With VOUT near 0.1 V that slows the bench's ramp by 5e-4.
    assert figures["slew"] == pytest.approx(values.slew, rel=2e-3)


def test_settled_output_with_damp(damped):
    values, figures = damped
    # C3 takes a third of the previous output away
    assert values.pole == pytest.approx(2 / 3)
    assert figures["vfinal"] == pytest.approx(values.final, abs=MICROVOLT)


# finite gain and offset

def test_settled_output_with_finite_gain(tmp_path):
    ota = {**FAST, "a0": 100}
    values = model.evaluate(NETWORK, **ota, window=60e-9, vin=0.05, previous=0.1)
    figures = simulate(tmp_path, NETWORK, **ota, vin=0.05, previous=0.1)
    ideal = 0.1 + values.k * 0.05
    # the gain takes 1 mV off, and the bench must agree on that shortfall within 0.1 %
    assert values.final < ideal - 5e-4
    assert ideal - figures["vfinal"] == pytest.approx(ideal - values.final, rel=1e-3)


def test_offset_term(tmp_path):
    offset = 3e-3
    values = model.evaluate(NETWORK, **FAST, window=60e-9, vin=0.05, previous=0.1, offset=offset)
    without = simulate(tmp_path / "without", NETWORK, **FAST, vin=0.05, previous=0.1)
    shifted = simulate(tmp_path / "shifted", NETWORK, **FAST, vin=0.05, previous=0.1, offset=offset)
    assert values.gamma > 0
    assert (shifted["vfinal"] - without["vfinal"]) / offset == pytest.approx(values.gamma, rel=1e-3)
    assert shifted["vfinal"] == pytest.approx(values.final, abs=MICROVOLT)
