Integrator theory
=================

The integrator's model is derived in sympy by ``dhara/theory/derive.py``,
from the charge on the virtual ground and on the output and nothing else.
``dhara/theory/model.py`` turns the results into numbers for the OTA sizing
and, later, for the alpha-beta-gamma fit and the Verilog-A model.
``dhara/theory/printed.py`` sets every formula of "Switched-capacitor
integrators", sections 2.1, 2.2, 3.1 and 3.3.1 to 3.5.1, against the
derivation, and ``python -m dhara.theory.report --doc
doc/derivation_table.rst`` writes the tables at the end of this page.

Conventions
-----------

Voltages are taken from VCM. The OTA drives VOUT with
:math:`V_s = A_0 (V_{os} - V_M)`, so its offset sits in series with the
non-inverting input and the virtual ground M settles at
:math:`V_{os} - V_s/A_0`. We write :math:`\mu = 1/A_0`.

The integrator is the one we build. C1 samples VIN against VCM in phase I
and is switched between VCM and M in phase P, so it is non-inverting and its
gain is :math:`k = C_1/C_2`, positive. C2 sits from M to VOUT. Cm collects
everything else on M (wiring, the switches and the OTA's input) and CL
everything on VOUT (the 1 pF load and the switches there). With DAMP high, C3
is emptied to VCM in phase I and placed across C2 in phase P. Cm is taken as
the same capacitance in both phases. The charge that a switch's own
capacitance carries as it connects and disconnects is its injection, which the
switch budget covers.

Note that the printed text writes k = -CE/CI in sections 3.1 to 3.5, and that
a few of its formulas only hold with k read as CE/CI. The tables give the
verdict both ways where that matters.

The difference equation
-----------------------

At the end of each phase the OTA has settled, so M sits at
:math:`V_{os} - \mu V_s`. Across each switching edge every plate on M keeps
its charge. In phase I, C1 and C3 leave M and the charge of C2 and Cm holds
the output, so :math:`V_s` at the end of phase I equals :math:`V_s(n-1)`. At
the edge into phase P, C1 brings :math:`-C_1 V_{IN}` from its sampling and C3
brings nothing. The balance at the end of phase P gives

.. math::

   V_s(n) = \frac{C_1 V_{IN} + \left(C_2 (1+\mu) + C_M \mu\right) V_s(n-1)
            + (C_1 + C_3) V_{os}}
           {(C_2 + C_3)(1+\mu) + (C_1 + C_M)\mu}

with :math:`C_3 = 0` for DAMP low. With DAMP high and an ideal OTA this is
:math:`V(n) = \tfrac{2}{3} V(n-1) + \tfrac{1}{3} V_{IN}`, the low-pass of the
plan.

We write the result as
:math:`V_s(n) = k(1+\alpha) V_{IN} + p(1+\beta) V_s(n-1) + \gamma V_{os}`,
where :math:`k = C_1/(C_2+C_3)` and :math:`p = C_2/(C_2+C_3)` are the ideal
gain and pole (:math:`p = 1` for DAMP low). With
:math:`K = (C_2+C_3)/(C_1+C_2+C_3+C_M)` the exact indices are

.. math::

   \alpha = -\frac{\mu}{K + \mu}, \qquad
   \beta = \frac{\mu\,(C_3 C_M - C_1 C_2)}{C_2 (C_2+C_3)(1 + \mu/K)}, \qquad
   \gamma = \frac{C_1 + C_3}{(C_2+C_3)(1 + \mu/K)}

and to first order in :math:`\mu`, for DAMP low,
:math:`\alpha \approx -1/(K A_0)`, :math:`\beta \approx -k/A_0` and
:math:`\gamma \approx k\,(1 - 1/(K A_0))`. Cm enters alpha through K and
leaves beta alone. Note that :math:`\beta/\alpha = C_1/(C_1 + C_2 + C_M)`,
about 0.24 here, so beta is smaller than alpha but not negligible.

The same derivation run on the basic inverting integrator of section 2.2
gives back its printed exact expression for :math:`V_s(n)`. The printed
first-order alpha, beta and gamma do not follow from it. Alpha and beta are
printed as :math:`1+\alpha` and :math:`1+\beta` with k read as C1/C2, and
gamma has the wrong sign. At the integrator's values the printed alpha reads
0.9999 where the derivation gives -2.8e-4 (see the table).

Feedback factor and effective load
----------------------------------

The node equation at M with CE from the input, CI from VOUT and CM to VCM
gives :math:`V_M = (C_E V_E + C_I V_s)/(C_E + C_I + C_M)`, and with
:math:`V_s = -A V_M` the closed loop is :math:`k K A/(1 + K A)` with
:math:`K = C_I/(C_I + C_E + C_M)` and :math:`k = -C_E/C_I`, as printed in
section 3.1.

While the OTA settles, M's charge is held, so M follows VOUT by K. The
current into VOUT is then :math:`(C_L + C_I (1 - K))\,dV_s/dt`, which is

.. math::

   C_{Lef} = C_L + \frac{C_I (C_E + C_M)}{C_I + C_E + C_M}

as in sections 3.1 and 3.3.3. The sizing (``doc/ota_sizing.rst``) evaluates K
and CLef in each switch state of the integrator with these functions: K is
0.4737, 0.5486 and 0.6721 and CLef 1.6705, 1.9445 and 1.4721 pF in phase P
with DAMP low, phase P with DAMP high, and phase I.

Values at the switching edge
----------------------------

The OTA delivers a finite current, so at the edge into phase P the output
node keeps its charge as M does. The two balances, with C1 bringing its
sampled charge, give

.. math::

   V_M(0^+) = -\frac{C_E}{C_E + \frac{C_I C_L}{C_I + C_L} + C_M} V_E, \qquad
   V_s(0^+) = V_s(n-1) + \frac{C_I}{C_I + C_L} V_M(0^+)

for :math:`V_M(0^-) = 0`, which is section 3.3.1. The derivation keeps
:math:`V_M(0^-) = V_{os} - V_s(n-1)/A_0` and the model uses that. VOUT first
jumps against the step, by -42.5 mV for a 0.3 V input, before it rises by
150 mV.

Slew time
---------

With the first-order OTA of section 3.3.4, the output current is
:math:`g_{m1}` times the differential input up to :math:`\pm I_m`. Past that
VOUT ramps at :math:`SR = I_m/C_{Lef}` and M follows by K. The slew ends when
:math:`-V_M` has fallen to :math:`V_m = I_m/g_{m1}`, which with
:math:`\omega_T = g_{m1}/C_{Lef}` is :math:`SR/\omega_T`. So

.. math::

   T_{SR} = \frac{|V_M(0^+)| - V_m}{K \cdot SR}

and zero when :math:`|V_M(0^+)| \le V_m`. At tt (SR 22.9 V/us, fT 96.5 MHz,
so :math:`V_m` = 37.8 mV) a 0.3 V step slews for 4.93 ns. The printed TSR
differs in two places: :math:`V_m/K` enters with a plus sign, although a wider
linear range must shorten the slew, and the coefficient of VE has k where
CL/CI belongs. It gives -23.4 ns with k = -CE/CI and 12.7 ns with k read as
CE/CI. The voltage-amplifier case of section 3.4 has the same sign fault in
:math:`V_m/K`.

The model leaves the output conductance out of the ramp. The derivation also
gives the slew with it (``slew_time()["with_gs"]``). At A0 = 5000, with VOUT
near 0.1 V, the ramp is about 4e-4 slower.

Linear settling
---------------

From the end of the slew, the output node obeys
:math:`C_{Lef}\,dV_s/dt + G_s V_s = g_{m1} (V_{os} - V_M)` with
:math:`V_M - K V_s` held by M's charge. The solution is a single exponential
with the time constant

.. math::

   \tau = \frac{A_0}{\omega_T (1 + K A_0)}

which the printed text takes as :math:`1/(K\omega_T)`, the limit for large A0
(3.4806 ns against 3.4819 ns at tt). The static error of a step from rest is
exactly :math:`1/(1 + K A_0)`. The dynamic error and the settling time take
the printed forms with :math:`\tau` in place of :math:`1/(K\omega_T)`.

Because VOUT first jumps against the step, the exponential must fall by the
dynamic error over the step factor
:math:`1 + C_I^2/\left((C_E + C_M)(C_L + C_I) + C_I C_L\right)`, which is the
printed worst case. It is the step from rest, :math:`V_s(n-1) = 0`, that sets
it. For the default sizing the factor is 1.28 with DAMP low and 1.42 with DAMP high.

The settled output of the continuous-time model equals the difference
equation above when :math:`V_M(0^-)` is kept. The printed
:math:`V_{s\infty}` leaves the factor :math:`1+\beta` off
:math:`V_s(n-1)`, which is 28 uV at :math:`V_s(n-1)` = 0.3 V and A0 = 5430.

For a two-pole OTA, the closed loop has
:math:`\omega_0^2 = \omega_1\omega_2 (1 + K A_0)` and
:math:`2\xi\omega_0 = \omega_1 + \omega_2`, which for large A0 become
:math:`\omega_0^2 = K\omega_T\omega_2` and
:math:`\xi = \tfrac{1}{2}\sqrt{\omega_2/(K\omega_T)}`. From rest, with zero
slope at Tinit, the error rings as printed. The first overshoot comes at
:math:`\pi/(\omega_0\sqrt{1-\xi^2})` and is
:math:`\exp(-\pi\xi/\sqrt{1-\xi^2})` of the starting error, and setting it
equal to the error seen gives the printed damping. All of section 3.3.5's
second-order forms agree.

The OTA's specification
-----------------------

The static error :math:`1/(1 + K A_0) \le \epsilon_{sta}` needs

.. math::

   A_0 \ge \frac{1 - \epsilon_{sta}}{K \epsilon_{sta}}

Section 3.5.1 leaves K out, which at K = 0.4737 asks for 66.0 dB instead of
72.5 dB. The settling condition is
:math:`K\omega_T (T_w - T_{SR}) \ge \ln(1/\epsilon'_{dyn})`, where
:math:`T_w` is the settling window. Section 3.5.1 takes :math:`T_w` as half
the clock period, and we take it as an input (finding L17): 44 ns until the
clock generator's simulated gaps replace it at each corner. With 0.03 % of
dynamic error at K = 0.4737 the 44 ns window asks for 63.85 MHz and 50 ns for
56.2 MHz.

How the sizing uses it
----------------------

``dhara/ota/sizing.py`` takes K, CLef, the step factor, the least A0 and the
least fT from ``dhara.theory.model`` (``feedback_factor``,
``effective_load``, ``step_factor``, ``gain_required`` and
``ft_required``). The design is unchanged by the move. The least A0 is now
:math:`(1 - \epsilon)/(K\epsilon)` instead of :math:`1/(K\epsilon)`, 4220
instead of 4222, and the own row ``dc_gain_budget`` keeps its 72.52 dB. The
sizing leaves the slew out of the window, and the 1.3 margin on fT covers it:
at the sign-off figures the slew takes 1.6 to 6.0 ns of the window, and the
dynamic error of a 0.3 V step is at most 2.5e-4 (ss_hot, DAMP low) against
the 3e-4 share (the last table). Those slew rates come from the OTA's slew
bench with 1 pF in unity feedback, not from the integrator, whose own step
bench is still to be built.

Model values
------------

``model.evaluate(network, a0, ft, sr, window, vin, previous, offset)`` takes
the capacitors of one phase P (``model.Network``), the OTA's DC gain,
unity-gain frequency with this CLef and slew rate, and the settling window. It
returns k, p, K and CLef, the exact and first-order alpha, beta and gamma of
the settled output, and the same indices of the output at the end of the
window without a slew (``alpha_settled`` and so on), which is what a fit to
transient runs will see. For one step it also returns the edge values, the
slew time, the output at the end of the window, the dynamic error and the
settling row's step error. A capacitance of zero or less, an A0 of zero or a
window of zero raises ``TheoryError`` naming the parameter.

Second method
-------------

Every derived quantity is checked at one point by a calculation that does not
use the derivation:

* ``tests/charges.py`` solves the switched-capacitor network numerically,
  phase by phase, from the charge on every floating net, with numpy. It gives
  alpha, beta, gamma, K, CLef, the held output and the edge values for DAMP
  low and high, and ``tests/test_theory.py`` compares them with the model to
  1e-9.
* ``tests/cases/theory/onepole.sp`` is a transient of a behavioural
  one-pole OTA (a B source with a current limit and an output resistor)
  around ideal switches and capacitors. ``tests/test_theory_behavioural.py``
  compares its edge values, slew time, time constant, dynamic error, settled
  output and offset response with the model, within 0.1 to 1 %, which is
  what the 2 ps read-out delay and ngspice's printed digits allow. The bench
  tests the theory only and is not part of any block.

The tests also check the sympy results that have no numeric side: the ideal
DAMP-high transfer, the first-order indices, the two-pole step response, and
the damping that makes the first overshoot equal the error.

.. include:: derivation_table.rst
