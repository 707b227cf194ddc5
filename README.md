# dhara-cells

dhara-cells is a library of analog layout primitives for the IHP SG13G2 process, with a Miller-compensated two-stage OTA and a parasitic-insensitive switched-capacitor integrator built from them. Every cell is generated from Python. Hdl21 with ihp-hdl21 writes the schematic netlist and klayout.db draws the layout with the kit's SG13_dev PCells, both from one parameter set and under one cell name, so LVS compares like with like.

So far the library holds the common-centroid differential pair, the interdigitated current mirror and the guard ring that each of them is drawn in. The OTA and the integrator are not built yet, and `signoff/pending` lists every row, cell, study, view and fault that is still open.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make        # venv, every netlist and layout, sign-off of the integrator, its datasheet
make test   # venv, build, pytest, the centroid and rings checks, the three sign-off runs, the pending script, then signoff/pending
```

The machine must provide:

| Tool | Use |
|---|---|
| IHP SG13G2 under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | devices, PCells, models, DRC deck, Magic and netgen set-up |
| `signoff` | the project's sign-off command (DRC, LVS, extraction, benches on the extracted netlists) |
| `python3.11` | the project's virtual environment `.venv` |
| ngspice, Magic, netgen, KLayout | called by `signoff` |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`, and `make test` accepts it. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails `make test` and CI.

The venv holds these pinned packages (`requirements.txt`). None differs from the statement of work.

| Package | Version |
|---|---|
| hdl21 | 7.0.0 |
| ihp-hdl21 | 7.0.0 |
| klayout | 0.30.14 |
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| sympy | 1.14.0 |
| jinja2 | 3.1.6 |
| psutil | 7.2.2 |
| pytest | 9.2.0 |

No cell uses a Jinja2 netlist yet. Every schematic so far comes from Hdl21.

## Differential pair

`dhara/cells/diffpair.py` builds the pair from `DiffPairParams`: type `n` or `p`, finger width `w` and length `l` in um, `fingers` per side and `rows` (1 or 2). The cell name carries the sizes, for example `dpair_n_w4_l1_f4`, with `p` in place of a decimal point and `_r2` for two rows (`dpair_p_w1_l0p5_f8_r2`).

| Port | Description |
|---|---|
| D1, D2 | drains of sides A and B |
| G1, G2 | gates of sides A and B |
| S | common source |
| B | bulk: the guard ring (a ptap ring around an NMOS pair, an ntap ring in NWell around a PMOS pair) and the dummies |

Each finger is a single-gate `nmos` or `pmos` PCell on its own diffusion. A row reads dummy, ABBA repeated, dummy, and every second device is mirrored, so the row is mirror-symmetric about its centre and both sides share one centroid. With two rows the lower row is flipped about a line just under the gate tracks, so the rows face each other at their gates, and A and B are swapped in it, so the centroid also holds across the rows.

Drains and sources leave upwards on Metal1 to the Metal2 tracks S, D1, D2, S and B, counted from the devices. Every column runs to the same height, so D1 and D2 cross the same tracks, and the two S tracks give each drain track the same neighbours. The gates leave downwards through poly contacts to the tracks B, G1 and G2, where the B track does the same for the gates. The dummies have every terminal on B. With two rows, Metal3 risers at both ends join each net's tracks of the two rows. The whole pair, risers included, sits inside its guard ring, 0.5 um wide and 0.4 um clear of everything inside. Every B track runs out over the ring's left and right sides and drops onto its Metal1 through Via1, so the ring is the only bulk tie of the cell.

Fingers per side must be even (a multiple of 4 for two rows), finger width at least 0.15 um and length at least 0.13 um. Both sizes must lie on a 10 nm grid, because the PCell leaves the contacts out of a narrow finger that is off it. A bad parameter raises `ParameterError`, naming the parameter and its limit, before any file is written.

The sizes that are built and signed off, of every primitive, are listed in `tests/cases/primitives.toml`. `signoff/primitives.toml` lists the same cells, and a test keeps the two equal. For the pair the grid covers both types, one and two rows, lengths of 0.13, 0.5, 1 and 2 um, finger widths from 0.15 to 10 um and 2 to 8 fingers per side.

The canonical pair is `dpair_n_w4_l1_f4`, a provisional size until the OTA fixes its input pair. Its bench `benches/primitives/pair.sp` holds both drains at 0.8 V, sinks 20 uA from the source, sweeps the differential input around 0.6 V and prints, as `offset_mv`, the input at which the two drain currents are equal. The sign is that of G1 against G2.

## Current mirror

`dhara/cells/mirror.py` builds the mirror from `MirrorParams`: type `n` or `p`, finger width `w` and length `l` in um, and `ratios`, the unit count of the input followed by one count per output. `(1, 4)` is a 1:4 mirror and `(1, 1, 1)` a mirror with two outputs equal to the input. The name carries the ratio, as in `mirror_n_w2_l1_1to4` and `mirror_p_w10_l2_1to1to1`.

| Port | Description |
|---|---|
| IN | input, the drain of the input branch and every gate |
| OUT1 to OUTn | drains of the output branches, in the order of `ratios` |
| S | common source |
| B | bulk: the guard ring and the dummies |

Every unit is one finger of `w` by `l`, drawn as in the pair, in one row with a dummy at each end. The row is mirror-symmetric about its centre. Each half takes half of every branch's units, spread so that each branch's share grows evenly along the half, and a branch with an odd count puts one unit in the middle. A symmetric row allows at most one odd count, so where more than one branch is odd every count is doubled (1:1 is drawn as 2:2, or OUT1 IN IN OUT1, and 3:5 as 6:10). The ratio stays, but each branch then has twice the width, and the schematic holds the same doubled devices.

The drain tracks above the row are S, IN, OUT1 to OUTn, S and B, and the gate tracks below are B and IN. Metal3 risers at both ends of the row join the IN drain track to the IN gate track, which makes the input a diode. The mirror sits in its guard ring in the same way as the pair. The mirror's centroid check groups the devices by the drain pin, so every branch must share the centroid of the row.

The ratio list must hold the input and at least one output, each a whole number of at least 1, and no more than 64 units in all. The size limits are those of the pair.

The canonical mirror is `mirror_n_w2_l1_1to4`. Its bench `benches/primitives/mirror.sp` feeds 10 uA into IN, holds OUT1 at the voltage of IN with a voltage-controlled source, and prints `ratio_error_pct`, the OUT1 current against four times the input current, minus 1, in percent. A positive figure means that the output carries too much.

## Guard ring

`dhara/cells/guardring.py` draws a closed ring around an inner box of `width` by `height` um, `ring` um wide. Type `p` is a ptap ring on the substrate (Activ under pSD) and type `n` an ntap ring in NWell, with the NWell over the whole ring and the box inside it, 0.24 um beyond the ring. The ring is Activ and Metal1 of the same shape, with contact arrays along all four sides, and its one port is B. The pair and the mirror call the same drawing function around their contents. The standalone cells are named as in `gring_p_w5_h5_r0p5`.

The ring must be at least 0.3 um wide, so that a contact fits with its enclosure, and the inner box at least 0.6 um on a side. The second limit comes from the p ring, whose pSD stops 0.03 um inside the ring and must leave a hole of at least 0.25 um2 (rule pSD.l).

## Results

From `signoff run signoff/primitives.toml` (signoff 1.6c) in `.ci/run` on a clean clone of commit 9618c1b, on the netlists that Magic extracts with wire resistance and capacitance (`parasitics = "rc"`):

| Item | Result |
|---|---|
| drc, pex | pass on all 28 grid cells: 13 pairs, 10 mirrors and 5 standalone rings |
| lvs | pass on the 13 pairs and 10 mirrors; not run on the 5 standalone rings (see below) |
| wiring of the canonical cells | `dpair_n_w4_l1_f4` 29.3 fF and 137 resistors, `mirror_n_w2_l1_1to4` 21.6 fF and 90 resistors |
| pair_offset (binding, 0.5 mV) | met at tt, ss_hot and ff_cold, from -0.32 to -0.37 uV, worst at ss_hot |
| mirror_ratio_error (binding, 0.5 %) | met at tt, ss_hot and ff_cold: -0.0054, -0.0041 and -0.0066 %, worst at ff_cold |
| pair_offset_mc (stretch, 3 mV at 3 sigma) | missed, 4.64 mV at 3 sigma over 30 samples at tt (mean plus and minus 3 sigma at 4.64 and -4.21 mV, so sigma is 1.48 mV) |
| fault guard_ring_removed | caught: the rings check on the patched copy exits 1 and prints `no closed p ring` |
| centroid check | all 23 pairs and mirrors pass, with every group's centroid offset at 0.0000 um in x and y |
| rings check | all 28 cells pass, each with one closed ring of one hole holding every device of the cell |

signoff's lvs refuses a schematic that holds no device, and a standalone guard ring has none. The five `primitives:lvs:gring_*` items are therefore listed in `signoff/pending` with reasons that start with `tool:`. The rings check stands in for them, proving that each ring is one closed loop of tap and Metal1 on net B. The same ring is also compared by lvs as the bulk tie of every pair and mirror.

The Monte Carlo figure follows from the kit's mismatch on 16 um2 of gate per side. The miss is listed in `signoff/pending` as `stretch:primitives:pair_offset_mc`, and the OTA's input pair will be sized for the row. Until then the row stays on the list that CI prints.

A stretch row gates nothing, and signoff accepts no `NAME:spec:ROW` pending row for one. So `python -m dhara.pending` runs after the three sign-off runs and holds the list to `build/signoff/NAME/report.json`. It fails when a missed stretch row is not listed as `stretch:NAME:ROW`, when a listed one was met, when a listed reason does not give the figure of the last run to three significant digits, and when a stretch row that was not measured has no `unbuilt:` row naming it. The rows that are not measured yet are `cap_ratio_budget` and `cap_ratio_mc` (no capacitor array), `psrr_1mhz`, `noise_1mhz` and `slew_rate` (no OTA), and `snr` and `gain_error` (no integrator).

## Centroid check

`python -m dhara.checks.centroid` reads each built GDS with klayout.db, flattens it and extracts the transistors (the gate is Activ under GatPoly, NMOS outside pSD and PMOS inside it). It follows their nets through Cont, Metal1, Via1, Metal2, Via2 and Metal3 to the pin labels. Each generator declares its groupings. The pair declares two, by the drain (D1, D2) and by the gate (G1, G2), and the mirror one, by the drain (IN and every output). The devices of a grouping are grouped by the pin that the terminal reaches. The check fails when two group centroids are more than the allowed spread apart in x or y (1 dbu for the pair and the mirror), when a group's count differs from the schematic netlist, and when a layout or netlist is missing or cannot be read. The report `build/checks/centroid.txt` gives each group's device count and its centroid offset from the mean of all grouped devices.

## Rings check

`python -m dhara.checks.rings` proves that the guard rings are there. Each generator declares the rings that a cell must hold, from its parameters, as a kind, a net and a device count, so a ring that the layout lacks fails instead of leaving nothing to judge. The pair and the mirror declare one bulk ring around all their devices, dummies included, and a standalone ring declares itself with no device. The check reads each built GDS, flattens it and takes the tap of each kind (ptap is Activ under pSD outside NWell, ntap is Activ in NWell outside pSD, neither under GatPoly). A ring is a polygon of tap and Metal1 together that has exactly one hole, so a cut in the tap or in the Metal1 leaves no ring. Its hole must hold exactly the declared number of gates, and both its tap and its Metal1 must be on the net of the declared label, which fails a ring whose contacts are missing. The report `build/checks/rings.txt` gives each ring's outer and inner box, its holes and the gates inside.

A generator can also declare shields, each a plate on one metal carrying one net that must lie over every shape of a protected net on a lower metal. The check then reports the protected area and the part of it outside the plate, and fails when the plate is missing, when any part is uncovered or when the protected net is not drawn. No primitive has a shield yet, so this half is tested on drawn cases only.

The fault `guard_ring_removed` (`tests/faults/guard_ring_removed.patch`) leaves the ring out of the pair's layout while the bulk tracks stay. signoff applies it to a copy, rebuilds the grid and runs the rings check there, which must fail with `no closed p ring`.

## Met rows

`signoff/met` lists every item that has passed in a sign-off run so far, by its key (for example `primitives:spec:mirror_ratio_error` or `primitives:lvs:mirror_n_w2_l1_1to4`). It is written by `python -m dhara.pending --write-met` from the three `build/signoff/NAME/report.json`, which adds what the last runs met to what the file held. Stretch rows stay out of it, because the pending script handles them. A key once met stays in the file, so that a later miss can't be hidden by listing the row again.

The pending script then fails when a row of `signoff/pending` names a met key, as the key itself, a wildcard that matches it or a `NAME:CHECK` prefix. A test on the committed files holds the same rule. `make test` does not run `--write-met`, so CI never writes the file. It is run after a sign-off run that meets new rows, and the file is committed with the change. Dropping a key means editing the file.

## Tests

`make test` runs pytest, the centroid and rings checks on every grid cell, `signoff run` on `signoff/primitives.toml`, `signoff/ota.toml` and `signoff/integrator.toml`, and `python -m dhara.pending`, and then prints `signoff/pending`. `.ci/run` checks that the tools are present and calls `make test`, which prints the time of each stage.

pytest covers the bad parameters of every generator (each raises `ParameterError` and writes nothing), the device lists of schematic and layout, the mirror's row patterns (symmetric, with every ratio kept and the doubling rule) and the grid against the sign-off configuration. It also runs the pair bench in ngspice on the schematic at tt with side A made 2 percent wider, and compares the offset with the imbalance current over the pair's transconductance from two more runs (-1.34 mV against -1.34 mV), so a wrong sign or a factor of 2 in the bench fails.

The centroid check is tested on small layouts that `tests/cases/centroid/layouts.py` draws without PCells. A group 1 dbu off passes and 2 dbu off fails, a declared spread of 500 dbu passes at 499 and fails at 502, and an offset in y fails. Three groups with unequal offsets in three orders must name the same two extremes, and two groups in both orders must name the offset one. A count that differs from the schematic, a group that no device reaches, a missing, truncated or empty GDS, a wrong cell name, an unreadable netlist and a cell with no grouping each fail. `tests/faults/pair_abab.patch` is applied to a copy of the tree, and the check must then fail on exactly the ten one-row cells, by the device pitch that the clean layout shows (2.03 um on the canonical pair).

pytest also runs the mirror bench on the schematic at tt with the four output devices made 1 percent wider. The ratio error must come out at 1 percent within 20 percent. The kit's effective width is about 0.2 um less than the drawn 2 um, so the test gives 1.117 percent (pytest at 9618c1b), and a wrong sign or a factor of 2 fails. With equal devices the error must be under 0.001 percent.

The rings check is tested on small layouts that `tests/cases/rings/layouts.py` draws without PCells. A clean p ring, a clean n ring, a ring that holds no device and two rings on two nets pass. The ring deleted, a cut in its Activ or in its Metal1, its contacts removed, its label on another net, the ring beside the devices, one gate outside it, a bar across it (two holes), a p ring declared where an n ring is drawn and one ring declared twice each fail. A missing, garbled or empty GDS, a wrong cell, a wrong database unit, a cell with no ring declared, and a missing, garbled or wrong grid file each fail. The shield cases pass a plate over its route and fail the plate removed, the plate 0.1 um short (the uncovered 0.04 um2 is checked to 1 percent), a plate on another net and a protected net that is not drawn. Two shields with unequal uncovered areas, in both orders, each report their own area. `tests/test_guardring.py` does the same on the built canonical pair, whose ring deleted and one tap segment cut must fail while the clean cell passes.

`tests/test_pending.py` runs the pending script on a small project in `tests/cases/pending/`. A missed row that is not listed fails and a listed row that was met fails, each with two stretch rows in both orders. A reason without the last figure, a row not measured and not named by an `unbuilt:` row, a listed row that is no stretch row, a missing, garbled or spec-less report, and a missing `signoff/pending` each fail. A met row added to pending fails as the key, as a wildcard and as a `NAME:CHECK` prefix, and the clean list passes. The writer keeps an old met row that the new report lacks and leaves out stretch rows and failed items, and a missing or garbled report or `signoff/met` line fails.

Stage times of `.ci/run` on a clean clone of commit 9618c1b, with an empty HOME, on 8 cores and pinned to 2 cores (`taskset -c 0,1`):

| Stage | 8 cores, s | 2 cores, s |
|---|---|---|
| venv | 36 | 36 |
| build | 1 | 2 |
| pytest | 7 | 7 |
| checks | 3 | 2 |
| signoff primitives | 19 | 32 |
| signoff ota | 1 | 0 |
| signoff integrator | 1 | 1 |
| total | 69 | 80 |

## Repository

| Path | Contents |
|---|---|
| `dhara/pdk.py` | layers, the rules the generators use, PCell access |
| `dhara/layout/` | drawing helpers: boxes, vias, contacts, labels and pins |
| `dhara/cells/` | one module per primitive, each with `netlist()` and `layout()` |
| `dhara/build.py` | builds the grid into `build/primitives` |
| `dhara/checks/` | our own layout checks: centroid and rings |
| `dhara/pending.py` | holds `signoff/pending` to the stretch rows and to `signoff/met`, and writes `signoff/met` |
| `benches/` | ngspice decks, by design |
| `signoff/` | configurations, the locked limits, `pending` and `met` |
| `tests/cases/` | our own inputs, the test grid among them |
| `tests/faults/` | planted faults, as patches applied to a copy |
| `doc/` | `design_review.rst` |

Built files go to `build/`, which is not committed.
