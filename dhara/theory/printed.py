"""The formulas of "Switched-capacitor integrators" (sections 2.1, 2.2, 3.1 and 3.3.1 to 3.5.1) set
against the derivation.

Each printed formula is transcribed in the derivation's symbols, with the printed k kept as the symbol
KP. The verdict is computed with KP = -CE / CI (-C1 / C2 in section 2.2), the sign that the text
defines, and where the sign is in doubt a second time with k read as CE / CI."""

from dataclasses import dataclass

import sympy as sp

from dhara.theory import derive as d

KP = sp.Symbol("k")
ALPHA, BETA = sp.symbols("alpha beta", real=True)
Z = sp.Symbol("z")
X = sp.Symbol("x", positive=True)
TE = sp.Symbol("T_e", positive=True)
SMALL = sp.Symbol("delta", positive=True)
VM0, VS0 = sp.symbols("VM_0p Vs_0p", real=True)
CLEF = sp.Symbol("C_Lef", positive=True)
DVS = sp.Symbol("dVs", real=True)
CURRENT = sp.Symbol("I_s", real=True)
CEM = d.CE + d.CM
FACTOR = d.CI / (d.CI + d.CE + d.CM)
NAMES = {d.MU: "1/A0", ALPHA: "alpha", BETA: "beta", d.VOS: "Vos", X: "omega Te"}


@dataclass(frozen=True)
class Entry:
    section: str
    quantity: str
    printed: sp.Expr
    derived: sp.Expr
    small: tuple = ()
    near: tuple = ()
    flip: bool = False
    note: str = ""
    example: str = ""
    # shorter forms for the table, in K, c (VM - K Vs, held by M's charge) and Vs(Tinit)
    shown: tuple = ()


def _same(a, b):
    difference = sp.simplify(sp.expand(a - b))
    if difference == 0:
        return True
    # simplify can leave an identity in an odd form, so probe it at two points
    symbols = sorted(a.free_symbols | b.free_symbols, key=str)
    for offset in (3, 5):
        point = {symbol: sp.Rational(offset + index, 7) for index, symbol in enumerate(symbols)}
        size = abs(sp.N(a.subs(point), 40)) + abs(sp.N(b.subs(point), 40)) + 1
        if abs(sp.N(difference.subs(point), 40)) > 1e-30 * size:
            return False
    return True


def _reading(entry, sign):
    k = d.C1 / d.C2 if entry.section == "2.2" else d.CE / d.CI
    return entry.printed.subs(KP, sign * k)


def _compare(entry, printed):
    printed, derived = printed.subs(d.A0, 1 / d.MU), entry.derived.subs(d.A0, 1 / d.MU)
    entry = Entry(entry.section, entry.quantity, printed, derived, entry.small, entry.near)
    if _same(printed, entry.derived):
        return "agrees"
    if entry.small:
        scaled = {symbol: SMALL * symbol for symbol in entry.small}
        a = sp.series(printed.subs(scaled), SMALL, 0, 2).removeO()
        b = sp.series(entry.derived.subs(scaled), SMALL, 0, 2).removeO()
        if _same(a, b):
            return "agrees to first order in " + " and ".join(NAMES[symbol] for symbol in entry.small)
    if entry.near:
        symbol, point = entry.near
        if sp.limit(sp.simplify(printed / entry.derived), symbol, point) == 1:
            return f"agrees as {NAMES[symbol]} tends to {point}"
        # a sum of terms: each must keep its leading part
        terms = sp.Add.make_args(sp.expand(printed - entry.derived))
        if all(sp.limit(term / entry.derived, symbol, point) == 0 for term in terms):
            return f"agrees as {NAMES[symbol]} tends to {point}"
    return "differs"


def verdict(entry):
    """The verdict with the defined sign of k, and with k read as CE / CI where the entry flips it."""
    first = _compare(entry, _reading(entry, -1))
    if entry.flip and first != "agrees":
        second = _compare(entry, _reading(entry, 1))
        return f"{first}; with k read as {'C1 / C2' if entry.section == '2.2' else 'CE / CI'}: {second}"
    return first


def entries():
    basic = d.basic_integrator()
    edge = d.section_initial_values()
    settling = d.linear_settling()
    second = d.second_order()
    slew = d.slew_time()
    amplifier = d.ova()
    spec = d.ota_specification()
    general = d.generalised_edge()
    fed = d.feedback()
    denominator = d.CE + d.CI * d.CL / (d.CI + d.CL) + d.CM
    zinv = 1 / Z
    real = (1 + ALPHA) / (1 - (1 + BETA) * zinv)
    error = sp.simplify(real * (1 - zinv) - 1).subs(Z, sp.exp(sp.I * X))
    cot = sp.cot(X / 2)
    glitch = d.CI * d.CE / (CEM * (d.CL + d.CI) + d.CI * d.CL)
    vm, vs = sp.symbols("V_M V_s", real=True)
    out = []
    add = out.append

    # section 2.1
    add(Entry("2.1", "transfer of the real integrator, factored",
              (1 + ALPHA) / (1 - zinv) / (1 - BETA * zinv / (1 - zinv)), real))
    add(Entry("2.1", "error function E", (1 + ALPHA) / (1 + BETA / 2) * (1 - sp.I * BETA / 2 * cot) - 1, error,
              small=(ALPHA, BETA),
              note="its condition is printed with cot(omega Te), where cot(omega Te / 2) is meant"))
    add(Entry("2.1", "magnitude error M, taken as the modulus of 1 + E, less 1", ALPHA, ALPHA - BETA / 2, small=(ALPHA, BETA),
              note="beta / alpha is C1 / (C1 + C2 + Cm), not small", example="magnitude"))
    add(Entry("2.1", "phase error Theta, taken as arg(1 + E)", -BETA / X, -BETA / 2 * cot, near=(X, 0)))

    # section 2.2
    printed_vs = (-(d.C1 / d.C2) * d.VIN + (1 + d.MU) * d.VPREV + (d.C1 / d.C2) * d.VOS) \
        / (1 + d.MU + d.C1 * d.MU / d.C2)
    add(Entry("2.2", "Vs(n) of the basic integrator", printed_vs, basic["vs"]))
    add(Entry("2.2", "alpha", 1 - d.MU * (1 + KP), basic["exact"]["alpha"], small=(d.MU,), flip=True,
              note="the printed form is 1 + alpha with k read as C1 / C2", example="alpha"))
    add(Entry("2.2", "beta", 1 - KP * d.MU, basic["exact"]["beta"], small=(d.MU,), flip=True,
              note="the printed form is 1 + beta with k read as C1 / C2", example="beta"))
    add(Entry("2.2", "gamma", KP, basic["exact"]["gamma"], small=(d.MU,), flip=True,
              note="the exact Vs(n) printed just above gives C1 / C2, which is -k", example="gamma"))

    # section 3.1
    add(Entry("3.1", "VM from the node equation", (d.VE * d.CE + vs * d.CI) / (d.CE + d.CI + d.CM),
              sp.solve(sp.Eq(d.CE * (vm - d.VE) + d.CI * (vm - vs) + d.CM * vm, 0), vm)[0]))
    loop = d.CI * fed["A"] / (d.CE + d.CI + d.CM)
    add(Entry("3.1", "closed-loop transfer T(p)", -(d.CE / d.CI) * loop / (1 + loop), fed["T"]))
    add(Entry("3.1", "feedback factor K", FACTOR, fed["K"]))
    add(Entry("3.1", "static gain k", KP, fed["k"]))
    add(Entry("3.1", "effective load CLef", d.CL + d.CI * CEM / (d.CI + CEM), d.effective_load()))

    # section 3.3.1
    add(Entry("3.3.1", "VM(0+)", -d.CE / denominator * d.VE, edge["VM"]))
    add(Entry("3.3.1", "Vs(0+)", d.CI / (d.CL + d.CI) * (-d.CE / denominator * d.VE) + d.VPREV, edge["Vs"]))
    add(Entry("3.3.1", "VM(0-), taken as 0", sp.Integer(0), d.VOS - d.MU * d.VPREV,
              note="VM(0-) is Vos - Vs(n-1) / A0", example="before"))
    cs, cp, cn = general["caps"]
    v1, v2, v3, v3_before = general["inputs"]
    for name, capacitor, term in (("series input V1", cs, v1), ("parallel input V2", cp, -v2),
                                  ("unswitched input V3", cn, v3 - v3_before)):
        alone = {other: 0 for other in (cs, cp, cn) if other is not capacitor}
        add(Entry("3.3.1", f"generalised VM(0+), {name} alone",
                  capacitor / (capacitor + d.CI * d.CL / (d.CI + d.CL) + d.CM) * term,
                  sp.simplify(general["VM"].subs(alone)),
                  note="with several inputs, each weight is its own capacitor over all of them"))

    # section 3.3.2
    vm_t, vs_t = sp.symbols("VM_t Vs_t", real=True)
    operating = sp.solve(sp.Eq(CEM * (vm_t - VM0), d.CI * ((vs_t - vm_t) - (VS0 - VM0))), vm_t)[0]
    add(Entry("3.3.2", "operating equation VM(t)", FACTOR * vs_t - FACTOR * VS0 + VM0, operating))
    add(Entry("3.3.2", "operating equation with the edge values",
              FACTOR * vs_t + KP * FACTOR * d.VE - FACTOR * d.VPREV,
              operating.subs({VM0: edge["VM"], VS0: edge["Vs"]})))

    # section 3.3.3: the node equation solved for dVs/dt, with M following by K
    node = sp.solve(CURRENT + vs * d.GS + d.CL * DVS + d.CI * (DVS - FACTOR * DVS), DVS)[0]
    add(Entry("3.3.3", "output node equation, with '= 0'", node, -(CURRENT + vs * d.GS) / d.effective_load(),
              note="printed without its '= 0'"))
    add(Entry("3.3.3", "CLef", d.CL + d.CI * (d.CE + d.CM) / (d.CI + d.CE + d.CM), d.effective_load()))

    # section 3.3.4, in the OTA's terms A0 = gm1 / Gs, wT = gm1 / CLef, SR = Im / CLef
    p = sp.Symbol("p", positive=True)
    add(Entry("3.3.4", "transimpedance Rm(p)", (d.A0 / d.GM) / (1 + p * d.A0 / d.WT),
              1 / (d.GM / d.A0 + p * d.GM / d.WT)))
    pole = d.GS / CLEF
    add(Entry("3.3.4", "slewing output with the output conductance",
              (d.IM / CLEF) / pole * (1 - sp.exp(-pole * d.T)) + VS0 * sp.exp(-pole * d.T),
              (d.IM / d.GS - VS0) * (1 - sp.exp(-d.T / slew_tau())) + VS0))
    add(Entry("3.3.4", "slewing output, short slew", d.SR * d.T + d.CI / (d.CE + d.CI) * edge["VM"] + d.VPREV,
              d.SR * d.T + edge["Vs"], note="the ratio has CE where CL belongs", example="ramp"))
    add(Entry("3.3.4", "slew time TSR",
              (d.VMAX / FACTOR + (KP + KP / (1 + KP) / (KP + d.CL / (d.CI + d.CL) + d.CM / d.CI)) * d.VE) / d.SR,
              d.section_slew_time(), flip=True,
              note="Vm shortens the slew, and the coefficient of VE has k where CL / CI belongs", example="tsr"))
    add(Entry("3.3.4", "two-pole output from rest for a current step",
              d.A0 * d.IM / d.GM * (1 - d.W2 / (d.W2 - d.W1) * sp.exp(-d.W1 * d.T)
                                    + d.W1 / (d.W2 - d.W1) * sp.exp(-d.W2 * d.T)),
              d.two_pole_step()))

    # section 3.3.5, first order; a step from rest, Vs(n-1) = 0 and Vos = 0
    final = settling["final"].subs(d.VOS, 0)
    rest = {settling["offset"]: edge["VM"].subs(d.VPREV, 0) - d.K * settling["start"]}
    # M's charge fixes VM - K Vs from the edge on, whether or not the OTA slews first
    invariant = {settling["offset"]: (edge["VM"] - FACTOR * edge["Vs"]).subs(d.VPREV, 0)}
    shown_final = settling["final"].subs(d.VOS, 0)
    add(Entry("3.3.5", "first-order step response from rest",
              (KP * d.K * d.A0 / (1 + d.K * d.A0) * d.VE * (1 - sp.exp(-d.K * d.WT * d.T))
               + settling["start"] * sp.exp(-d.K * d.WT * d.T)).subs(d.K, FACTOR),
              settling["response"].subs(d.VOS, 0).subs(d.K, FACTOR).subs(invariant),
              near=(d.MU, 0), flip=True, note="the exact time constant is A0 / (wT (1 + K A0))", example="tau",
              shown=(KP * d.K * d.A0 / (1 + d.K * d.A0) * d.VE * (1 - sp.exp(-d.K * d.WT * d.T))
                     + settling["start"] * sp.exp(-d.K * d.WT * d.T),
                     shown_final + (settling["start"] - shown_final)
                     * sp.exp(-d.T / settling["tau"]))))
    add(Entry("3.3.5", "static error", 1 / (1 + d.K * d.A0), settling["static"],
              note="its definition has alpha VE where k VE is meant"))
    shown_start = 1 - settling["start"] / sp.Symbol("Vs_inf")
    add(Entry("3.3.5", "dynamic error", (1 - settling["start"] / final) * sp.exp(-d.K * d.WT * d.T),
              settling["dynamic"].subs(d.VOS, 0), near=(d.MU, 0), example="tau",
              note="the same time constant",
              shown=(shown_start * sp.exp(-d.K * d.WT * d.T), shown_start * sp.exp(-d.T / settling["tau"]))))
    add(Entry("3.3.5", "linear settling time", sp.log((1 - settling["start"] / final) / d.ERR) / (d.K * d.WT),
              settling["settle"].subs(d.VOS, 0), near=(d.MU, 0), example="tau", note="the same time constant",
              shown=(sp.log(shown_start / d.ERR) / (d.K * d.WT), settling["tau"] * sp.log(shown_start / d.ERR))))
    balance = d.difference_equation(False)["vs"].subs({d.C1: d.CE, d.C2: d.CI, d.VIN: d.VE, d.VOS: 0})
    add(Entry("3.3.5", "final value Vs(inf)",
              (KP * FACTOR * d.A0 / (1 + FACTOR * d.A0) * d.VE + d.VPREV).subs(d.A0, 1 / d.MU), balance,
              small=(d.MU,), near=(d.MU, 0), flip=True, note="Vs(n-1) carries 1 + beta", example="final",
              shown=(KP * d.K * d.A0 / (1 + d.K * d.A0) * d.VE + d.VPREV,
                     (d.CE / d.CI * d.VE + (1 + d.MU * (1 + d.CM / d.CI)) * d.VPREV) / (1 + d.MU / d.K))))
    add(Entry("3.3.5", "Vs(Tinit) without a slew", -glitch * d.VE + d.VPREV, edge["Vs"]))
    moved = slew["Vs_end_move"].subs(slew["VM0"], edge["VM"]).subs(d.K, FACTOR)
    add(Entry("3.3.5", "Vs(Tinit) after a slew", d.SR * d.section_slew_time() - glitch * d.VE + d.VPREV,
              edge["Vs"] + moved))
    add(Entry("3.3.5", "error seen for a step from rest", d.ERR / (1 + d.CI ** 2 / (CEM * (d.CL + d.CI) + d.CI * d.CL)),
              d.ERR / d.step_factor(False).subs({d.C1: d.CE, d.C2: d.CI}),
              note="the worst case is the step from rest, whatever the oversampling"))

    # section 3.3.5, second order
    add(Entry("3.3.5", "second-order step response, as the distance from Vs(inf)", second["printed_form"],
              second["response"], note="from a zero slope at Tinit"))
    add(Entry("3.3.5", "dynamic error at the first overshoot", sp.exp(-sp.pi * d.XI / sp.sqrt(1 - d.XI ** 2)),
              second["overshoot"]))
    log = sp.log(1 / d.ERR)
    add(Entry("3.3.5", "damping from the error", log / sp.sqrt(sp.pi ** 2 + log ** 2), second["xi_from_error"]))
    add(Entry("3.3.5", "w0 from the first-overshoot time", sp.pi / (d.T * sp.sqrt(1 - d.XI ** 2)),
              second["w0_from_time"]))
    add(Entry("3.3.5", "second-order settling time", d.TSR + sp.pi / (d.W0 * sp.sqrt(1 - d.XI ** 2)),
              d.TSR + second["first_time"]))

    # section 3.4
    add(Entry("3.4", "VM(0+) of the voltage amplifier", FACTOR * KP * d.VE, amplifier["VM"]))
    add(Entry("3.4", "slew time of the voltage amplifier", (d.VMAX / FACTOR + KP * d.VE) / d.SR, amplifier["TSR"],
              flip=True, note="with k = -CE / CI the printed TSR is negative for a positive step", example="ova"))
    add(Entry("3.4", "final value of the voltage amplifier", KP * FACTOR * d.A0 / (1 + FACTOR * d.A0) * d.VE,
              settling["final"].subs({settling["offset"]: amplifier["VM"], d.VOS: 0}).subs(d.K, FACTOR),
              flip=True))

    # section 3.5.1
    add(Entry("3.5.1", "least A0", (1 - d.EPS_STA) / d.EPS_STA, spec["A0"], note="K is missing", example="gain"))
    add(Entry("3.5.1", "time left to settle", TE / 2 - d.TSR, d.WINDOW - d.TSR,
              note="the settling window Tw is an input (finding L17)", example="ft"))
    add(Entry("3.5.1", "least fT, with the window at Te / 2", sp.log(1 / d.ERR) / (d.K * sp.pi * (TE - 2 * d.TSR)),
              spec["fT"].subs(d.WINDOW, TE / 2)))
    return out


def slew_tau():
    return CLEF / d.GS


# the integrator in phase P, DAMP low, as doc/ota_sizing.rst sizes it, and the OTA at tt from the
# extracted sign-off run at b6d7a64
EXAMPLE = {d.CE: 0.5e-12, d.CI: 1e-12, d.CM: 0.6112e-12, d.CL: 1.1442e-12, d.C1: 0.5e-12, d.C2: 1e-12,
           d.A0: 5430.0, d.WT: 2 * 3.141592653589793 * 96.5e6, d.SR: 22.9e6, d.VE: 0.3, d.VIN: 0.3, TE: 100e-9,
           d.EPS_STA: 5e-4, d.TSR: 0.0}
EXAMPLE_TEXT = ("C1 = CE = 0.5 pF, C2 = CI = 1 pF, Cm = 0.611 pF and CL = 1.144 pF (phase P, DAMP low, from "
                "doc/ota_sizing.rst), A0 = 5430 (74.69 dB), fT = 96.5 MHz and SR = 22.9 V/us (the extracted OTA "
                "at tt, sign-off run at b6d7a64), a 0.3 V input step, Te = 100 ns and a 44 ns window")


def _value(expression, extra=None):
    values = {**EXAMPLE, d.MU: 1 / EXAMPLE[d.A0], d.VMAX: EXAMPLE[d.SR] / EXAMPLE[d.WT], **(extra or {})}
    return complex(sp.N(expression.subs(values))).real


def example(entry):
    """The two sides at the integrator's values, for the entries that differ."""
    printed, flipped = _reading(entry, -1), _reading(entry, 1)
    kind = entry.example
    if kind == "magnitude":
        alpha = _value(d.indices(False)["exact"]["alpha"])
        beta = _value(d.indices(False)["exact"]["beta"])
        return f"alpha = {alpha:.3e} and beta = {beta:.3e}, so M = {alpha:.3e} printed, {alpha - beta / 2:.3e} derived"
    if kind in ("alpha", "beta", "gamma"):
        return f"{_value(printed):.6g} printed, {_value(entry.derived):.4g} derived"
    if kind == "before":
        return (f"{_value(entry.derived, {d.VPREV: 0.3, d.VOS: 0}) * 1e6:.1f} uV with Vs(n-1) = 0.3 V and no offset, "
                f"against VM(0+) = {_value(d.section_initial_values()['VM']) * 1e3:.1f} mV")
    if kind == "ramp":
        jump = d.section_initial_values()["VM"]
        return (f"the jump is {_value(d.CI / (d.CE + d.CI) * jump) * 1e3:.1f} mV printed, "
                f"{_value(d.CI / (d.CI + d.CL) * jump) * 1e3:.1f} mV derived")
    if kind == "tsr":
        return (f"{_value(printed) * 1e9:.2f} ns printed, {_value(flipped) * 1e9:.2f} ns with k = CE / CI, "
                f"{_value(entry.derived) * 1e9:.2f} ns derived (Vm = SR / wT = {_value(d.VMAX) * 1e3:.1f} mV)")
    if kind == "ova":
        return (f"{_value(printed) * 1e9:.2f} ns printed, {_value(flipped) * 1e9:.2f} ns with k = CE / CI, "
                f"{_value(entry.derived) * 1e9:.2f} ns derived")
    if kind == "tau":
        factor = _value(FACTOR)
        wt, a0 = EXAMPLE[d.WT], EXAMPLE[d.A0]
        return (f"time constant {1e9 / (factor * wt):.4f} ns printed, {1e9 * a0 / (wt * (1 + factor * a0)):.4f} ns "
                f"derived (K = {factor:.4f})")
    if kind == "final":
        point = {d.VPREV: 0.3}
        return (f"{_value(flipped, point) * 1e3:.4f} mV printed with k = CE / CI, "
                f"{_value(entry.derived, point) * 1e3:.4f} mV derived, with Vs(n-1) = 0.3 V")
    if kind == "gain":
        factor = _value(FACTOR)
        low, high = _value(printed), _value(entry.derived, {d.K: factor})
        return (f"{low:.0f} ({20 * sp.log(low, 10).evalf():.2f} dB) printed, {high:.0f} "
                f"({20 * sp.log(high, 10).evalf():.2f} dB) derived at K = {factor:.4f}")
    if kind == "ft":
        factor = _value(FACTOR)
        seen = _value(d.ERR / d.step_factor(False).subs({d.C1: d.CE, d.C2: d.CI}), {d.ERR: 3e-4})
        values = {d.K: factor, d.ERR: seen}
        requirement = d.ota_specification()["fT"]
        half = _value(requirement, {**values, d.WINDOW: EXAMPLE[TE] / 2})
        window = _value(requirement, {**values, d.WINDOW: 44e-9})
        return (f"{half / 1e6:.2f} MHz over Te / 2, {window / 1e6:.2f} MHz over the 44 ns window, "
                f"for 0.03 % of dynamic error (error seen {seen:.3e})")
    return ""
