Primitives
==========

The library has five primitives so far: the common-centroid differential
pair, the interdigitated current mirror, the guard ring, the CMOS switch and
the common-centroid capacitor array. Each one is drawn by its own generator
in ``dhara/cells/`` from a parameter dataclass. Its ``check()`` refuses a bad
parameter with ``ParameterError`` before anything is written, and the same
parameters give the Hdl21 schematic and the klayout.db layout under one cell
name. The README describes how each cell is drawn, and
``doc/design_review.rst`` holds the findings behind several of the choices
(DR4, DR11 and L12 among them).

The sizes that we build and sign off are the grid
``tests/cases/primitives.toml``. ``python -m dhara.build`` writes each grid
cell to ``build/primitives/gds/CELL.gds`` and
``build/primitives/netlist/CELL.spice``, and ``signoff/primitives.toml``
lists the same 47 cells. DRC, LVS and extraction run on every grid cell,
while the benches measure only the canonical pair, mirror, switch and array,
so every row of the specification is judged on those four cells.

The figures in this sheet come from one run, ``signoff run
signoff/primitives.toml -j 2`` with signoff 1.6c at commit 5f87d0b, unless a
table names another command as well. The run was repeated at commit
0f753dc, after ``dpair_n_w5_l1_f8`` became the canonical pair. It gave the
same figures for every other cell, and the tables of the pair and of the
sign-off run below name that commit. The benches there run on the
netlists that Magic extracts with wire resistance and capacitance. A cell's
size is the bounding box of its GDS from ``python -m dhara.build`` at the
same commit, and its area is signoff's ``CELL.area_um2`` figure, which is the
area of that box. The rows come from ``build/signoff/primitives/spec/table.md``.
A row without a mark is binding. The binding and stretch rows are locked in
``signoff/primitives.limits.toml``, our own rows are in
``signoff/primitives.toml``, and a stretch row gates nothing. The
corners are tt (27 C), ss_hot (ss, 125 C, worst-case R and C) and ff_cold
(ff, -40 C, best-case R and C), all at 1.2 V.

The pictures are drawn by ``.venv/bin/python doc/pictures.py`` from
``build/primitives/gds`` with the kit's layer colours (``sg13g2.lyp``), one
grid cell of each primitive. The script must be run again, and the pictures
committed, whenever a generator changes what it draws.

Differential pair
-----------------

``dhara/cells/diffpair.py`` draws an input pair whose sides A and B share
one centroid. The fingers sit in one or two ABBA rows with a dummy at each
end, inside a guard ring on B (see the README, section Differential pair).

.. list-table:: ``DiffPairParams``
   :header-rows: 1
   :widths: 15 40 45

   * - Parameter
     - Meaning
     - Limit
   * - ``type``
     - ``n`` (NMOS) or ``p`` (PMOS)
     - ``n`` or ``p``
   * - ``w``
     - finger width, um
     - at least 0.15, on the 10 nm grid
   * - ``l``
     - gate length, um
     - at least 0.13, on the 10 nm grid
   * - ``fingers``
     - fingers per side
     - a whole number of at least 2, even, and a multiple of 4 with two rows
   * - ``rows``
     - rows of fingers
     - 1 or 2
   * - ``kit``
     - PDK
     - ``ihp-sg13g2`` only

The generator sets no upper limit on ``w``, ``l`` or ``fingers``. The grid
reaches 10 um fingers, 2 um long and 8 per side.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - D1, D2
     - drains of sides A and B
   * - G1, G2
     - gates of sides A and B
   * - S
     - common source
   * - B
     - bulk, tied to the guard ring (ptap around an NMOS pair, ntap in NWell
       around a PMOS pair) and to every dummy terminal

.. list-table:: Grid cells, ``python -m dhara.build`` and ``signoff run signoff/primitives.toml -j 2`` at 0f753dc
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``dpair_n_w5_l1_f8``
     - 38.05 x 14.37
     - 546.78
   * - ``dpair_n_w4_l1_f4``
     - 21.81 x 13.37
     - 291.6
   * - ``dpair_p_w4_l1_f4``
     - 22.85 x 13.79
     - 315.1
   * - ``dpair_n_w0p15_l0p13_f2``
     - 8.83 x 9.595
     - 84.724
   * - ``dpair_p_w0p15_l0p13_f8``
     - 24.51 x 10.015
     - 245.47
   * - ``dpair_n_w10_l2_f8``
     - 56.05 x 19.37
     - 1085.7
   * - ``dpair_p_w10_l0p5_f2``
     - 11.73 x 19.79
     - 232.14
   * - ``dpair_n_w1_l0p5_f6``
     - 22.93 x 10.37
     - 237.78
   * - ``dpair_p_w2_l2_f6``
     - 44.97 x 11.79
     - 530.2
   * - ``dpair_n_w0p15_l2_f4``
     - 32.41 x 9.595
     - 310.97
   * - ``dpair_p_w10_l0p13_f4``
     - 14.15 x 19.79
     - 280.03
   * - ``dpair_n_w0p15_l0p13_f4_r2``
     - 16.43 x 17.83
     - 292.95
   * - ``dpair_p_w1_l0p5_f8_r2``
     - 24.83 x 19.8
     - 491.63
   * - ``dpair_n_w10_l2_f8_r2``
     - 39.41 x 37.38
     - 1473.1

.. figure:: pictures/diffpair.png
   :alt: layout of dpair_n_w5_l1_f8

   The canonical pair ``dpair_n_w5_l1_f8``, eight 5 um fingers per side in
   one row between two dummies. The drain and source tracks lie above the
   row and the gate tracks below it, all inside the ptap ring.

The canonical pair is the OTA's input pair, 40 um2 of gate per side at
L = 1 um. Its benches run it at the OTA's operating point: inputs at 0.6 V,
a 35 uA tail, and drains at 0.58 V, where the OTA's NMOS cascodes hold them.
The source then sits at 0.313 V at tt. The pair bench finds the input at
which the drain currents are equal (``pair_offset``). The caps bench
compares the two sides' drain and gate capacitance, as totals and as their
coupling to S (``pair_side_balance``).

.. list-table:: Rows on ``dpair_n_w5_l1_f8``, ``signoff run signoff/primitives.toml -j 4`` at 6f3a5f6
   :header-rows: 1
   :widths: 28 22 16 22 12

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``pair_offset``
     - -0.5 to 0.5 mV
     - -0.0011274 mV
     - ss_hot
     - met
   * - ``pair_side_balance`` (own)
     - -2 to 2 %
     - 0.04953 %
     - tt
     - met
   * - ``pair_offset_mc`` (stretch)
     - -3 to 3 mV, 3 sigma
     - 2.4281 mV
     - tt, 3 sigma of 30 samples
     - met

LVS matches 18 devices and 6 ports, and extraction adds 68.86 fF and 227
resistors of wiring. The 30 samples give a mean of 0.098 mV and a sigma of
0.777 mV. The size is the smallest of the candidates that reached 2.85 mV or
less at 3 sigma (see the README, section Differential pair, for the study).
Note that a sigma from 30 samples scatters by about 13 %, and scaling the
16 um2 pair's figure by the square root of the area would give 2.8 mV, so
``dpair_n_w6_l1_f8`` (48 um2) is the next size if the OTA needs more
margin.

Current mirror
--------------

``dhara/cells/mirror.py`` draws a current mirror whose outputs carry
whole-number multiples of the input current. Its unit fingers are
interdigitated in one mirror-symmetric row with a dummy at each end, inside a
guard ring on B (see the README, section Current mirror).

.. list-table:: ``MirrorParams``
   :header-rows: 1
   :widths: 15 40 45

   * - Parameter
     - Meaning
     - Limit
   * - ``type``
     - ``n`` or ``p``
     - ``n`` or ``p``
   * - ``w``
     - unit finger width, um
     - at least 0.15, on the 10 nm grid
   * - ``l``
     - gate length, um
     - at least 0.13, on the 10 nm grid
   * - ``ratios``
     - unit count of the input, then of each output, for example ``(1, 4)``
     - at least two counts, each a whole number of at least 1, and at most
       64 units in the row after doubling
   * - ``kit``
     - PDK
     - ``ihp-sg13g2`` only

Where more than one count is odd, every count is doubled, so 3:5 is drawn as
6:10 and counts against the 64 units as 16. As for the pair, ``w`` and ``l``
have no upper limit.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - IN
     - input, the drain of the input branch and every gate
   * - OUT1 to OUTn
     - drains of the output branches, in the order of ``ratios``
   * - S
     - common source
   * - B
     - bulk, the guard ring and the dummies

.. list-table:: Grid cells, ``python -m dhara.build`` and ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``mirror_n_w2_l1_1to4``
     - 18.52 x 9.87
     - 182.79
   * - ``mirror_n_w2_l1_1to1``
     - 16.49 x 9.87
     - 162.76
   * - ``mirror_p_w2_l1_1to1``
     - 16.91 x 10.29
     - 174
   * - ``mirror_n_w0p15_l0p13_2to3``
     - 12.85 x 8.095
     - 104.02
   * - ``mirror_p_w10_l2_1to1to1``
     - 28.97 x 19.04
     - 551.59
   * - ``mirror_n_w10_l0p13_1to1to1``
     - 13.59 x 18.62
     - 253.05
   * - ``mirror_p_w0p15_l2_1to4``
     - 26.36 x 8.515
     - 224.46
   * - ``mirror_n_w1_l0p5_3to5``
     - 31.85 x 8.87
     - 282.51
   * - ``mirror_p_w4_l0p5_2to3``
     - 15.44 x 12.29
     - 189.76
   * - ``mirror_n_w0p5_l2_1to2to8``
     - 43.7 x 9.12
     - 398.54

.. figure:: pictures/mirror.png
   :alt: layout of mirror_n_w2_l1_1to4

   The canonical mirror ``mirror_n_w2_l1_1to4``. The Metal3 risers at both
   ends join the IN drain track to the IN gate track, which makes the input
   a diode.

The mirror bench feeds 10 uA into IN, holds OUT1 at the voltage of IN and
compares the OUT1 current with four times the input.

.. list-table:: Rows on ``mirror_n_w2_l1_1to4``, ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1
   :widths: 28 22 16 22 12

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``mirror_ratio_error``
     - -0.5 to 0.5 %
     - -0.0066171 %
     - ff_cold
     - met

LVS matches 7 devices and 4 ports, and extraction adds 21.58 fF and 90
resistors of wiring.

Guard ring
----------

``dhara/cells/guardring.py`` draws a closed tap ring of Activ and Metal1 with
contacts along all four sides. The pair, the mirror and the switch draw the
same ring around their devices as their bulk tie. The standalone cells on the
grid carry the kit's ptap1 or ntap1 marker and device, so that the ring can
be judged on its own (see the README, section Guard ring).

.. list-table:: ``GuardRingParams``
   :header-rows: 1
   :widths: 15 40 45

   * - Parameter
     - Meaning
     - Limit
   * - ``type``
     - ``p``, a ptap ring on the substrate, or ``n``, an ntap ring in NWell
     - ``p`` or ``n``
   * - ``width``, ``height``
     - inner box, um
     - at least 0.6, on the 10 nm grid
   * - ``ring``
     - ring width, um
     - at least 0.3, on the 10 nm grid
   * - ``kit``
     - PDK
     - ``ihp-sg13g2`` only

The 0.3 um ring takes one contact with its enclosure, and the 0.6 um box
leaves the p ring's pSD hole the 0.25 um2 of rule pSD.l. The n ring is held
to the same box limit. There is no upper limit. The NWell of an n ring
reaches 0.24 um beyond the ring and the pSD of a p ring 0.03 um, which is why
the sizes below exceed the inner box plus twice the ring.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - B
     - the ring, the only port

.. list-table:: Grid cells, ``python -m dhara.build`` and ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``gring_p_w5_h5_r0p5``
     - 6.06 x 6.06
     - 36.724
   * - ``gring_p_w0p6_h0p6_r0p3``
     - 1.26 x 1.26
     - 1.5876
   * - ``gring_n_w2_h2_r0p3``
     - 3.08 x 3.08
     - 9.4864
   * - ``gring_n_w20_h4_r1``
     - 22.48 x 6.48
     - 145.67
   * - ``gring_p_w40_h30_r2``
     - 44.06 x 34.06
     - 1500.7

.. figure:: pictures/guardring.png
   :alt: layout of gring_p_w5_h5_r0p5

   ``gring_p_w5_h5_r0p5``, a 0.5 um ptap ring around a 5 um square box.

No bench measures a ring, so there is no row. DRC and extraction pass on all
five cells, and LVS is open on all five for the reason given under Open
items. Our rings check stands in for LVS. It proves that each ring is one
closed loop of tap and Metal1 on B, wholly under its marker, and reports how
far the farthest part of the tap lies from a contact.

.. list-table:: Standalone rings, ``signoff run signoff/primitives.toml -j 2`` and ``python -m dhara.checks.rings`` at 5f87d0b
   :header-rows: 1
   :widths: 30 10 12 18 30

   * - Cell
     - DRC
     - LVS
     - Wiring (fF)
     - Rings check, farthest tap from a contact (um)
   * - ``gring_p_w5_h5_r0p5``
     - pass
     - open
     - 0
     - pass, 0.293
   * - ``gring_p_w0p6_h0p6_r0p3``
     - pass
     - open
     - 0
     - pass, 0.195
   * - ``gring_n_w2_h2_r0p3``
     - pass
     - open
     - 0.368
     - pass, 0.178
   * - ``gring_n_w20_h4_r1``
     - pass
     - open
     - 2.017
     - pass, 0.334
   * - ``gring_p_w40_h30_r2``
     - pass
     - open
     - 0
     - pass, 0.322

Switch
------

``dhara/cells/switch.py`` draws a CMOS transmission gate, optionally with
half-size dummies on both terminals that take up the channel charge when the
switch opens. The NMOS row sits in a ptap ring on VSS and the PMOS row above
it in an ntap ring on VDD (see the README, section Switch).

.. list-table:: ``SwitchParams``
   :header-rows: 1
   :widths: 15 40 45

   * - Parameter
     - Meaning
     - Limit
   * - ``wn``, ``wp``
     - NMOS and PMOS width, um
     - at least 0.3, on the 10 nm grid, and split into an even number of up
       to 64 equal fingers of 0.15 to 5 um on the 10 nm grid, so at most
       320 um
   * - ``l``
     - gate length, um
     - at least 0.13, on the 10 nm grid
   * - ``dummies``
     - half-size dummies on A and B
     - ``true`` or ``false``, and nothing else
   * - ``kit``
     - PDK
     - ``ihp-sg13g2`` only

Each width is split into the fewest even number of fingers that meets the
limit, so 36 um becomes 8 fingers of 4.5 um. A width that does not split is
refused with the nearest buildable widths (1.89 um gives 1.88 and 1.90 um).
Without dummies the name ends in ``_nodummy``.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - A, B
     - switched terminals
   * - CK
     - NMOS gates and PMOS dummy gates, high closes the switch
   * - CKB
     - PMOS gates and NMOS dummy gates
   * - VDD
     - the ntap ring and the PMOS bulk
   * - VSS
     - the ptap ring and the NMOS bulk

.. list-table:: Grid cells, ``python -m dhara.build`` and ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``switch_wn36_wp72_l0p13``
     - 43.3 x 22.49
     - 973.82
   * - ``switch_wn0p3_wp0p3_l0p13``
     - 11.06 x 13.94
     - 154.18
   * - ``switch_wn2_wp5_l1``
     - 14.3 x 16.99
     - 242.96
   * - ``switch_wn6_wp12_l0p13``
     - 15.46 x 19.49
     - 301.32
   * - ``switch_wn6_wp12_l0p5``
     - 18.42 x 19.49
     - 359.01
   * - ``switch_wn12_wp5_l0p13``
     - 15.46 x 18.99
     - 293.59
   * - ``switch_wn36_wp72_l0p13_nodummy``
     - 24.74 x 22.49
     - 556.4
   * - ``switch_wn12_wp24_l0p13_nodummy``
     - 13.14 x 20.49
     - 269.24
   * - ``switch_wn0p3_wp0p3_l0p13_nodummy``
     - 8.62 x 13.94
     - 120.16
   * - ``switch_wn2_wp5_l1_nodummy``
     - 10.24 x 16.99
     - 173.98

.. figure:: pictures/switch.png
   :alt: layout of switch_wn36_wp72_l0p13

   The canonical switch ``switch_wn36_wp72_l0p13``, with the NMOS row below
   and the wider PMOS row above. The Metal3 risers between the rows join
   their A and B tracks.

The switch bench measures the on-resistance with B 1 mV above A, the worst
over inputs from 0.2 to 1.0 V, and the pedestal left on 0.5 pF when the
switch opens with simultaneous 30 ps edges on CK and CKB.

.. list-table:: Rows on ``switch_wn36_wp72_l0p13``, ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1
   :widths: 28 22 16 22 12

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``switch_ron``
     - at most 1000 Ohm
     - 143.71 Ohm
     - ss_hot
     - met
   * - ``switch_pedestal``
     - -1 to 1 mV
     - 0.81733 mV
     - ff_cold
     - met

LVS matches 48 devices and 6 ports, and extraction adds 109.2 fF and 514
resistors of wiring. Note that the pedestal row holds only at the bench's
edges. With 100 ps edges, or with 5 ps of skew between CK and CKB, the
pedestal exceeds 1 mV, as the README's tables show.

Capacitor array
---------------

``dhara/cells/caparray.py`` draws a common-centroid array of ``cap_cmim``
units for a set of capacitor ratios, with a ring of dummy units around it.
Every column holds one group, and an isolated group's columns have dummy
columns on both sides (see the README, section Capacitor array).

.. list-table:: ``CapArrayParams``
   :header-rows: 1
   :widths: 15 40 45

   * - Parameter
     - Meaning
     - Limit
   * - ``counts``
     - units of each group, for example ``(8, 16, 8)``
     - 1 to 8 groups, each a whole number of at least 1, and at most 256
       units after doubling
   * - ``unit``
     - capacitance of one unit, fF
     - 14 to 1200
   * - ``isolate``
     - groups that must have only dummies beside them
     - distinct group numbers from 1 to the number of groups
   * - ``kit``
     - PDK
     - ``ihp-sg13g2`` only

As in the mirror, more than one odd count doubles every count. When groups
are isolated, a group left with an odd number of columns must be isolated as
well, so 1:2 with group 2 isolated is refused while 1:2 with group 1
isolated is built. A 14 fF unit is the smallest plate whose TopMetal1 takes
a TopVia2, and a 1200 fF unit keeps the Metal5 plate under the 30 um slit
limit. The unit's side is rounded to 10 nm, so 62.5 fF is drawn as a
6.40 um square of 62.46 fF.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Meaning
   * - T1, T2, ...
     - top plate (MIM and TopMetal1) of each group, in the order of
       ``counts``
   * - B1, B2, ...
     - bottom plate (Metal5) of each group
   * - D
     - the dummy units, top and bottom plates tied

.. list-table:: Grid cells, ``python -m dhara.build`` and ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``caps_u62p5_8to16to8_i1``
     - 115.6 x 74
     - 8554.4
   * - ``caps_u62p5_8to16to8``
     - 97.6 x 74
     - 7222.4
   * - ``caps_u62p5_1to1``
     - 61.6 x 39
     - 2402.4
   * - ``caps_u62p5_1to2``
     - 43.6 x 39
     - 1700.4
   * - ``caps_u30_3to5``
     - 131.98 x 33.06
     - 4363.3
   * - ``caps_u100_4``
     - 52.15 x 46.84
     - 2442.7
   * - ``caps_u14_1``
     - 15.4 x 20.8
     - 320.32
   * - ``caps_u1200_1to1``
     - 214.41 x 104.49
     - 22404

.. figure:: pictures/caparray.png
   :alt: layout of caps_u62p5_8to16to8_i1

   The canonical array ``caps_u62p5_8to16to8_i1``, C1:C2:C3 = 8:16:8 units
   of 62.5 fF with C1 isolated. The columns read C2 C3 C2 D C1 D C1 D C2 C3
   C2 inside the dummy ring, with the top-plate buses above and the
   bottom-plate buses below.

The caps bench drives B1 and then B2 and reads C1 and C2 from the top
plates, and it drives T1 on its own to read C1's couplings to the plates
that sit at the virtual ground or at the output in the integrator.

.. list-table:: Rows on ``caps_u62p5_8to16to8_i1``, ``signoff run signoff/primitives.toml -j 2`` at 5f87d0b
   :header-rows: 1
   :widths: 28 22 16 22 12

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``cap_ratio_error``
     - -0.1 to 0.1 %
     - 3.7748e-13 %
     - ff_cold
     - met
   * - ``cap_ratio_budget`` (stretch)
     - -0.02 to 0.02 %
     - 3.7748e-13 %
     - ff_cold
     - met
   * - ``cap_ratio_mc`` (stretch)
     - -0.25 to 0.25 %, 3 sigma
     - -0.17439 %
     - tt, 3 sigma of 30 samples
     - met
   * - ``cap_c1_hand`` (own)
     - -5 to 5 %
     - 1.6782 %
     - ff_cold
     - met
   * - ``cap_c1_coupling`` (own)
     - at most 0.1 fF
     - 1.6266e-14 fF
     - ss_hot
     - met

LVS matches 78 devices and 7 ports, and extraction adds 277.4 fF and 376
resistors of wiring. The ratio error and the coupling are numerical residue.
Every column's own wiring is the same, so the ratio is exact, and no
capacitor of the extracted array joins B1 to T2 or T3, or T1 to B2 or B3. ``cap_c1_hand`` compares C1
with the kit's area and perimeter capacitance of the drawn units, so a factor
of 2 in the bench or the extraction would show.

Sign-off run
------------

The run at 0f753dc ended with this verdict line:

.. code-block:: text

   SIGNOFF OPEN primitives (not signed off): 5 passed; open: lvs; not applicable: lef, rebuilt, goals

.. list-table:: Checks, ``signoff run signoff/primitives.toml -j 2`` at 0f753dc
   :header-rows: 1
   :widths: 15 20 65

   * - Check
     - Result
     - Items
   * - lock
     - pass
     - 3 of 3
   * - drc
     - pass
     - 47 of 47, without density rules (no cell is marked for them) and
       without antenna rules
   * - lvs
     - open
     - 42 of 47 pass, the five standalone rings are open
   * - pex
     - pass
     - 47 of 47
   * - spec
     - pass
     - 9 of 9, the eight binding and own rows and the corners, with the three
       stretch rows given as notes
   * - faults
     - pass
     - 13 of 13 planted faults caught
   * - lef, rebuilt, goals
     - not applicable
     - no LEF, no rebuilt view and no goal is configured

OPEN means that everything that failed is listed in ``signoff/pending``, so
the primitives are not signed off yet. Only ``SIGNOFF PASS`` is.

Crossings
---------

The specification's ranges are 1.08 to 1.32 V and -40 to 125 C, while
every sign-off corner runs at 1.2 V. Each primitive bench was therefore run
once outside CI at the five crossing corners of
``benches/crossings/corners.toml``. ``benches/crossings/primitives.toml``
includes ``signoff/primitives.toml`` and those corners, and every bench
(pair, pair_caps, mirror, switch, switch_caps and caps) ran at every
crossing as

.. code-block:: text

   signoff sim benches/crossings/primitives.toml BENCH --corner CORNER -j 2

with signoff 1.6c at commit e73c7b9, with ``benches/crossings/`` not yet
committed. ``make crossings`` runs the same loop, and at 7e95818 it gave the
same figures to every printed digit. The cells are those that ``python -m dhara.build`` draws at that
commit. ``signoff sim`` extracts each cell that a bench instantiates from
its GDS with Magic, with wire resistance and capacitance as
``parasitics = "rc"`` asks, compares it with its schematic in netgen and
simulates the extracted netlist. The figures are therefore taken on the same
netlists as the rows, and all 41 extractions matched their schematics.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - ss_cold_low
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.2
     - 125
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.2
     - -40
     - wcs

.. list-table:: Rows at the crossings, ``signoff sim benches/crossings/primitives.toml BENCH --corner CORNER -j 2`` at e73c7b9
   :header-rows: 1
   :widths: 24 14 12 12 12 12 12

   * - Row
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_hot_bcs
     - ff_cold_wcs
   * - ``pair_offset`` (uV)
     - -500 to 500
     - -1.064
     - -1.144
     - -1.065
     - -1.127
     - -1.065
   * - ``pair_offset_mc`` (stretch, mV at 3 sigma of 30 samples)
     - -3 to 3
     - 2.439
     - 2.414
     - 2.437
     - 2.415
     - 2.437
   * - ``pair_side_balance`` (own, %)
     - -2 to 2
     - 0.086
     - 0.037
     - 0.047
     - 0.046
     - 0.047
   * - ``mirror_ratio_error`` (%)
     - -0.5 to 0.5
     - -0.0062
     - -0.0047
     - -0.0066
     - -0.0041
     - -0.0066
   * - ``switch_ron`` (Ohm)
     - at most 1000
     - 2052, missed
     - 79.7
     - 59.5
     - 143.7
     - 89.0
   * - ``ron_vcm_ohm``, the same at 0.6 V (Ohm)
     - at most 1000 at -40 C and 1.08 V (own)
     - 928.4
     - 79.4
     - 52.6
     - 138.9
     - 87.6
   * - ``switch_pedestal`` (mV)
     - -1 to 1
     - +0.27
     - +0.63
     - +1.22, missed
     - +0.60
     - +0.82
   * - ``cap_ratio_error`` and ``cap_ratio_budget`` (stretch) (%)
     - -0.1 to 0.1 and -0.02 to 0.02
     - 3.3e-13
     - 3.3e-13
     - 3.8e-13
     - 3.3e-13
     - 3.3e-13
   * - ``cap_ratio_mc`` (stretch, % at 3 sigma of 30 samples)
     - -0.25 to 0.25
     - -0.175
     - -0.174
     - -0.174
     - -0.174
     - -0.175
   * - ``cap_c1_hand`` (own, %)
     - -5 to 5
     - 1.373
     - 1.739
     - 1.678
     - 1.739
     - 1.373
   * - ``cap_c1_coupling`` (own, fF)
     - at most 0.1
     - 1.6e-14
     - 1.1e-14
     - 1.1e-14
     - 1.1e-14
     - 1.6e-14

Two binding rows are missed, each at one crossing. ``switch_ron`` reads
2052 Ohm at ss_cold_low against its 1000 Ohm, and ``switch_pedestal`` reads
+1.22 mV at ff_cold_high against its 1 mV. Every other row, the stretch rows
included, is met at every crossing.

Some crossings test less than their names suggest. The pair and mirror
benches hold every terminal with ideal sources, so VDD does not reach the
devices there, and ff_cold_high gives the figures of ff_cold_wcs to every
printed digit. Magic's wiring parasitics are the same at every corner, so
the R and C corners move only the MIM capacitors, and ss_hot_bcs gives the
figures of ss_hot on every bench but caps. The pair_caps bench holds S at
0.313 V, its level at tt. At ss_cold_low the pair is then barely on, which is
why G1 falls to 109.9 fF against 286.4 fF at ff_hot_low, and the balance
still holds within 0.09 %.

No row reads the switch_caps bench. Its figures, in fF, stay within 8 % of
the tt figures that the OTA's sizing uses (193.8 fF on and 107.4 fF off
without dummies).

.. list-table:: ``switch_caps`` at the crossings, same runs
   :header-rows: 1

   * - Corner
     - On, dummies
     - Off, dummies
     - On, no dummies
     - Off, no dummies
     - On, 12/24 um
     - Off, 12/24 um
   * - ss_cold_low
     - 338.2
     - 204.9
     - 179.5
     - 109.9
     - 61.0
     - 37.7
   * - ff_hot_low
     - 349.6
     - 210.6
     - 195.3
     - 107.7
     - 66.2
     - 36.9
   * - ff_cold_high
     - 341.9
     - 206.8
     - 195.5
     - 103.8
     - 66.3
     - 35.6
   * - ss_hot_bcs
     - 356.2
     - 213.9
     - 196.0
     - 110.7
     - 66.4
     - 37.9
   * - ff_cold_wcs
     - 343.5
     - 207.5
     - 194.9
     - 104.8
     - 66.1
     - 36.0

Switch on-resistance at ss, -40 C and 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At this crossing the canonical switch has a narrow dead band just below VCM,
where the NMOS has nearly turned off and the PMOS has not yet turned on. The
curve below was read with ngspice from the header of the deck that
``signoff sim`` wrote for ss_cold_low and the extracted cells of the same
run, with the bench's 1 mV sweep and 10 mV steps. The 12/24 um switch
without dummies, ``switch_wn12_wp24_l0p13_nodummy``, is the size that the
OTA's sizing places at VCM in phase I.

.. list-table:: On-resistance at ss_cold_low (Ohm)
   :header-rows: 1

   * - Input (V)
     - 0.2
     - 0.4
     - 0.5
     - 0.55
     - 0.59
     - 0.6
     - 0.65
     - 0.7
     - 1.0
   * - ``switch_wn36_wp72_l0p13``
     - 42
     - 160
     - 796
     - 2052
     - 1167
     - 928
     - 360
     - 195
     - 49
   * - ``switch_wn12_wp24_l0p13_nodummy``
     - 130
     - 533
     - 2947
     - 7194
     - 3590
     - 2835
     - 1101
     - 605
     - 166

The row asks for 1 kOhm over the whole input range. What the integrator needs
at this crossing is less. In phase P the switches in series with C1 and C3
sit at VCM and must be at most 1 kOhm there to settle in the window
(finding DR11), and the canonical switch gives 928 Ohm. In phase I C1 charges
to VIN through the switch on VIN and the switch to VCM, and ten time
constants in 46 ns allow 9.2 kOhm in that path with C1 at 0.5 pF, or 8.3 kOhm
with the 556 fF that the caps bench reads at wcs. With the canonical switch
on VIN the path holds at most 2052 + 2835 = 4.9 kOhm. With a 12/24 um switch
on VIN as well it would hold up to 7194 + 2835 = 10.0 kOhm, past the limit for
inputs near 0.55 V, so the 12/24 um size would not do on VIN.

Note that the 0.6 V figure sits on a steep part of the curve. It reaches
1 kOhm about 3 mV below 0.6 V, so at this crossing the phase-P switches
depend on VCM being generated to within a few mV.

A switch that meets the row over the whole range at this crossing must be
more than twice as wide, because the peak falls about as 1/W. We drew
80/160 um (16 NMOS and 32 PMOS fingers of 5 um) with the switch generator,
with and without dummies, into a scratch folder, where DRC and LVS pass, and
ran copies of the switch and switch_caps benches on its extracted cells with
``signoff sim``. A 72/144 um switch, drawn and run in the same way, gives
1026 Ohm and still misses. The
capacitance at the virtual ground follows from the OTA's sizing
(``dhara/ota/sizing.py`` at e73c7b9) with the large size's figures replaced
by the 80/160 um ones, K = Cf / (Cf + Cs + Cm) in each mode. The wiring at
the virtual ground is kept at the sizing's 0.1 pF, although the larger cell
would add some.

.. list-table:: Canonical switch against one that meets ``switch_ron`` at ss_cold_low
   :header-rows: 1
   :widths: 46 27 27

   * - Quantity
     - 36/72 um
     - 80/160 um
   * - Worst on-resistance over 0.2 to 1.0 V at ss_cold_low (Ohm)
     - 2052
     - 881.7
   * - On-resistance at 0.6 V at ss_cold_low (Ohm)
     - 928.4
     - 417.2
   * - Size with dummies (um) and area (um2)
     - 43.3 x 22.49, 973.8
     - 80.42 x 23.49, 1889.1
   * - On and off capacitance without dummies at tt (fF)
     - 193.8 and 107.4
     - 427.9 and 235.9
   * - Cm in phase P with DAMP low and high, and in phase I (fF)
     - 608.7, 731.9 and 485.5
     - 971.4, 1200.3 and 742.6
   * - K in the same modes
     - 0.474, 0.549 and 0.673
     - 0.405, 0.469 and 0.574
   * - DC gain and unity-gain frequency that settling asks
     - 72.50 dB, 63.78 MHz
     - 73.88 dB, 74.27 MHz
   * - Largest CLef (pF)
     - 1.944
     - 2.299
   * - Tail and second-stage current from the sizing (uA)
     - 35 and 130
     - 50 and 180
   * - ``switch_pedestal`` at tt, ss_hot and ff_cold (mV)
     - +0.68, +0.60 and +0.82
     - +1.47, +1.23 and +1.83

The capacitances grow with the width to within 1 % (2.21 and 2.20 times for
2.22 times the width). The larger switch would add 0.36 pF to Cm in phase P
and cost the OTA 65 uA more (at the sizing of e73c7b9). The OTA now draws
186 to 190 uA with its level shift (``doc/ota.rst``), so that would pass the
250 uA of ``supply_current``. It would also double the
gate load on the clock drivers (finding L10) and miss ``switch_pedestal`` at
all three sign-off corners. The 36/72 um switch meets what the integrator
needs at this crossing, so we keep it and hold its 0.6 V figure with an own
row instead.

The own row ``switch_ron_vcm_cold_low`` in ``signoff/primitives.toml`` holds
``ron_vcm_ohm`` to 1 kOhm with ``at = {temp = -40, vdd = 1.08}``. The
``at`` applies at every corner, so at ss_hot the row runs exactly at
ss_cold_low. ``signoff sim signoff/primitives.toml switch -j 2`` (at e73c7b9
with the row added) gives 291.0, 928.4 and 141.5 Ohm at tt, ss_hot and
ff_cold, so the row is met. ``switch_ron`` itself stays met at its own
corners and missed at this crossing.

Switch pedestal at ff, -40 C and 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pedestal is largest at an input of 0.2 V, where only the NMOS conducts.
The bench swings the clocks over the full supply, so the NMOS's channel
charge, and with it the part that the half-size dummies take up in excess,
grows with VDD. At ff and -40 C the pedestal at 0.2 V rises from +0.82 mV at
1.2 V (ff_cold_wcs) to +1.22 mV at 1.32 V, and it is +0.81 mV at 0.3 V and
+0.17 mV at 0.6 V. This is not a bench fault, because the bench applies the
row's condition, simultaneous 30 ps edges of the full supply, at 1.32 V. In
the integrator the switches at the virtual ground open first at VCM, where
the crossing gives a fixed offset of 0.17 mV. Any mend changes the switch or
its clocking and has not been made.

Both misses are kept as own rows in ``signoff/primitives.toml``, each the
binding row's figure and limit at its crossing: ``switch_ron_cold_low``
(``switch.ron_ohm`` at most 1 kOhm with ``at = {temp = -40, vdd = 1.08}``)
and ``switch_pedestal_cold_high`` (``switch.pedestal_mv`` within 1 mV with
``at = {temp = -40, vdd = 1.32}``). They run in every sign-off and stand on
``signoff/pending`` with their figures, 2052 Ohm at ss_hot and 1.215 mV at
ff_cold.

Open items
----------

LVS of the five standalone rings (``primitives:lvs:gring_*``) is pending with
a ``tool:`` reason. signoff's lvs refuses a schematic that holds no device,
and it treats the kit's ptap1 and ntap1 as wires, so a ring whose schematic
holds only its tap device is refused with "the schematic holds no device".
The kit's KLayout LVS deck, run once outside the flow on the cells of
bcc95bd, matched all five rings with the schematic's tap device (see the
README, section Results), and the
rings check judges the ring and its marker in every run of ``make test``.
The same ring without a marker is compared by LVS as the bulk tie of every
pair, mirror and switch.

Because of these five rows, ``signoff run signoff/primitives.toml --release``
ends ``SIGNOFF FAIL`` on lvs alone (run at 95de698), and the primitives are
not released. The latch-up and wide-metal spacing checks of ``make test``
pass on all 47 grid cells (see the README, sections Latch-up check and
Wide-metal spacing check).
