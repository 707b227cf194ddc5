Design review
=============

This table keeps the findings of the design review of the plan and the cases of
a second review, with the test or run that covers each one.

Findings of the design review
-----------------------------

The repository holds the primitives with their testbenches and the OTA's
schematic with its sizing code, its open-loop, operating-point and loop-gain
testbenches and its two faults, so DR1, DR6, DR7 and DR9 are covered, DR8
for the loop-gain reduction, and DR4, DR10 and DR11 as far as the primitives
go. For the other findings the coverage column names the release and the
part that will carry each test.

.. list-table:: Releases
   :header-rows: 1
   :widths: 15 85

   * - Release
     - Parts
   * - 1
     - Primitives (diffpair, guard ring with the rings check, mirror, switch,
       capacitor array), the centroid, latchup and widespace checks, and the
       primitive testbenches.
   * - 2
     - OTA sizing in code and the OTA testbenches, including the loop-gain
       testbenches with the 1 GH DC path and the operating-point check, and
       the OTA faults ``cc_quarter`` and ``second_stage_shrunk``.
   * - 3
     - Theory, ``clkgen``, the integrator and its testbenches (step, sine,
       snr, loopgain, abg), the views, Monte Carlo, the crossings, the
       ``c2_unit_deleted`` faults and the CI timing on 2 cores.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In a loop-gain testbench the virtual ground sees only capacitors and a
       gate. For C1 = 0.5 pF, C2 = 1 pF and CL = 1 pF the operating point
       left VOUT railed at 1.096 V instead of near 0.595 V, and margins taken
       around a railed output stage can pass and will hide ``cc_quarter``.
     - high
     - Each loop-gain testbench closes the loop at DC through a 1 GH inductor
       from VOUT to the virtual ground, which is open above a few hertz (the
       1 TOhm resistor first planned can't hold the operating point, see L13).
       It prints the operating point and stops with an error if VOUT sits more
       than 50 mV away from VCM.
     - ``benches/ota/loopgain.sp`` and ``benches/ota/holdloop.sp`` print
       OUT and stop on the error (``tests/test_loop_benches.py`` forces the
       case), ``dhara/ota/loop.py`` checks OUT again from the probe data
       (``tests/test_loop.py``), and the ``cc_quarter`` fault fails the phase
       margin at every corner. Release 3 adds the operating-point print of
       the integrator loopgain testbench at every corner.
   * - DR2
     - The DC gain of 1 and the pole near 645 kHz with DAMP high only come
       from a C3 that is emptied during phase I and switched across C2 during
       phase P, and that branch gives K = 1.5/2.1 = 0.71 rather than 0.48. A branch
       that really gives 0.48 either drives its own offset to the rail within
       about 14 cycles or is no longer stray-insensitive.
     - medium
     - C3 goes to VCM during phase I and sits across C2 during phase P. With
       DAMP high the sizing works with K = 0.549 and CLef = 1.944 pF in
       phase P and K = 0.672 in phase I, where CLef follows
       "Switched-capacitor integrators", section 3.3.3. ``dhara/theory``
       derives the DAMP-high difference equation from the charges,
       V(n) = 2/3 V(n-1) + 1/3 VIN(n) with an ideal OTA, and
       ``tests/test_theory.py`` holds it.
     - Release 3, with the theory and the integrator step and loopgain
       testbenches. The DAMP-high step at tt must show each deviation at 0.667
       of the one before within 1 percent and a settled gain of 1.000, and the
       loopgain testbench is run held in phase P with DAMP high.
   * - DR3
     - At 10 MHz with 256 points a 117.000 kHz tone lands on 2.995 bins, and
       leakage alone makes an ideal sine read -51.5 dB of THD against the
       -60 dB row. The plan also treated the harmonics as unattenuated,
       although the low-pass lowers harmonics 2 to 5 by 0.5 to 2.6 dB.
     - medium
     - The tone is derived in code as 3 fs/256 = 117.1875 kHz, and the FFT
       rejects a tone that is off a bin. The output is sampled once per cycle
       at a fixed point ahead of the falling edge of P2E, and the independent
       check of the FFT includes the low-pass response.
     - Release 3, with FFT unit tests on ideal sines on and off a bin, and the
       sine testbench on an ideal behavioural integrator, where THD must come
       out below -150 dB.
   * - DR4
     - The binding ``cap_ratio_error`` row still passes a C1:C2 error of
       -0.09 percent. Add a static error of -0.04 percent and a dynamic error
       of -0.03 percent with the same sign and the integrator is at
       0.16 percent against its 0.1 percent row, while stray coupling from the
       VIN-side plate net into the virtual ground grows C1 further (a few um2
       of TopMetal1 across the other group's Metal5 plate is enough to spend
       the 0.02 percent share).
     - medium
     - A stretch row ``cap_ratio_budget`` holds the same figure within
       0.02 percent. The VIN-side and VOUT nets are kept from crossing the
       virtual ground inside the array, and the integrator reports its own
       extracted ratio.
     - Release 1 in place. Each column of the array holds one group, with its
       plates joined and its exits on opposite sides, and the plates check
       fails any other net over or under a plate. Neighbouring columns still
       couple sideways (0.32 fF from B1 to T2 in the plain 8:16:8 array, or
       0.06 percent of C1), so the canonical array isolates C1 between dummy
       columns, and its C1 plates then couple to no other group. The caps
       testbench meets both rows, below 1e-12 percent at commit cd52eb4.
       Release 3, with the integrator step testbench at both signs and the
       integrator's own extracted ratio.
   * - DR5
     - The plan's own stage table summed to 48 minutes on 8 cores, with
       39 minutes of single-thread simulation. A schematic integrator with
       kit models costs about 0.33 s per cycle, so the roughly 5,000 cycles
       that the integrator testbenches need for three corners, Monte Carlo and
       the faults run past 60 minutes on 2 cores even before extraction slows
       them, and trimming cycles would cut into the locked 256 FFT points and
       40 samples.
     - high
     - We keep the budget in CPU-minutes for 2 cores. The step testbench is
       limited to a reset, one zero-input transfer and one transfer per sign,
       and the Monte Carlo uses it. CI takes a short SNR record, every
       testbench sets a maximum time step, and the cost per cycle of the first
       extracted integrator is measured.
     - The CI stage times are recorded in the test section of the README at
       each issue. Release 3 brings one complete CI run pinned to 2 cores,
       with 55 minutes as the target.
   * - DR6
     - With ``primitives:*`` in the locked pending list, a met
       ``pair_offset`` that a later change moves to 0.7 mV at ff_cold can be
       listed again as ``primitives:spec:pair_offset``. That is a legal
       narrowing, so CI stays green, and a ``tool:`` row leaves the same gap.
     - high
     - The locked wildcard rows are narrowed to explicit open rows as each
       part lands. The project keeps ``signoff/met`` from report.json at each
       release, and a test fails when ``signoff/pending`` names a met row.
     - In place. ``signoff/pending`` holds explicit rows only, and a test
       refuses a wildcard in it. ``python -m dhara.pending --write-met``
       writes ``signoff/met`` from the reports, and both the pending script in
       ``make test`` and a test on the committed files fail when
       ``signoff/pending`` names a met row. ``tests/test_pending.py`` adds a
       met row to a copy's pending as the key, as a wildcard and as a
       ``NAME:CHECK`` prefix, and each must fail, while the clean copy
       passes.
   * - DR7
     - Against a 72 dB design and a 60 dB row, the second-stage PMOS loses
       4.5 to 4.7 dB at a quarter of its width, 7.8 dB at a tenth and 8 to
       9 dB at L = 0.13 um, so every plain shrink keeps 62 dB or more and the
       fault passes. A patch on the inputs of ``sizing.py`` would also be sized
       away, which puts ``cc_quarter`` at the same risk.
     - medium
     - Both OTA faults patch the sized parameters that are passed to
       ``netlist()`` and ``layout()``. The shrink is chosen in simulation to
       bring the gain at least 3 dB under 60 dB at every corner, while the
       design still aims for 72 dB.
     - The ``second_stage_shrunk`` and ``cc_quarter`` fault entries in
       ``signoff/ota.toml``; the shrink was sized with the open-loop
       testbench on patched copies at tt, ss_hot and ff_cold, and its
       figures are in ``doc/ota.rst``.
       With the level shift, ``second_stage_shrunk`` passes at ff_cold
       (65.8 dB on the extracted layout), a listed miss, and the entry
       ``gain_stages_short`` (the load mirror at L = 0.13 um as well) fails
       at every corner.
   * - DR8
     - Taking max() over signed step errors of +0.02 and -0.5 percent returns
       0.02 and passes. A hold loop whose phase is -185 deg at crossover reads
       +175 deg through atan2, which clears the 45 deg row.
     - medium
     - The worst case is picked by magnitude and the phase is unwrapped
       starting at the lowest frequency. A loop that never crosses 0 dB fails,
       and a waveform that is missing or too short gives a non-zero exit.
     - ``tests/test_loop.py`` for the loop-gain reduction: synthetic loops
       with 59, 61 and -5 deg of margin, two crossings in both orders, a loop
       with no crossing, and a missing, truncated or binary raw file. Release
       3 adds the step error, with the pair (0.02, -0.5) in both orders.
   * - DR9
     - A rings check that iterates over the rings present in the layout finds
       none to judge after ``guard_ring_removed`` deletes the ring, and
       reports the cell clean. The shield half was empty in the same way,
       since no cell named a shield.
     - medium
     - The expected rings and shields are taken from the generator's
       parameters, and any one that is missing fails.
     - In place. Each generator declares its rings (and shields) from its
       parameters, and the check fails a declared ring that it can't find.
       ``tests/test_guardring.py`` deletes the ring of the built canonical
       pair and cuts one tap segment of it, and both must fail while the clean
       cell passes. ``guard_ring_removed`` is a fault in
       ``signoff/primitives.toml`` that runs the check on the patched copy.
       The shield half is tested on drawn cases only, since no primitive has
       a shield yet.
   * - DR10
     - In the kit the ``cap_cmim`` mismatch is 1 percent divided by the
       square root of the area in um2, independent of the unit size. For
       C1 = 0.5 pF and C2 = 1 pF the ratio then spreads by about 0.2 percent
       at 3 sigma, so ``gain_error`` sits right at its limit and the draft
       0.1 percent ``cap_ratio_mc`` row missed by a factor of 2.
     - medium
     - ``cap_ratio_mc`` was moved to 0.25 percent before locking, because the
       row is there to show that the array matches as well as the kit model
       predicts. ``gain_error`` keeps its limit, and a miss is recorded with
       its analysis.
     - Release 1 in place: ``cap_ratio_mc`` is met at -0.174 percent at 3 sigma
       over 30 samples (commit cd52eb4). Release 3, with the integrator
       ``gain_error`` row over 40 Monte Carlo samples.
   * - DR11
     - A 6/12 um transmission gate passes ``switch_ron`` at 0.6 V at tt,
       ss_hot and ff_cold (782, 916 and 561 Ohm), yet rises to 3.4 kOhm at ss
       and -40 C and to 5.9 kOhm once the supply drops to 1.08 V. The two
       switches in series with C1 both work at VCM, where they are weakest,
       and the two-phase run gives settling errors of 0.26 percent at +0.3 V
       and 0.20 percent at -0.3 V.
     - high
     - Every switch in series with C1 or C3 is sized for 1 kOhm or less at
       0.6 V at ss, -40 C and 1.08 V, which takes about 36/72 um. The added Cm
       and clock-driver current go into the budgets, and the crossing becomes
       a row once it has run.
     - Release 1 in place: the canonical switch is 36/72 um, and the switch
       testbench run once at ss, -40 C and 1.08 V gives 928 Ohm at 0.6 V
       (commit cd52eb4). Its largest value over 0.2 to 1.0 V is 2052 Ohm
       there, which the switch on VIN will see. Release 3, with the step
       testbench on the extracted integrator.
   * - DR12
     - Past the dominant pole, Cc ties the PMOS second stage to VDD and the
       output tracks the supply with a gain of about 1.05 to 1.26, which
       leaves PSRR near \|A(1 MHz)\| at 33 to 35 dB (ss_hot), 36 to 37 dB (tt)
       and 38 to 39 dB (ff_cold). Getting to 40 dB would take an fT near
       120 MHz at ss_hot, and the 250 uA budget cannot pay for that with
       gm2/gm1 = 8.
     - medium
     - None in the circuit. The plan now has a PSRR budget and the row stays a
       stretch study, and a miss is recorded together with its analysis and
       attempts. Miller compensation with a nulling resistor is kept as
       specified, with gm2/gm1 inside the range of "General structure of an
       amplifier", section Compensation strategy.
     - Release 2, with the psrr testbench at the three corners compared with
       \|A(1 MHz)\| from the open-loop testbench.

Cases of the second review
--------------------------

The second review (issue 6) worked two cases from the plan without running a
simulation. Neither rule is built yet, because the integrator, its
testbenches, the crossings study and ``clkgen`` do not exist.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 27 8 27 23 10

   * - ID
     - Failing case
     - Severity
     - Rule to build
     - Covered by
     - Status
   * - S1
     - Every locked corner runs at 1.2 V, so the range down to 1.08 V is seen
       only at the crossings, and they run only the shortest testbench of each
       block, which for the integrator is the AC loopgain testbench with CLK
       static. An integrator with 6/12 um switches (3.4 to 5.9 kOhm at ss,
       -40 C and 1.08 V) misses settling by a factor of 2 to 3 while its phase
       margins can pass, and THD at 0.9 V output, where the PMOS second stage
       has only 0.18 V left, is never run there.
     - high
     - At every crossing we run, outside CI, the testbenches behind every
       binding row. For the integrator these are at least step, sine and both
       loop gains, and for the OTA the open-loop, loop-gain, hold-loop and op
       testbenches.
     - Release 3, with the crossings study. It is carried in the pending list
       as ``unbuilt:study:crossings``, which is already there.
     - not built yet
   * - S2
     - Nothing is simulated at 1.32 V, and no testbench measures the
       non-overlap gap of the clock. The gap is set by gate delays and is
       shortest at ff, -40 C and 1.32 V, where a ``clkgen`` with 1.05 ns at
       ff_cold and 1.2 V would drop under 1 ns, and a shorter gap or an early
       phase that no longer opens first would go unseen while the 1.2 V rows
       pass.
     - medium
     - We add ff at -40 C and 1.32 V to the crossings. An extracted ``clkgen``
       testbench with its real switch load fails when either non-overlap gap
       is under 1 ns or an early phase (P1E, P2E) does not open first.
     - Release 3, with ``clkgen`` and the crossings. The project's own rows
       ``clkgen_gap`` (at least 1 ns) and ``clkgen_early_lead`` in
       ``signoff/integrator.toml`` already run at every corner at 1.08, 1.2
       and 1.32 V, and stay open in ``signoff/pending`` until the ``clkgen``
       testbench exists, beside ``unbuilt:cell:clkgen`` and
       ``unbuilt:study:crossings``.
     - not built yet

Findings of later reviews
-------------------------

These were found by measuring what landed, not by reading the plan.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The configurations extracted capacitance only, so the extracted pair
       had no wire resistance and its offset came out between 1e-8 and
       3e-8 mV at every corner. Any routing would have read the same,
       including a source track fed from one end, and later the switch and
       via resistance of the integrator would have been missing from its
       settling.
     - The library and every cell of ``signoff/primitives.toml``,
       ``signoff/ota.toml`` and ``signoff/integrator.toml`` extract with
       ``parasitics = "rc"``.
     - The ``pair_offset`` row on the RC extraction in every
       ``signoff run signoff/primitives.toml`` of ``make test``. The README
       gives the figures with the run that made them. The OTA and the
       integrator inherit the setting when their layouts exist.
   * - L2
     - ``pair_offset_mc`` missed its 3 mV, but signoff accepts no pending row
       for a stretch row, so the miss was written only in the README and was
       absent from the list that CI prints.
     - ``signoff/pending`` carries the missed row as
       ``stretch:primitives:pair_offset_mc`` with its figure. After the three
       sign-off runs, ``python -m dhara.pending`` reads each report.json and
       fails when a missed stretch row is not listed, when a listed one was
       met, when the reason does not give the last figure, and when a row that
       was not measured has no ``unbuilt:`` row naming it.
     - ``tests/test_pending.py`` (missed and not listed, listed and met, each
       with two rows in both orders, a missing, garbled or spec-less report)
       and the script's run at the end of ``make test``.
   * - L3
     - A probe that drew every one-row pair ABAB and left the netlist alone
       passed all tests and drc, lvs and pex on the 13 grid cells, because LVS
       sees the same devices in any order. The common centroid, which names
       the primitive, had no check.
     - ``dhara/checks/centroid.py`` extracts the transistors from the GDS with
       klayout.db, follows their nets through Metal3 to the pin labels, groups
       them by the pin that the drain or gate reaches and fails when the group
       centroids are more than the allowed spread apart (1 dbu for the pair)
       or when a group's count differs from the schematic.
     - The check on every grid cell in ``make test``, with its report in
       ``build/checks/centroid.txt``. ``tests/faults/pair_abab.patch`` is the
       probe as a planted fault, and ``tests/test_centroid.py`` applies it
       to a copy of the tree, where it must fail the check. The mirror and
       the capacitor array will declare their groups when they are built.
   * - L4
     - Moving the outer C2 columns of the canonical array into the side columns
       of the dummy ring kept both centroids exact, and every test, the three
       layout checks and drc, lvs and pex passed, although those C2 units then
       sat on the edge of the array with no unit beside them. Leaving the ring
       out entirely failed only a unit-count test, because the dummy Metal5
       frame still tied D.
     - The plates check proves the dummy ring of every array present and
       closed. Each active unit must have a unit of the array, active or dummy,
       at exactly the pitch that the generator declares, on each of its four
       sides.
     - ``tests/test_plates.py`` (a neighbour at the pitch passes and 1 dbu off
       fails, each of the four sides missing fails). The two probes are kept as
       ``tests/faults/caps_c2_on_ring.patch`` and
       ``tests/faults/caps_ring_removed.patch``, and the faults
       ``caps_c2_on_ring`` and ``caps_ring_removed`` in
       ``signoff/primitives.toml`` must fail the check on a patched copy in
       every ``make test``.
   * - L5
     - A B1 Metal5 strap under the T2 bus lies outside every unit footprint,
       so the plates check passed it, while the extracted coupling from B1 to
       T2 went from 0 to 10 fF and the ratio error to 0.071 percent, still
       inside the binding 0.1 percent. The caps testbench holds every other net
       at 0 V, so bus and sideways coupling never reached its figure.
     - Over the whole cell (plates, exits and buses), the plates check fails
       any metal of a group's bottom-plate net that crosses or lies over or
       under metal of another group's top-plate net, on any two layers. The
       caps testbench prints the couplings from B1 to T2 and T3 and from T1
       to B2 and B3, and the own row ``cap_c1_coupling`` holds the largest to
       0.1 fF, 0.02 percent of C1.
     - ``tests/test_plates.py`` (a strap that stops at the edge of the other
       net passes and 5 nm over it fails, unequal crossings in both orders).
       The probe is kept as ``tests/faults/caps_b1_under_t2.patch`` and must
       fail the check as the fault ``caps_b1_under_t2``.
       ``tests/test_caps_bench.py`` reads a 1 fF capacitor added on each of
       the four couplings and takes the largest by magnitude in both orders,
       and the row runs on the extracted canonical array at the three corners.
   * - L6
     - Leaving out every contact of one side of a ring passed the rings check
       on every cell, because it reads tap and Metal1 only. DRC rule LU.d1
       flagged just the one cell whose side is longer than 6 um.
     - The rings check requires every part of a ring's tap to lie within
       1 um of a contact, and its report gives the farthest part of each tap.
     - ``tests/test_rings.py`` (tap parts at 0.99 um pass and at 1.01 um
       fail, unequal distances in both orders). The probe is kept as
       ``tests/faults/ring_side_contacts.patch`` and must fail the check as
       the fault ``ring_side_contacts``.
   * - L7
     - With the shield tracks under the switch's gates left out, the coupling
       from A to CK rose by 59 percent and the pedestal moved from +0.82 to
       -0.59 mV, inside the 1 mV row, and nothing failed. The rings check has
       a shield half, but the switch declared no shield.
     - The switch declares its two shield tracks, and the rings check proves
       each one present, on its ring's net by connectivity, and lying between
       the gates inside that ring and the clock tracks across the whole span
       of the gates.
     - ``tests/test_rings.py`` on drawn cases and on the built canonical
       switch. The probe is kept as
       ``tests/faults/switch_shields_removed.patch`` and must fail the check
       as the fault ``switch_shields_removed``.
   * - L8
     - Summed from the Magic netlist of the canonical pair, D1 had 7.70 fF
       and D2 6.74 fF, G1 9.03 fF and G2 7.57 fF. The two outer drain
       columns of side A faced B columns of the dummies, and G2 had no track
       beyond it. A probe without the S track beyond D2, so that D2 lay beside
       B, passed everything, and nothing checked the equal neighbours that the
       README claimed.
     - The devices next to the dummies turn their source columns towards
       them, and the gate tracks read B, G1, G2, B. The testbench
       ``pair_caps`` prints each side's drain and gate capacitance and the
       part of each that goes to S, and the own row ``pair_side_balance``
       holds the largest of the four imbalances within 2 percent of the mean.
       The coupling to S is needed because a neighbour that moves from S to B
       leaves a drain's total as it was.
     - ``pair_side_balance`` on the extracted canonical pair at the three
       corners in every ``make test``, and the faults
       ``pair_outer_s_removed`` and ``pair_inner_s_removed``, which must fail
       it. ``tests/test_pair_caps_bench.py`` (a capacitor added on each net
       and to S, the largest of the four picked in both orders, 1.99 and
       2.01 percent on a total and on a coupling, gate and drain against the
       operating-point capacitances of the fingers).
   * - L9
     - The kit's PCell library writes every preprocessed module under a fixed
       name into the temporary folder and deletes it after loading, so two
       builds or test runs at once overwrite each other's files and one of
       them crashes. In four rounds of eight imports at once on this machine,
       four of the 32 crashed.
     - ``dhara.pdk.pcell_library`` gives its process a new temporary folder
       of its own, removed at exit, before it imports the kit's library.
     - ``tests/test_build.py`` runs two builds at once into separate folders,
       with a folder standing where the kit would write in the shared
       temporary folder. Both must finish, with layouts equal by XOR and
       equal netlists.
   * - L10
     - The pedestal row is met only under its own condition, simultaneous
       30 ps edges on CK and CKB. On the extracted canonical switch at tt,
       100 ps edges give +1.24 mV, and 10 ps of skew gives +7.84 mV (CKB late)
       or -9.31 mV (CK late). Drivers fast enough for 30 ps draw 6 to 24 uA
       for each switch, and eight switches break the supply row.
     - The row keeps its limit and its condition. The clock generator is not
       asked for 30 ps aligned edges, and its drivers are sized for the
       non-overlap timing and the supply budget. In the integrator the
       virtual-ground switches open first, at VCM, and with bottom-plate
       sampling the signal-dependent injection does not reach the integrated
       charge, so the integrator's settling and THD rows, run with the real
       clock generator, judge the switches in use. The reason of the pending
       row ``unbuilt:cell:clkgen`` says so.
     - The characterisation run named in the README's switch section (edges
       of 30, 50, 100 and 200 ps, skew of 5 and 10 ps both ways, tt).
       ``tests/test_switch_edges.py`` holds the sign of the bench's skew
       parameter and its ramp time. Release 3 adds the integrator's step and
       sine testbenches with ``clkgen`` in place.
   * - L11
     - signoff's lvs refuses a schematic that holds no device, so the five
       standalone ring cells stood as ``tool:`` rows and the primitives could
       not pass a release run.
     - The standalone rings carry the kit's tap marker (Substrate and a
       ``sub!`` label for a p ring, a ``well`` label in the NWell for an n
       ring), and their schematics hold the kit's ``ptap1`` or ``ntap1`` with
       the drawn area and perimeter. signoff's lvs treats both devices as
       wires and still refuses these cells, so the five rows stay, with that
       reason. The rings inside the other primitives carry no marker, because
       the deck would then put the tap device between every bulk and the
       substrate or well.
     - The rings check, which requires a declared tap ring to lie under its
       marker and every other ring outside any marker, and the fault
       ``ring_tap_label_removed``. ``tests/test_guardring.py`` holds the
       device line's A and P to the drawn tap of every grid ring. The kit's
       KLayout deck matched all five rings in one run outside the flow, named
       in the README.
   * - L12
     - At 0.6 V and tt, on the schematic, the 36/72 um switch with half-size
       dummies is 328 to 409 fF when on and 164 to 205 fF on one terminal when
       off, against 72 to 85 fF without dummies. At the virtual ground this
       takes the phase-P feedback factor from 0.63 to 0.44.
     - The switch takes ``dummies = false``, and the switches at the virtual
       ground carry none. The testbench ``switch_caps`` prints the canonical
       size's capacitance on and off, with and without dummies, which the
       OTA sizing takes for Cm. Extracted at tt the cell without dummies is
       194 fF on and 107 fF off, more than the plan's budget of 0.18 and
       0.07 pF, so Cm comes to about 0.44 pF.
     - ``signoff sim signoff/primitives.toml switch_caps`` at the three
       corners, named in the README. ``tests/test_switch_caps.py`` (a
       capacitor added on each driven node, and the off figure without
       dummies within 25 percent of a calculation from the kit's model card).
       Release 2 adds the sizing code's inputs, and Release 3 the integrator's
       loop-gain and step testbenches.
   * - L13
     - One 16/1 um finger of the canonical pair draws 6.3 pA of gate current at
       tt (3.0 pA at ss_hot, 15 pA at ff_cold), and an on switch at the
       virtual ground adds 55 pA at tt and up to 17 nA at ss_hot. Through the
       planned 1 TOhm DC path these move VOUT by volts, so every loop-gain
       testbench would rail and stop with the DR1 error.
     - The DC path is a 1 GH inductor from VOUT to the virtual ground. The
       50 mV operating-point check stays.
     - ``tests/test_loop_benches.py`` forces 10 nA into the virtual ground
       of the phase-P testbench at tt, and OUT must stay within 50 mV of
       VCM. Every loop-gain testbench prints its operating point and stops
       on the 50 mV error.
   * - L14
     - The extracted switches without dummies read 194 fF on (36/72 um, both
       terminals), 107 fF off on one terminal and 37 fF off for a 12/24 um
       switch, at tt and 0.6 V. With 0.1 pF of wiring Cm is 0.44 pF, not
       0.38 pF, and the unity-gain frequency that 0.03 percent of dynamic
       error needs at ss_hot rises from 55 to 60 MHz.
     - The sizing code reads the switch capacitance testbench through
       ``dhara/ota/switch_caps.toml``, not the budget table, and the
       ``dc_gain_budget`` and ``unity_gain_freq`` rows follow its
       requirements.
     - ``tests/test_sizing.py`` (the mode table against a hand sum of the
       file's figures, and a missing or garbled file), and the openloop
       testbench's ``unity_gain_freq`` row at ss_hot.
   * - L15
     - The 1 GH DC path resonates with the network at 3.6 to 5 Hz, so a
       sweep from 1 Hz sees a feedback factor that is not yet K and reads
       the phase hundreds of degrees off once it is unwrapped from there.
       ``cc_quarter`` then passes.
     - Every loop-gain sweep starts at 1 kHz, and the testbench computes the
       resonance and stops on a start less than 100 times above it.
       ``dhara/ota/loop.py`` refuses the same case from the probe data and
       unwraps the phase from the first point. The openloop testbench reads
       the gain at 1 Hz, 100 times above its own DC loop's resonance, and
       stops otherwise.
     - ``tests/test_loop.py`` (a resonance at 99 and 101 times under the
       start), ``tests/test_loop_benches.py`` (a start at 1 Hz must stop the
       testbench), ``tests/test_ota_benches.py`` (the openloop testbench's
       DC loop), and the ``cc_quarter`` fault.
   * - L16
     - Cm and CLef left out the OTA's input, the reset switch and the
       switch states of DAMP high. Counted in, K in phase P is below 0.5 and
       CLef with DAMP high is above 1.9 pF.
     - The sizing code lists the switch terminals on the virtual ground and
       on VOUT for phase P with DAMP low, phase P with DAMP high and phase I,
       and takes the OTA's input from an operating point of the sized pair
       (134.0 fF at tt, 136.6 fF by an AC run of the same deck). The sizing
       gives K 0.474, 0.549 and 0.673, CLef 1.670, 1.944 and 1.471 pF, and
       at least 72.50 dB and 63.78 MHz. The phase-P loop testbench runs both
       DAMP states and reports the smaller margin.
     - ``tests/test_sizing.py`` (the mode table, the input reading against a
       hand sum, a fresh ngspice run against the committed figure, and the
       op reading against the AC reading within 5 percent), and the
       ``phase_margin`` and ``phase_margin_plan`` rows with both DAMP states.
   * - L17
     - The settling condition took Te/2 as its window. 44 ns remain after
       the non-overlap gaps and the early phase, and need a faster OTA.
     - The settling window is an input of the sizing code, 44 ns.
     - ``tests/test_sizing.py`` (a window longer than half the clock period
       is refused, the requirements for 44 ns worked out in the test, and
       44 ns and 50 ns giving fT in the ratio 50/44 through the sizing) and
       ``tests/test_theory.py`` (the same ratio from ``dhara.theory.model``).
   * - L18
     - Cc cut to a quarter is fixed by the specification, so a fault that is
       sized leaves only the design to move, and a test of the fault would
       repeat signoff's own faults check.
     - ``cc_quarter`` cuts Cc to exactly a quarter. Both faults are
       ``[[fault]]`` entries in ``signoff/ota.toml``, patches on the sized
       parameters, run on the schematic items until the layout exists. A
       corner that does not fail would be listed as a miss.
     - The faults check of ``signoff run signoff/ota.toml``: ``cc_quarter``
       reads 19.6, 23.4 and 16.0 degrees and ``second_stage_shrunk`` 49.2,
       41.5 and 53.6 dB at tt, ss_hot and ff_cold (at fcc359a), so neither
       has a miss.
   * - L19
     - The cascodes' gate came from two diodes stacked on the bias mirror's
       input, three VGS above VSS, while the pair's drains need a fixed
       step above its tail. At the crossings where process and temperature
       move VGS the same way the stack moved three times as far: at ss,
       -40 C and 1.08 V the cascodes were 232 mV out of saturation (60.9 dB),
       and at ff, 125 C and 1.08 V the pair was 164 mV out (47.4 dB, 12.5 MHz).
     - The gate sits one NMOS diode above the tail, fed 5 uA by a PMOS
       mirror from the bias mirror, with one 5 by 3 um NMOS gate holding it
       (a larger one slowed the slew bench to 7.7 V/us). The shift is sized
       at ss_hot, whose window is narrowest, and Rz moved its zero to 1.1
       times the design frequency to keep the unity-gain frequency. The same
       two crossings read 75.80 and 68.26 dB at VCM and 70.70 and 61.33 dB at
       the worse end of the swing. At 125 C and 1.08 V the window is narrower
       than the pair's and cascodes' VDSAT together at every process, so the
       plan's 72.5 dB, the THD need of 64.6 dB and the saturation margin stay
       missed there.
     - The own row ``dc_gain_crossings`` (60 dB over the swing at 1.08 and
       1.32 V and -40 and 125 C, every corner) and the stretch rows
       ``gain_swing_crossings``, ``dc_gain_budget_crossings`` and
       ``saturation_margin_crossings`` in ``signoff/ota.toml``;
       ``tests/test_ota_circuit.py`` (the shift's connections) and
       ``make crossings``.
   * - L20
     - At ss, -40 C and 1.08 V the canonical switch has a dead band near
       0.55 V and reads 2052 Ohm against ``switch_ron``'s 1 kOhm, and at ff,
       -40 C and 1.32 V its pedestal at 0.2 V is +1.22 mV against 1 mV.
     - The integrator's phase-P switches sit at VCM, where the switch reads
       928 Ohm. A switch wide enough for the row would cost 0.36 pF of Cm
       and about 65 uA, so both stay as own rows on ``signoff/pending``.
     - The own rows ``switch_ron_vcm_cold_low`` (met),
       ``switch_ron_cold_low`` and ``switch_pedestal_cold_high`` (missed)
       in ``signoff/primitives.toml``.
   * - L21
     - The 12/24 um reset switch across C2 adds its open A-to-B capacitance
       to C2, so every transfer falls short of C1/C2 by far more than the
       settling row allows (README, capacitor array).
     - None yet.
     - ``integrator:spec:settling`` on ``signoff/pending`` and the
       integrator's step testbench.
