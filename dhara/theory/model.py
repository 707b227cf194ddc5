"""Numbers from the derived model: K and CLef for the sizing, and the integrator's indices and
settling error for a given OTA."""

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

from dhara.theory import derive as d


class TheoryError(ValueError):
    """A value that the model can't use; the message begins with the parameter's name."""


def _positive(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TheoryError(f"{name}: must be a number, got {value!r}")
    if not (value >= 0 if zero else value > 0):
        raise TheoryError(f"{name}: must be {'zero or more' if zero else 'positive'}, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Network:
    """The capacitors around the OTA in phase P, in F. cm is everything else on the virtual ground and
    cl everything on VOUT but the capacitors named here; c3 counts only with damp."""

    c1: float
    c2: float
    cm: float
    cl: float
    c3: float = 0.0
    damp: bool = False

    def check(self):
        for name in ("c1", "c2", "cl"):
            _positive(name, getattr(self, name))
        _positive("cm", self.cm, zero=True)
        if self.damp:
            _positive("c3", self.c3)
        elif self.c3:
            _positive("c3", self.c3, zero=True)
        return self

    def values(self):
        values = {d.C1: self.c1, d.C2: self.c2, d.CM: self.cm, d.CL: self.cl}
        if self.damp:
            values[d.C3] = self.c3
        return values


@lru_cache(maxsize=None)
def _section():
    """Lambdified K, CLef and step factor in the terms of section 3.1 (CI fed back, CE sampled)."""
    arguments = (d.CI, d.CE, d.CM, d.CL)
    factor = d.feedback()["K"]
    step = d.step_factor(False).subs({d.C2: d.CI, d.C1: d.CE})
    return {"K": sp.lambdify(arguments, factor), "CLef": sp.lambdify(arguments, d.effective_load()),
            "step": sp.lambdify(arguments, step)}


def feedback_factor(feedback, sampled, cm):
    """K = CI / (CI + CE + CM)."""
    return _section()["K"](feedback, sampled, cm, 0.0)


def effective_load(cl, feedback, sampled, cm):
    """CLef = CL + CI (CE + CM) / (CI + CE + CM)."""
    return _section()["CLef"](feedback, sampled, cm, cl)


def step_factor(cl, feedback, sampled, cm):
    """1 - Vs(0+) / Vs(inf) for a step from rest: VOUT's first jump against the step, which the
    exponential must also take away."""
    return _section()["step"](feedback, sampled, cm, cl)


def error_seen(dynamic_error, factor):
    """The error that the exponential alone must reach, the dynamic error over the step factor."""
    return dynamic_error / factor


def gain_required(k, static_error):
    """The least A0 for a static error 1 / (1 + K A0)."""
    _positive("K", k)
    if not 0 < static_error < 1:
        raise TheoryError(f"static_error: must be a fraction between 0 and 1, got {static_error!r}")
    return float(d.ota_specification()["A0"].subs({d.K: k, d.EPS_STA: static_error}))


def ft_required(k, error, window, slew=0.0):
    """The least fT for exp(-K wT (window - TSR)) to reach error, with A0 taken as large."""
    _positive("K", k)
    _positive("window", window)
    _positive("slew", slew, zero=True)
    if not 0 < error < 1:
        raise TheoryError(f"error: must be a fraction between 0 and 1, got {error!r}")
    if slew >= window:
        raise TheoryError(f"slew: {slew:.3g} s leaves nothing of the {window:.3g} s window")
    return math.log(1 / error) / (2 * math.pi * k * (window - slew))


@lru_cache(maxsize=None)
def _integrator(damp):
    """Lambdified coefficients of the integrator as built: the settled output and the edge values,
    each as (VIN, Vs(n-1), Vos) coefficients, with A0 in place of mu."""
    arguments = (d.C1, d.C2, d.C3, d.CM, d.CL, d.A0)
    inputs = (d.VIN, d.VPREV, d.VOS)
    values = d.initial_values(damp)
    before = {values["VM_before"]: d.VOS - d.MU * d.VPREV, values["Vs_before"]: d.VPREV}
    expressions = {"final": d.difference_equation(damp)["vs"],
                   "VM0": values["VM"].subs(before), "Vs0": values["Vs"].subs(before)}
    functions = {}
    for name, expression in expressions.items():
        expression = sp.expand(expression.subs(d.MU, 1 / d.A0))
        functions[name] = [sp.lambdify(arguments, sp.simplify(expression.coeff(symbol))) for symbol in inputs]
    functions["first"] = {name: sp.lambdify(arguments, value.subs(d.MU, 1 / d.A0))
                          for name, value in d.indices(damp)["first"].items()}
    return functions


@dataclass(frozen=True)
class Values:
    k: float
    pole: float
    feedback: float
    clef: float
    alpha: float
    beta: float
    gamma: float
    alpha_first: float
    beta_first: float
    gamma_first: float
    tau: float
    vm_limit: float
    alpha_settled: float
    beta_settled: float
    gamma_settled: float
    vm0: float
    vs0: float
    slew: float
    final: float
    output: float
    dynamic_error: float
    step_error: float


def evaluate(network, a0, ft, sr, window, vin=0.3, previous=0.0, offset=0.0):
    """The indices and the settling of one phase P for an OTA of gain a0, unity-gain frequency ft (Hz,
    loaded by this network's CLef) and slew rate sr (V/s), with a first-order response.

    alpha, beta and gamma are those of the fully settled output; the _settled ones are those of the
    output at the end of the window without a slew. The slew and the rest are for one step: vin sampled,
    previous the output before it, offset the OTA's. step_error compares the output's move, less that
    with vin at zero, with the ideal k vin."""
    network.check()
    a0 = _positive("A0", a0)
    ft = _positive("fT", ft)
    sr = _positive("SR", sr)
    window = _positive("window", window)
    for name, value in (("vin", vin), ("previous", previous), ("offset", offset)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TheoryError(f"{name}: must be a number, got {value!r}")

    functions = _integrator(network.damp)
    arguments = (network.c1, network.c2, network.c3 if network.damp else 0.0, network.cm, network.cl, a0)
    coefficients = {name: [f(*arguments) for f in functions[name]] for name in ("final", "VM0", "Vs0")}
    feedback = network.c2 + (network.c3 if network.damp else 0.0)
    k, pole = network.c1 / feedback, network.c2 / feedback
    factor = feedback_factor(feedback, network.c1, network.cm)
    clef = effective_load(network.cl, feedback, network.c1, network.cm)
    wt = 2 * math.pi * ft
    tau = a0 / (wt * (1 + factor * a0))
    settled = math.exp(-window / tau)
    mixed = [final * (1 - settled) + start * settled
             for final, start in zip(coefficients["final"], coefficients["Vs0"])]
    first = {name: f(*arguments) for name, f in functions["first"].items()}

    def one(step):
        point = (step, previous, offset)
        final = sum(c * v for c, v in zip(coefficients["final"], point))
        vm0 = sum(c * v for c, v in zip(coefficients["VM0"], point))
        vs0 = sum(c * v for c, v in zip(coefficients["Vs0"], point))
        limit = sr / wt
        # M starts from VM(0+) against the OTA's own offset; past Vm the output current is held at SR CLef
        drive = offset - vm0
        slew = max(0.0, (abs(drive) - limit) / (factor * sr))
        start = vs0 + math.copysign(max(0.0, abs(drive) - limit), drive) / factor
        if slew >= window:
            return final, vm0, vs0, window, vs0 + math.copysign(sr * window, drive)
        return final, vm0, vs0, slew, final + (start - final) * math.exp(-(window - slew) / tau)

    final, vm0, vs0, slew, output = one(vin)
    rest = one(0.0)
    move = final - previous
    return Values(
        k=k, pole=pole, feedback=factor, clef=clef,
        alpha=coefficients["final"][0] / k - 1, beta=coefficients["final"][1] / pole - 1,
        gamma=coefficients["final"][2],
        alpha_first=first["alpha"], beta_first=first["beta"], gamma_first=first["gamma"],
        tau=tau, vm_limit=sr / wt,
        alpha_settled=mixed[0] / k - 1, beta_settled=mixed[1] / pole - 1, gamma_settled=mixed[2],
        vm0=vm0, vs0=vs0, slew=slew, final=final, output=output,
        dynamic_error=abs(output - final) / abs(move) if move else float("nan"),
        step_error=((output - rest[4]) / (k * vin) - 1) if vin else float("nan"),
    )
