import math

import numpy as np
import pytest
import sympy as sp

import charges
from dhara.theory import derive as d
from dhara.theory import model
from dhara.theory.model import Network, TheoryError

# the integrator in phase P, DAMP low, at the sizing's Cm and with VOUT's switches in CL
LOW = Network(c1=0.5e-12, c2=1e-12, cm=0.61e-12, cl=1.144e-12)
HIGH = Network(c1=0.5e-12, c2=1e-12, cm=0.6e-12, cl=1.2e-12, c3=0.5e-12, damp=True)
OTA = dict(a0=5430.0, ft=96.5e6, sr=22.9e6, window=44e-9)


def test_ideal_transfers_of_the_plan():
    low = sp.limit(d.difference_equation(False)["vs"], d.MU, 0)
    high = sp.limit(d.difference_equation(True)["vs"], d.MU, 0).subs({d.C1: 1, d.C2: 2, d.C3: 1})
    assert sp.simplify(low - (d.VPREV + d.C1 / d.C2 * (d.VIN + d.VOS))) == 0
    # DAMP high: V(n) = 2/3 V(n-1) + 1/3 VIN(n)
    assert sp.expand(high.subs(d.VOS, 0)) == sp.Rational(2, 3) * d.VPREV + sp.Rational(1, 3) * d.VIN


def test_phase_i_holds_the_output():
    assert d.difference_equation(False)["hold"] == d.VPREV
    assert d.difference_equation(True)["hold"] == d.VPREV


def test_first_order_indices_in_k_and_K():
    first = d.indices(False)["first"]
    factor = d.C2 / (d.C1 + d.C2 + d.CM)
    assert sp.simplify(first["alpha"] + d.MU / factor) == 0
    assert sp.simplify(first["beta"] + d.MU * d.C1 / d.C2) == 0
    assert sp.simplify(first["gamma"] - d.C1 / d.C2 * (1 - d.MU / factor)) == 0


def test_section_3_1_feedback_and_load():
    fed = d.feedback()
    assert sp.simplify(fed["K"] - d.CI / (d.CI + d.CE + d.CM)) == 0
    assert fed["k"] == -d.CE / d.CI
    assert sp.simplify(fed["T"] - fed["k"] * fed["K"] * fed["A"] / (1 + fed["K"] * fed["A"])) == 0
    cem = d.CE + d.CM
    assert sp.simplify(d.effective_load() - (d.CL + d.CI * cem / (d.CI + cem))) == 0


def test_the_settled_step_equals_the_difference_equation():
    # the continuous-time final value, from the edge values with VM(0-) = Vos - mu Vs(n-1), is the
    # end-of-phase charge balance
    settling = d.linear_settling()
    values = d.initial_values(False)
    before = {values["VM_before"]: d.VOS - d.MU * d.VPREV, values["Vs_before"]: d.VPREV}
    vm0, vs0 = values["VM"].subs(before), values["Vs"].subs(before)
    factor = d.C2 / (d.C1 + d.C2 + d.CM)
    final = settling["final"].subs({settling["offset"]: vm0 - d.K * vs0}).subs(d.K, factor)
    assert sp.simplify(final.subs(d.A0, 1 / d.MU) - d.difference_equation(False)["vs"]) == 0


def test_static_error_and_gain():
    assert sp.simplify(d.linear_settling()["static"] - 1 / (1 + d.K * d.A0)) == 0
    assert model.gain_required(0.5, 5e-4) == pytest.approx(0.9995 / (0.5 * 5e-4))


def test_second_order_response_and_first_overshoot():
    second = d.second_order()
    assert sp.simplify(second["response"] - second["printed_form"]) == 0
    assert sp.simplify(second["first_time"] - sp.pi / (d.W0 * sp.sqrt(1 - d.XI ** 2))) == 0
    # the overshoot that xi_from_error gives is the error itself
    xi = second["xi_from_error"].subs(d.ERR, sp.Rational(3, 10000))
    assert float(second["overshoot"].subs(d.XI, xi)) == pytest.approx(3e-4, rel=1e-9)
    assert sp.simplify(second["limits"]["xi"] - sp.sqrt(d.W2 / (d.K * d.WT)) / 2) == 0


def test_window_44_and_50_ns_give_different_ft():
    # finding L17
    short = model.ft_required(0.4742, 3e-4 / 1.36, 44e-9)
    long = model.ft_required(0.4742, 3e-4 / 1.36, 50e-9)
    assert short / long == pytest.approx(50 / 44)
    assert model.ft_required(0.4742, 3e-4 / 1.36, 50e-9, slew=6e-9) == pytest.approx(short)


def test_ft_against_a_hand_calculation():
    # ln(1 / 2.2e-4) = 8.4219 over 2 pi 0.5 x 44 ns
    assert model.ft_required(0.5, 2.2e-4, 44e-9) == pytest.approx(60.93e6, rel=1e-3)


def _unit_runs(network, a0):
    """alpha, beta and gamma from the numeric charge solver, one unit input at a time."""
    c3 = network.c3 if network.damp else 0.0
    args = (network.c1, network.c2, network.cm, network.cl)
    settled = [charges.one_cycle(*args, vin, previous, a0, vos, c3)[3]
               for vin, previous, vos in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]
    k, pole = network.c1 / (network.c2 + c3), network.c2 / (network.c2 + c3)
    return settled[0] / k - 1, settled[1] / pole - 1, settled[2]


@pytest.mark.parametrize("network", [LOW, HIGH], ids=["damp_low", "damp_high"])
def test_indices_against_the_numeric_charge_solver(network):
    values = model.evaluate(network, **OTA)
    alpha, beta, gamma = _unit_runs(network, OTA["a0"])
    assert values.alpha == pytest.approx(alpha, rel=1e-9)
    assert values.beta == pytest.approx(beta, rel=1e-9)
    assert values.gamma == pytest.approx(gamma, rel=1e-9)
    # first order in 1 / A0 is within a few parts in A0
    assert values.alpha_first == pytest.approx(alpha, rel=2e-3)
    assert values.beta_first == pytest.approx(beta, rel=2e-3)


@pytest.mark.parametrize("network", [LOW, HIGH], ids=["damp_low", "damp_high"])
def test_feedback_and_load_against_the_numeric_charge_solver(network):
    values = model.evaluate(network, **OTA)
    factor, clef = charges.feedback(network.c1, network.c2, network.cm, network.cl,
                                    network.c3 if network.damp else 0.0)
    assert values.feedback == pytest.approx(factor, rel=1e-12)
    assert values.clef == pytest.approx(clef, rel=1e-12)


@pytest.mark.parametrize("network", [LOW, HIGH], ids=["damp_low", "damp_high"])
def test_edge_values_against_the_numeric_charge_solver(network):
    vin, previous, vos = 0.3, 0.2, 3e-3
    values = model.evaluate(network, **OTA, vin=vin, previous=previous, offset=vos)
    held, vm0, vs0, settled = charges.one_cycle(network.c1, network.c2, network.cm, network.cl, vin, previous,
                                                OTA["a0"], vos, network.c3 if network.damp else 0.0)
    assert held == pytest.approx(previous, rel=1e-12)
    assert values.vm0 == pytest.approx(vm0, rel=1e-9)
    assert values.vs0 == pytest.approx(vs0, rel=1e-9)
    assert values.final == pytest.approx(settled, rel=1e-9)


def test_step_factor_against_the_numeric_charge_solver():
    _, _, vs0, settled = charges.one_cycle(LOW.c1, LOW.c2, LOW.cm, LOW.cl, 0.3, 0.0, 1e12)
    factor = model.step_factor(LOW.cl, LOW.c2, LOW.c1, LOW.cm)
    assert factor == pytest.approx(1 - vs0 / settled, rel=1e-9)
    assert factor > 1


def test_slew_time_against_a_hand_calculation():
    # VM(0+) -91.26 mV, Vm = SR / wT = 37.77 mV, K 0.4739: (91.26 - 37.77) mV / (0.4739 x 22.9 V/us)
    values = model.evaluate(LOW, **OTA)
    assert values.vm_limit == pytest.approx(22.9e6 / (2 * math.pi * 96.5e6))
    assert values.slew == pytest.approx((0.09126 - 0.03777) / (0.47393 * 22.9e6), rel=1e-3)
    negative = model.evaluate(LOW, **OTA, vin=-0.3)
    assert negative.slew == pytest.approx(values.slew, rel=1e-3)
    assert model.evaluate(LOW, **OTA, vin=0.01).slew == 0


def test_settled_indices_take_the_edge_values_with_weight_exp():
    values = model.evaluate(LOW, a0=5430.0, ft=20e6, sr=22.9e6, window=44e-9)
    weight = math.exp(-44e-9 / values.tau)
    held, vm0, vs0, settled = charges.one_cycle(LOW.c1, LOW.c2, LOW.cm, LOW.cl, 1.0, 0.0, 5430.0)
    assert values.alpha_settled == pytest.approx((settled * (1 - weight) + vs0 * weight) / values.k - 1, rel=1e-9)


@pytest.mark.parametrize("network, parameter", [
    (Network(c1=0.0, c2=1e-12, cm=0.5e-12, cl=1e-12), "c1"),
    (Network(c1=0.5e-12, c2=-1e-12, cm=0.5e-12, cl=1e-12), "c2"),
    (Network(c1=0.5e-12, c2=1e-12, cm=-1e-15, cl=1e-12), "cm"),
    (Network(c1=0.5e-12, c2=1e-12, cm=0.5e-12, cl=0.0), "cl"),
    (Network(c1=0.5e-12, c2=1e-12, cm=0.5e-12, cl=1e-12, c3=0.0, damp=True), "c3"),
    (Network(c1=0.5e-12, c2=1e-12, cm=0.5e-12, cl=1e-12, c3=-1e-12), "c3"),
    (Network(c1="0.5p", c2=1e-12, cm=0.5e-12, cl=1e-12), "c1"),
])
def test_bad_capacitors_name_the_parameter(network, parameter):
    with pytest.raises(TheoryError, match=f"^{parameter}: "):
        model.evaluate(network, **OTA)


@pytest.mark.parametrize("change, parameter", [
    (dict(a0=0.0), "A0"),
    (dict(a0=-100.0), "A0"),
    (dict(ft=0.0), "fT"),
    (dict(sr=float("nan")), "SR"),
    (dict(window=-44e-9), "window"),
    (dict(vin=None), "vin"),
])
def test_bad_ota_figures_name_the_parameter(change, parameter):
    with pytest.raises(TheoryError, match=f"^{parameter}: "):
        model.evaluate(LOW, **{**OTA, **change})


@pytest.mark.parametrize("call, parameter", [
    (lambda: model.gain_required(0.0, 5e-4), "K"),
    (lambda: model.gain_required(0.5, 1.0), "static_error"),
    (lambda: model.ft_required(0.5, 0.0, 44e-9), "error"),
    (lambda: model.ft_required(0.5, 1e-4, 0.0), "window"),
    (lambda: model.ft_required(0.5, 1e-4, 44e-9, slew=44e-9), "slew"),
])
def test_bad_requirements_name_the_parameter(call, parameter):
    with pytest.raises(TheoryError, match=f"^{parameter}: "):
        call()
