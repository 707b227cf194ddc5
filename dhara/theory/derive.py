"""Charge-conservation derivation of the switched-capacitor integrator with a one- or two-pole OTA."""

from functools import lru_cache

import sympy as sp

# Voltages are taken from VCM. The OTA drives VOUT with Vs = A0 (Vos - VM), so its offset sits in series
# with the non-inverting input and M settles at Vos - Vs / A0. C1 samples VIN against VCM in phase I and
# is switched between VCM and M in phase P, which makes the integrator non-inverting.
C1, C2, C3, CM, CL = sp.symbols("C_1 C_2 C_3 C_M C_L", positive=True)
CE, CI = sp.symbols("C_E C_I", positive=True)
MU = sp.Symbol("mu", positive=True)
A0 = sp.Symbol("A_0", positive=True)
VOS, VIN, VPREV = sp.symbols("V_os V_in V_prev", real=True)
VE = sp.Symbol("V_E", real=True)
K = sp.Symbol("K", positive=True)
GM, GS, IM, VMAX = sp.symbols("g_m1 G_s I_m V_m", positive=True)
SR, WT, W1, W2 = sp.symbols("SR omega_T omega_1 omega_2", positive=True)
T, TSR, WINDOW = sp.symbols("t T_SR T_w", positive=True)
ERR, EPS_STA = sp.symbols("epsilon epsilon_sta", positive=True)
XI, W0 = sp.symbols("xi omega_0", positive=True)


def _series(expression, order=2):
    """expression to first order in MU."""
    return sp.simplify(sp.series(expression, MU, 0, order).removeO())


def _virtual_ground(vs):
    return VOS - MU * vs


@lru_cache(maxsize=None)
def difference_equation(damp=False):
    """{"vs": Vs(n), "hold": Vs at the end of phase I} from the charge on M at the end of each phase.

    Every plate on M keeps its charge across a switching edge, so the charge after the edge equals the
    charge that the plates brought with them."""
    c3 = C3 if damp else 0
    vs_p, vs_i, vs_n = sp.symbols("Vs_P Vs_I Vs_n", real=True)

    # phase I: C1 and C3 leave M, C2 and Cm keep their charge
    held = C2 * (_virtual_ground(vs_i) - vs_i) + CM * _virtual_ground(vs_i)
    before = C2 * (_virtual_ground(vs_p) - vs_p) + CM * _virtual_ground(vs_p)
    hold = sp.solve(sp.Eq(held, before), vs_i)[0]

    # phase P: C1 brings -C1 VIN from its sampling, C3 brings nothing
    vm_n, vm_i = _virtual_ground(vs_n), _virtual_ground(VPREV)
    after = C1 * vm_n + C2 * (vm_n - vs_n) + CM * vm_n + c3 * (vm_n - vs_n)
    brought = -C1 * VIN + C2 * (vm_i - VPREV) + CM * vm_i
    vs = sp.solve(sp.Eq(after, brought), vs_n)[0]
    return {"vs": sp.simplify(vs), "hold": sp.simplify(hold.subs(vs_p, VPREV))}


@lru_cache(maxsize=None)
def indices(damp=False):
    """k, the nominal pole p, and alpha, beta and gamma of Vs(n) = k (1 + alpha) VIN + p (1 + beta) Vs(n-1)
    + gamma Vos, exactly and to first order in mu = 1 / A0."""
    vs = sp.expand(difference_equation(damp)["vs"])
    c3 = C3 if damp else 0
    gain = C1 / (C2 + c3)
    pole = C2 / (C2 + c3)
    exact = {
        "alpha": sp.simplify(vs.coeff(VIN) / gain - 1),
        "beta": sp.simplify(vs.coeff(VPREV) / pole - 1),
        "gamma": sp.simplify(vs.coeff(VOS)),
    }
    first = {name: _series(value) for name, value in exact.items()}
    return {"k": gain, "p": pole, "exact": exact, "first": first}


@lru_cache(maxsize=None)
def feedback():
    """K, k and the closed-loop transfer of section 3.1, from the node equation at M with an amplifier
    gain A in place of A0."""
    gain = sp.Symbol("A", positive=True)
    vm, vs = sp.symbols("V_M V_s", real=True)
    node = sp.Eq(CE * (vm - VE) + CI * (vm - vs) + CM * vm, 0)
    vm_of_vs = sp.solve(node, vm)[0]
    vs_solved = sp.solve(sp.Eq(vs, -gain * vm_of_vs), vs)[0]
    transfer = sp.simplify(vs_solved / VE)
    factor = sp.simplify(sp.diff(vm_of_vs, vs))
    static = sp.simplify(sp.limit(transfer, gain, sp.oo))
    return {"K": factor, "k": static, "T": transfer, "A": gain}


@lru_cache(maxsize=None)
def effective_load():
    """CLef of section 3.3.3: the output node's capacitance with M's charge held, since M moves by K
    times VOUT through the divider of CI against CE and CM."""
    factor = feedback()["K"]
    dvs = sp.Symbol("dVs", real=True)
    current = CL * dvs + CI * (dvs - factor * dvs)
    return sp.factor(sp.simplify(current / dvs))


@lru_cache(maxsize=None)
def initial_values(damp=False):
    """VM(0+) and Vs(0+) at the edge into phase P, with VM(0-) and Vs(0-) kept general.

    The OTA delivers a finite current, so the output node keeps its charge across the edge, as M does."""
    c3 = C3 if damp else 0
    vm0, vs0 = sp.symbols("VM_0p Vs_0p", real=True)
    vm_before, vs_before = sp.symbols("VM_0m Vs_0m", real=True)
    node_m = sp.Eq(C1 * vm0 + C2 * (vm0 - vs0) + CM * vm0 + c3 * (vm0 - vs0),
                   -C1 * VIN + C2 * (vm_before - vs_before) + CM * vm_before)
    node_out = sp.Eq(CL * vs0 + C2 * (vs0 - vm0) + c3 * (vs0 - vm0),
                     CL * vs_before + C2 * (vs_before - vm_before))
    solved = sp.solve([node_m, node_out], [vm0, vs0], dict=True)[0]
    return {"VM": sp.simplify(solved[vm0]), "Vs": sp.simplify(solved[vs0]),
            "VM_before": vm_before, "Vs_before": vs_before}


def section_initial_values():
    """The same edge in the terms of section 3.3.1 (CE, CI, CM, CL, VE for the sampled input) with VM(0-)
    = 0, for the comparison with the printed forms."""
    values = initial_values(False)
    rename = {C1: CE, C2: CI, VIN: VE, values["VM_before"]: 0, values["Vs_before"]: VPREV}
    return {name: sp.simplify(values[name].subs(rename)) for name in ("VM", "Vs")}


@lru_cache(maxsize=None)
def slew_time():
    """TSR for a first-order OTA of transconductance gm1 whose output current stops at Im.

    During the slew the output current is Im, so VOUT ramps at SR = Im / CLef (with the output
    conductance Gs, towards Im / Gs) and M follows by K. The slew ends when -VM falls to Vm = Im / gm1,
    which with wT = gm1 / CLef is SR / wT. The sign is that of a positive step, VM(0+) below -Vm."""
    vm0 = sp.Symbol("VM_0p", negative=True)
    tau = sp.Symbol("tau_s", positive=True)
    clef = sp.Symbol("C_Lef", positive=True)
    vs0 = sp.Symbol("Vs_0p", real=True)
    ramp = (IM / GS - vs0) * (1 - sp.exp(-T / tau))
    ends = sp.solve(sp.Eq(vm0 + K * ramp, -VMAX), T)[0]
    with_gs = ends.subs(tau, clef / GS)
    linear = sp.simplify(sp.limit(with_gs, GS, 0).subs(IM, SR * clef))
    # the ramp ends with VM at -Vm, so VOUT has moved (-Vm - VM(0+)) / K from Vs(0+)
    return {"with_gs": with_gs, "TSR": linear, "VM0": vm0, "Vs_end_move": (-VMAX - vm0) / K,
            "Vm": SR / WT}


def section_slew_time():
    """TSR of a positive step in the terms of section 3.3.4, VM(0+) taken from section 3.3.1."""
    slew = slew_time()
    vm0 = section_initial_values()["VM"]
    factor = feedback()["K"]
    return sp.simplify(slew["TSR"].subs(slew["VM0"], vm0).subs(K, factor))


@lru_cache(maxsize=None)
def linear_settling():
    """First-order linear settling: the closed-loop time constant, the final value, the static error,
    the dynamic error at t after Tinit and the settling time.

    The output node is CLef dVs/dt + Gs Vs = gm1 (Vos - VM), and M follows the operating equation
    VM = K Vs + (VM(Tinit) - K Vs(Tinit)) of section 3.3.2."""
    vs = sp.Function("Vs")
    clef = sp.Symbol("C_Lef", positive=True)
    offset = sp.Symbol("c", real=True)
    start = sp.Symbol("Vs_init", real=True)
    equation = sp.Eq(clef * vs(T).diff(T) + GS * vs(T), GM * (VOS - (K * vs(T) + offset)))
    response = sp.dsolve(equation, vs(T), ics={vs(0): start}).rhs
    final = sp.simplify(sp.limit(response, T, sp.oo))
    tau = sp.simplify(clef / (GS + K * GM))
    # in the OTA's terms: Ad0 = gm1 / Gs and wT = gm1 / CLef
    in_ota = {GS: GM / A0, clef: GM / WT}
    tau_ota = sp.simplify(tau.subs(in_ota))
    static = sp.simplify(1 - (final.subs(in_ota).subs({VOS: 0}) / (-offset / K)))
    dynamic = sp.simplify(((final - response) / final).subs(in_ota))
    settle = sp.simplify(tau_ota * sp.log((1 - start / final.subs(in_ota)) / ERR))
    return {"response": sp.simplify(response.subs(in_ota)), "final": sp.simplify(final.subs(in_ota)),
            "tau": tau_ota, "tau_limit": sp.limit(tau_ota, A0, sp.oo), "static": static,
            "dynamic": dynamic, "settle": settle, "settle_limit": sp.limit(settle, A0, sp.oo),
            "offset": offset, "start": start}


@lru_cache(maxsize=None)
def step_factor(damp=False):
    """1 - Vs(0+) / Vs(inf) for a step from rest with an ideal OTA: how far the exponential must fall
    beyond the dynamic error, since VOUT first jumps against the step."""
    values = initial_values(damp)
    rest = {values["VM_before"]: 0, values["Vs_before"]: 0, VPREV: 0, VOS: 0}
    jump = values["Vs"].subs(rest)
    final = sp.limit(difference_equation(damp)["vs"], MU, 0).subs(rest)
    return sp.simplify(1 - jump / final)


@lru_cache(maxsize=None)
def second_order():
    """The closed loop of a two-pole OTA: w0 and xi, the step response from rest of its derivative,
    the first overshoot, its time, and xi and w0 from a dynamic error and a first-overshoot time."""
    s = sp.Symbol("s")
    loop = sp.expand((1 + s / W1) * (1 + s / W2) + K * A0)
    coefficients = sp.Poly(loop, s).all_coeffs()
    monic = [sp.simplify(c / coefficients[0]) for c in coefficients]
    w0 = sp.sqrt(monic[2])
    xi = sp.simplify(monic[1] / (2 * w0))
    in_ota = {W1: WT / A0}
    limits = {"w0": sp.limit(w0.subs(in_ota), A0, sp.oo), "xi": sp.limit(xi.subs(in_ota), A0, sp.oo)}

    # the step as the error x = Vs - Vs(inf), from x0 with zero slope, under damped: decay rate
    # xi w0 and ringing w0 sqrt(1 - xi^2)
    x = sp.Function("x")
    x0 = sp.Symbol("x_0", real=True)
    decay, ringing = sp.symbols("sigma omega_d", positive=True)
    equation = sp.Eq(x(T).diff(T, 2) + 2 * decay * x(T).diff(T) + (decay ** 2 + ringing ** 2) * x(T), 0)
    solved = sp.dsolve(equation, x(T), ics={x(0): x0, x(T).diff(T).subs(T, 0): 0}).rhs
    back = {decay: XI * W0, ringing: W0 * sp.sqrt(1 - XI ** 2)}
    response = sp.simplify(solved.subs(back))
    printed_form = x0 * sp.exp(-XI * W0 * T) * (XI / sp.sqrt(1 - XI ** 2) * sp.sin(back[ringing] * T)
                                                 + sp.cos(back[ringing] * T))
    turns = [time for time in sp.solve(sp.diff(solved, T), T) if time != 0]
    first = sp.simplify(min(turns, key=lambda time: time.subs({decay: 1, ringing: 1})).subs(back))
    overshoot = sp.simplify(-response.subs(T, first) / x0)
    # the overshoot equals the error seen: pi xi / sqrt(1 - xi^2) = ln(1 / error), squared
    log = sp.Symbol("L", positive=True)
    roots = sp.solve(sp.Eq((sp.pi * XI) ** 2, log ** 2 * (1 - XI ** 2)), XI)
    xi_from_error = [root for root in roots if root.is_positive][0].subs(log, sp.log(1 / ERR))
    w0_from_time = sp.solve(sp.Eq(first, T), W0)[0]
    return {"w0": w0, "xi": xi, "limits": limits, "response": response, "printed_form": printed_form,
            "x0": x0, "first_time": first, "overshoot": overshoot,
            "xi_from_error": xi_from_error, "w0_from_time": w0_from_time}


@lru_cache(maxsize=None)
def ota_specification():
    """A0 and fT from the static error, the dynamic error and the settling window, section 3.5.1.

    The window is an input: the time from the start of phase P's charge transfer to the sampling edge,
    of which TSR is spent slewing."""
    settling = linear_settling()
    gain = sp.solve(sp.Eq(settling["static"], EPS_STA), A0)[0]
    # with A0 large, K wT (window - TSR) >= ln(1 / error seen)
    ft = sp.log(1 / ERR) / (2 * sp.pi * K * (WINDOW - TSR))
    ft_exact = sp.solve(sp.Eq(settling["tau"] * sp.log(1 / ERR), WINDOW - TSR), WT)[0] / (2 * sp.pi)
    return {"A0": sp.simplify(gain), "fT": ft, "fT_exact": sp.simplify(ft_exact)}


@lru_cache(maxsize=None)
def basic_integrator():
    """The inverting integrator of section 2.2: C1 discharged in phase I and switched between V1 and M
    in phase P. Returns Vs(n) and the indices against k = -C1 / C2, exactly and to first order."""
    vs_n = sp.Symbol("Vs_n", real=True)
    vm_n, vm_before = _virtual_ground(vs_n), _virtual_ground(VPREV)
    after = C1 * (vm_n - VIN) + C2 * (vm_n - vs_n)
    brought = C2 * (vm_before - VPREV)
    vs = sp.expand(sp.solve(sp.Eq(after, brought), vs_n)[0])
    gain = -C1 / C2
    exact = {"alpha": sp.simplify(vs.coeff(VIN) / gain - 1), "beta": sp.simplify(vs.coeff(VPREV) - 1),
             "gamma": sp.simplify(vs.coeff(VOS))}
    return {"vs": sp.simplify(vs), "k": gain, "exact": exact,
            "first": {name: _series(value) for name, value in exact.items()}}


@lru_cache(maxsize=None)
def generalised_edge():
    """VM(0+) of the generalised integrator of section 3.3.1 with one capacitor of each input kind:
    CS switched in series (to V1 in phase P), CP switched in parallel (C1's kind, V2 sampled in phase
    I) and CN not switched (V3 from one phase P to the next), each with its own capacitance."""
    cs, cp, cn = sp.symbols("C_S C_P C_N", positive=True)
    v1, v2, v3, v3_before = sp.symbols("V_1 V_2 V_3 V_3prev", real=True)
    vm0, vs0 = sp.symbols("VM_0p Vs_0p", real=True)
    node_m = sp.Eq(cs * (vm0 - v1) + cp * vm0 + cn * (vm0 - v3) + CI * (vm0 - vs0) + CM * vm0,
                   0 + cp * (0 - v2) + cn * (0 - v3_before) + CI * (0 - VPREV))
    node_out = sp.Eq(CL * vs0 + CI * (vs0 - vm0), CL * VPREV + CI * VPREV)
    solved = sp.solve([node_m, node_out], [vm0, vs0], dict=True)[0]
    return {"VM": sp.simplify(solved[vm0]), "caps": (cs, cp, cn), "inputs": (v1, v2, v3, v3_before)}


@lru_cache(maxsize=None)
def ova():
    """Section 3.4: the OTA replaced by an amplifier whose output can't jump. VM(0+) from M's charge
    with VOUT held, and TSR for a positive step (VM(0+) below -Vm) at a slew rate SR of VOUT."""
    vm0 = sp.Symbol("VM_0p", real=True)
    node_m = sp.Eq(CE * vm0 + CI * (vm0 - VPREV) + CM * vm0, -CE * VE + CI * (0 - VPREV))
    start = sp.simplify(sp.solve(node_m, vm0)[0])
    factor = feedback()["K"]
    slew = sp.simplify((-VMAX - start) / (factor * SR))
    return {"VM": start, "TSR": slew}


@lru_cache(maxsize=None)
def two_pole_step():
    """The output of a two-pole OTA from rest driven by a current step Im, section 3.3.4."""
    s = sp.Symbol("s", positive=True)
    transfer = (IM / s) * (A0 / GM) / ((1 + s / W1) * (1 + s / W2))
    return sp.simplify(sp.inverse_laplace_transform(transfer, s, T))
