# dhara-cells

dhara-cells is a library of analog layout primitives for the IHP SG13G2 process, with a Miller-compensated two-stage OTA and a parasitic-insensitive switched-capacitor integrator built from them. Every cell is generated from Python. Hdl21 with ihp-hdl21 writes the schematic netlist and klayout.db draws the layout with the kit's SG13_dev PCells, both from one parameter set and under one cell name, so LVS compares like with like.

So far the library holds the common-centroid differential pair, the interdigitated current mirror, the guard ring that each of them is drawn in, the CMOS switch with half-size dummies and the common-centroid capacitor array. The OTA is sized, laid out from those cells and signed off on its RC-extracted netlist with its open-loop, operating-point, loop-gain, PSRR, noise and slew benches. The integrator's theory is derived in sympy and sizes the OTA. The integrator itself is not built yet, and `signoff/pending` lists every row, cell, study, view and fault that is still open.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make        # venv, every netlist and layout, sign-off of the integrator, its datasheet
make test   # venv, build, pytest, our five layout checks, the three sign-off runs, the pending script, then signoff/pending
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

`python -m dhara.build` reads the grid `tests/cases/primitives.toml` (another with `--grid`) and writes each cell's netlist and GDS under `build/primitives` (`--out`), and then the OTA's netlist beside it, under `build/ota`. An entry that its generator refuses is reported on one line, with the kind, its number among the entries of that kind, its values and the generator's message, and nothing is written for it. The other entries are still built, and the build exits with 1. For example:

```
refused: switch entry 1 {wn = 1.89, wp = 3.0, l = 0.13}: wn: 1.89 um does not split into an even number of up to 64 equal fingers of 0.15 to 5 um on the 10 nm grid; nearest buildable widths 1.88 and 1.90 um
```

A grid that can't be read, or that names a kind with no generator, stops the build on one line before anything is written.

## Differential pair

`dhara/cells/diffpair.py` builds the pair from `DiffPairParams`: type `n` or `p`, finger width `w` and length `l` in um, `fingers` per side and `rows` (1 or 2). The cell name carries the sizes, for example `dpair_n_w4_l1_f4`, with `p` in place of a decimal point and `_r2` for two rows (`dpair_p_w1_l0p5_f8_r2`).

| Port | Description |
|---|---|
| D1, D2 | drains of sides A and B |
| G1, G2 | gates of sides A and B |
| S | common source |
| B | bulk: the guard ring (a ptap ring around an NMOS pair, an ntap ring in NWell around a PMOS pair) and the dummies |

Each finger is a single-gate `nmos` or `pmos` PCell on its own diffusion. A row reads dummy, ABBA repeated, dummy, and every second device is mirrored, so the row is mirror-symmetric about its centre and both sides share one centroid. With two rows the lower row is flipped about a line just under the gate tracks, so the rows face each other at their gates, and A and B are swapped in it, so the centroid also holds across the rows.

Drains and sources leave upwards on Metal1 to the Metal2 tracks S, D1, D2, S and B, counted from the devices. Every column runs to the same height, so D1 and D2 cross the same tracks, and the two S tracks give each drain track the same neighbours. The devices next to the end dummies turn their source column towards them, so every drain column faces a drain column of the other side and the dummies face source columns. The gates leave downwards through poly contacts to the tracks B, G1, G2 and B, so each gate track has the other one and a B track beside it. The dummies have every terminal on B. With two rows, Metal3 risers at both ends join each net's tracks of the two rows. The whole pair, risers included, sits inside its guard ring, 0.5 um wide and 0.4 um clear of everything inside. Every B track runs out over the ring's left and right sides and drops onto its Metal1 through Via1, so the ring is the only bulk tie of the cell.

Fingers per side must be even (a multiple of 4 for two rows), finger width at least 0.15 um and length at least 0.13 um. Both sizes must lie on a 10 nm grid, because the PCell leaves the contacts out of a narrow finger that is off it. A bad parameter raises `ParameterError`, naming the parameter and its limit, before any file is written.

The sizes that are built and signed off, of every primitive, are listed in `tests/cases/primitives.toml`. `signoff/primitives.toml` lists the same cells, and a test keeps the two equal. For the pair the grid covers both types, one and two rows, lengths of 0.13, 0.5, 1 and 2 um, finger widths from 0.15 to 10 um and 2 to 8 fingers per side.

The canonical pair is `dpair_n_w5_l1_f8`, the OTA's input pair: NMOS, 1 um long, with eight 5 um fingers and 40 um2 of gate per side. Its bench `benches/primitives/pair.sp` runs it at the OTA's operating point, given as `.param`s: inputs at `vcm` = 0.6 V, a tail of `itail` = 35 uA, and both drains at `vdrain` = 0.58 V, where the OTA's NMOS cascodes hold them (the OTA's op bench on the schematic at tt). The OTA at d471b40 holds them lower, at 0.458 V at tt (one diode's VGS minus a cascode's above the tail); the bench keeps 0.58 V, the level of the sizing at 6f3a5f6 that the figures below were run at, and has not been run at the new level. It sweeps the differential input around `vcm` and prints, as `offset_mv`, the input at which the two drain currents are equal. The sign is that of G1 against G2. The earlier provisional pair `dpair_n_w4_l1_f4` (16 um2 per side) stays on the grid as an ordinary size.

The size was chosen for the stretch row `pair_offset_mc`, which asks for 3 mV at 3 sigma about the mean of 30 samples at tt. The 16 um2 pair gave 4.64 mV (sigma 1.48 mV), so about 2.4 times the area was needed. We built four NMOS candidates at L = 1 um, the 16 um2 pair and a two-row variant of the longest candidate into a scratch grid, and ran the pair bench on each at the operating point that the OTA was first given (25 uA of tail, drains at 0.45 V), extracted with `parasitics = "rc"`. Each had a scratch configuration of its own with the two pair rows, run as `signoff run build/pairstudy/CELL.toml -j 2 --only drc,lvs,pex,spec` with signoff 1.6c on the tree of commit b198ef4. Every cell passed drc, lvs and pex.

| Cell | Gate per side, um2 | Size, um | Offset at tt, uV | Mean, mV | Sigma, mV | 3 sigma, mV |
|---|---|---|---|---|---|---|
| `dpair_n_w4_l1_f4` | 16 | 21.81 x 13.37 | -1.58 | +0.214 | 1.477 | +4.64 |
| `dpair_n_w5_l1_f8` | 40 | 38.05 x 14.37 | -0.80 | +0.098 | 0.778 | +2.43 |
| `dpair_n_w6_l1_f8` | 48 | 38.05 x 15.37 | -0.80 | +0.089 | 0.711 | +2.22 |
| `dpair_n_w4_l1_f12` | 48 | 54.29 x 13.37 | -0.53 | -0.014 | 0.962 | -2.90 |
| `dpair_n_w8_l1_f8` | 64 | 38.05 x 17.37 | -0.82 | +0.077 | 0.616 | +1.93 |
| `dpair_n_w4_l1_f12_r2` | 48 | 37.53 x 25.38 | +0.91 | +0.067 | 0.778 | +2.40 |

The 3 sigma figure is signoff's, the end of mean plus or minus 3 sigma that lies farther from zero. The 16 um2 pair reads the same 4.64 mV here as at the bench's earlier operating point (drains at 0.8 V, 20 uA). We took the smallest candidate at or below 2.85 mV, which keeps some margin to the 3 mV of the row, and the full sign-off run at 0f753dc gives the same 2.43 mV on it. The sized OTA then put the tail at 35 uA and the drains at 0.58 V, and at that point the run at 6f3a5f6 gives 2.43 mV again (mean plus and minus 3 sigma at 2.428 and -2.232 mV). Note that a sigma estimated from 30 samples scatters by about 13 % (one sigma), which is why `dpair_n_w4_l1_f12` reads higher than the smaller `dpair_n_w5_l1_f8`. The three pairs of eight fingers give the same sigma times the square root of the gate area (4.92 to 4.93 mV um), which suggests that they draw the same samples device by device, while `dpair_n_w4_l1_f12` reads 6.66 mV um and the 16 um2 pair 5.91 mV um. Scaled from the 16 um2 pair by the square root of the area, 40 um2 would give about 0.93 mV of sigma, or 2.8 mV at 3 sigma, so the margin of the chosen size rests partly on its samples, and `dpair_n_w6_l1_f8` is the next size up if the OTA needs more.

The bench `benches/primitives/pair_caps.sp` holds every net of the canonical pair with its own source at that operating point (gates at 0.6 V, drains at 0.58 V, S at 0.313 V, where the OTA's 35 uA tail puts it at tt, B at 0 V), drives one net at a time with 1 V AC at 1 MHz and reads its capacitance from its own source's current (`d1_ff`, `d2_ff`, `g1_ff`, `g2_ff`). It also reads the part of each that goes to S from the current in S's source (`d1_s_ff` and so on). S follows the input common mode, so unequal coupling to it turns common mode into a differential signal, and a track beside one drain that moves from S to B leaves that drain's total unchanged. Each pair of sides is compared in percent of its mean, and `side_imbalance_pct` is the largest of the four by magnitude, with its sign. The own row `pair_side_balance` holds it within 2 %.

The source voltage is the OTA's tail node in its op bench at tt on the schematic (0.3127 V).

Two faults hold the row to the pair's tracks. `pair_outer_s_removed` leaves out the S track beyond D2, so that D2 lies beside B, and `pair_inner_s_removed` leaves out the S track between the devices and D1. signoff runs each on a patched copy and both must fail `pair_side_balance`.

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

The standalone cells carry the kit's marker of a tap device: Substrate over the tap and a `sub!` label on TEXT for a p ring, and a `well` label on TEXT inside the NWell for an n ring. Their schematic holds the same device as an R line with the kit's model name, the tap area and both edges as perimeter, for example `Rtap B sub! ptap1 A=11p P=44u`. That is the form that the kit's KLayout deck reads, while Hdl21 writes an external module as an X line, which the deck takes for an undefined subcircuit. ngspice can't simulate the R form, and no bench uses these cells.

The rings inside the pair, the mirror and the switch carry no marker. The kit's deck joins an unmarked tap straight to the substrate or the well, so the ring is the bulk net that every transistor's bulk sits on. A marked ring would put a ptap1 or ntap1 between the ring and the substrate or well, which moves every bulk onto a net of its own, and each schematic would then need that device as well, as the kit's IO cells have it with their bulk on `sub!`. On `dpair_n_w4_l1_f4` the kit's deck extracts the transistors with their bulk on B and no tap device.

The ring must be at least 0.3 um wide, so that a contact fits with its enclosure, and the inner box at least 0.6 um on a side. The second limit comes from the p ring, whose pSD stops 0.03 um inside the ring and must leave a hole of at least 0.25 um2 (rule pSD.l).

## Switch

`dhara/cells/switch.py` builds a CMOS transmission gate from `SwitchParams`: NMOS width `wn`, PMOS width `wp` and length `l`, in um. The NMOS gate is on CK and the PMOS gate on CKB. Each width is split into the fewest even number of equal single fingers of at most 5 um on the 10 nm grid, so 36 um becomes 8 fingers of 4.5 um. Half that finger count is placed as a dummy on each terminal, which makes each dummy exactly half the main width. A dummy has its source and drain on its terminal and its gate on the opposite clock. When the switch opens, it takes up the channel charge that its main device leaves on that side. With `dummies = false` the row holds only the main fingers, with the same tracks, shields, risers and rings, and the name ends in `_nodummy`. The canonical switch is `switch_wn36_wp72_l0p13`, the size that the switches in series with C1 and C3 need (finding DR11). In the integrator the switches at the virtual ground carry no dummies, because there the dummies double an off switch's capacitance (finding L12), and the early switches open at VCM, where the injection is a fixed offset.

| Port | Description |
|---|---|
| A, B | switched terminals |
| CK | NMOS gates and PMOS dummy gates; high closes the switch |
| CKB | PMOS gates and NMOS dummy gates |
| VDD | ntap ring and PMOS bulk |
| VSS | ptap ring and NMOS bulk |

Each row reads A dummies, main fingers, B dummies. The main fingers alternate their source side, so the row reads A B A B and maps onto itself, with A and B swapped, when it is reflected. The NMOS row sits in a ptap ring on VSS. The PMOS row is flipped above it, in an ntap ring in NWell on VDD, so that the A and B tracks of the two rows face each other, and Metal3 risers that alternate between A and B join them. Under each row's gates the tracks are, from the devices outwards, a shield on the ring's net, then CK, then CKB. Without the shield the nearer clock track couples more to A and B than the outer one. The switch declares both shields to the rings check (`shields(params)`), which proves each present, joined to its ring and between the gates and the clock tracks. The clock risers sit at both ends of the rows, in swapped order at the two ends. The A, B, CK and CKB pins are on the NMOS row's Metal2 tracks, VSS on the p ring's bottom side and VDD on the n ring's top side.

Both widths must be at least 0.3 um, on the 10 nm grid, and must split into at most 64 fingers. The length must be at least 0.13 um and on the 10 nm grid. A width that does not split is refused with the nearest buildable widths below and above it. A bad parameter raises `ParameterError` before any file is written. The grid holds 0.3/0.3, 2/5 (l = 1 um), 6/12 (l = 0.13 and 0.5 um), 12/5 and 36/72 um with dummies, and 0.3/0.3, 2/5 (l = 1 um), 12/24 and 36/72 um without.

The bench `benches/primitives/switch.sp` measures the on-resistance with B held 1 mV above A and the clocks static, over inputs from 0.2 to 1.0 V in 10 mV steps. `ron_ohm` is the largest value and `ron_vcm_ohm` the value at 0.6 V. For the pedestal it drives A, holds 0.5 pF on B and opens the switch, with CK falling and CKB rising as simultaneous 30 ps ramps, at inputs from 0.2 to 1.0 V in 0.1 V steps. `pedestal_mv` is the held value 1.8 ns after the edge minus the tracked value, at the input with the largest magnitude, with its sign kept. A positive figure means that B is left above its input.

The pedestal depends on the edges that open the switch. With A on a source, less than half of each main device's channel charge reaches B, and the dummies, which draw all of theirs from B, take up too much. The error is largest at 0.2 V and 1.0 V, where only one device conducts. Slower edges make it worse, and skew between CK and CKB much worse. The row holds the switch to its stated condition, simultaneous 30 ps edges, which the integrator's clock generator is not asked to deliver. A 30 ps edge into about 145 fF of gate takes a driver that draws 6 to 24 uA for each switch at 10 MHz, and eight of them break the supply row (finding L10). The clock generator's drivers are sized for the non-overlap timing and the supply budget instead. In the integrator the switches on the virtual-ground side open first, at VCM, where the pedestal is a fixed offset of about 0.1 mV, and with bottom-plate sampling the signal-dependent injection of the later switches does not reach the integrated charge. The integrator's settling and THD rows, run with the real clock generator, judge the switches in use.

The bench takes `tedge` (each ramp, 0 to 100 %) and `tskew` (positive makes CKB late, negative CK late) as parameters, 30 ps and 0 in its condition. The tables come from `signoff sim signoff/primitives.toml switch --corner tt --at tedge=30p,50p,100p,200p --at tskew=-10p,-5p,0,5p,10p` at 630960a, on the extracted canonical switch. The first gives `pedestal_mv` in mV, the worst over inputs from 0.2 to 1.0 V, with the input where it lies.

| Edge | CK 10 ps late | CK 5 ps late | No skew | CKB 5 ps late | CKB 10 ps late |
|---|---|---|---|---|---|
| 30 ps | -9.31 (0.2 V) | -3.45 (0.2 V) | +0.68 (0.2 V) | +3.23 (1.0 V) | +7.84 (1.0 V) |
| 50 ps | -6.85 (0.2 V) | -2.57 (0.2 V) | +0.88 (0.2 V) | +3.32 (0.2 V) | +5.71 (1.0 V) |
| 100 ps | -4.66 (1.0 V) | -3.07 (1.0 V) | +1.24 (0.2 V) | +3.49 (0.2 V) | +5.39 (0.2 V) |
| 200 ps | -5.06 (1.0 V) | -3.72 (1.0 V) | -2.32 (1.0 V) | +3.32 (0.2 V) | +4.86 (0.2 V) |

The second gives the pedestal at an input of 0.6 V (VCM), in mV, from the same runs.

| Edge | CK 10 ps late | CK 5 ps late | No skew | CKB 5 ps late | CKB 10 ps late |
|---|---|---|---|---|---|
| 30 ps | -0.83 | -0.22 | +0.11 | +0.43 | +1.00 |
| 50 ps | -0.63 | -0.19 | +0.11 | +0.38 | +0.78 |
| 100 ps | -0.50 | -0.17 | +0.10 | +0.36 | +0.64 |
| 200 ps | -0.45 | -0.17 | +0.09 | +0.33 | +0.58 |

Only the 30 ps edges without skew meet the 1 mV row. At VCM every case stays within 1 mV except CKB 10 ps late with 30 ps edges, which gives +1.002 mV.

`benches/primitives/switch_drivers.sp` drives CK and CKB through one inverter each, of 32/64 um kit transistors, from 100 ps ramps. Their edges are then 29 to 42 ps from 10 to 90 %, with CKB rising 5 to 6 ps slower than CK falls, and the pedestal reaches -2.9 mV at ff_cold. No row uses this bench, so signoff does not run it; it is run with `signoff sim signoff/primitives.toml switch_drivers`.

`benches/primitives/switch_caps.sp` gives the terminal capacitance of the canonical size at 0.6 V, from a 1 MHz AC source, with and without dummies. On, A and B are joined and driven together with CK high. Off, A is driven and B held, with CK low, so the A-side dummies, if any, are on. The figures in fF come from `signoff sim signoff/primitives.toml switch_caps` at e6ed002, and the same again at 9c7a481, on the extracted cells. No row uses this bench, so `signoff run` does not run it.

The bench also reads the 12/24 um phase-I switch without dummies, `switch_wn12_wp24_l0p13_nodummy`, as `on_small_ff` and `off_small_ff`: 65.7 and 36.8 fF at tt on the extracted cell, from `signoff sim signoff/primitives.toml switch_caps --corner tt` at 6f3a5f6. The OTA's sizing reads all of these at tt (section OTA).

| Corner | On, dummies | Off, dummies | On, no dummies | Off, no dummies |
|---|---|---|---|---|
| tt | 347.4 | 209.5 | 193.8 | 107.4 |
| ss_hot | 356.2 | 213.9 | 196.0 | 110.7 |
| ff_cold | 343.5 | 207.5 | 194.9 | 104.8 |

On the schematic at tt (`--schematic`) the same bench gives 409.1, 204.6, 239.7 and 84.7 fF. The extracted cells have wiring (72.6 fF in the cell without dummies), and the kit's post-layout model has a shorter gate overlap than the pre-layout one. `benches/primitives/switch_caps_hand.py` works out the off figure without dummies from the kit's model card. Each of the 24 fingers has one side on A, which adds the gate overlap at the full oxide capacitance (16.3 fF for the NMOS fingers, 31.9 fF for the PMOS), the outer fringe (7.2 fF each) and the junctions at 0.6 V reverse bias (11.7 and 21.2 fF), with the kit's default diffusion area and perimeter for one finger. That gives 95.45 fF against 84.72 fF on the schematic at tt, 12.7 % high, because the PSP model partly depletes the overlap at 0.6 V. A test holds the two within 25 %.

The OTA's sizing takes the capacitance at the virtual ground from these figures. They are higher than the plan's budget of Cm (0.18 pF for the on 36/72 um switch and 0.07 pF for C3's off top-plate switch). The 12/24 um cell without dummies, run once outside CI with ngspice on the deck that `signoff sim` wrote, with the cell swapped in, gave 36.8 fF off and 65.7 fF on, extracted at tt (0.02 pF in the budget). With 0.10 pF of wiring, Cm comes to about 0.44 pF rather than 0.38 pF.

## Capacitor array

`dhara/cells/caparray.py` builds a common-centroid array of `cap_cmim` units from `CapArrayParams`: `counts`, the number of units in each group, `unit`, the capacitance of one unit in fF, and `isolate`, the groups whose plates must have no other group beside them. The canonical array is C1:C2:C3 = 8:16:8 units of 62.5 fF with C1 isolated, named `caps_u62p5_8to16to8_i1`.

| Port | Description |
|---|---|
| T1, T2, ... | top plate (MIM and TopMetal1) of each group, in the order of `counts` |
| B1, B2, ... | bottom plate (Metal5) of each group |
| D | the dummy units, top and bottom plates tied |

A unit is a square plate whose side gives `unit` at the kit's typical area and perimeter capacitance (1.5 fF/um2 and 0.04 fF/um, read from the PCell's tech file), rounded to 10 nm. For 62.5 fF the side is 6.40 um and the unit 62.46 fF. The units sit on one square pitch, the side plus 2.6 um, with a ring of dummy units around them.

Each column of the array holds the units of one group only. Its bottom plates are joined into one Metal5 plate, and its top plates into one TopMetal1 sheet over it, so no net of another group runs over or under a plate. The bottom plate leaves downwards on Metal4 under the dummy row to a Metal5 bus per group, and the top plate leaves upwards on TopMetal2 over the dummy row to a TopMetal1 bus per group. The top and bottom buses lie on opposite sides of the array, so no top-plate route crosses a bottom-plate route anywhere (finding DR4). A Metal5 strip on D runs in every gap between columns.

The rows divide every count, and the column order is mirror-symmetric, so every group's centroid falls on the array centre in both x and y. Where more than one group has an odd count, every count is doubled, as in the mirror (1:1 becomes 2:2 and 3:5 becomes 6:10). When the two middle columns would belong to the same group, a column of dummy units is put between them. Without it, their sideways coupling would add to that group alone and shift the ratio. In the 8:16:8 array no active column then has a neighbour of its own group, so every column's own wiring is the same and the extracted error is below 1e-12 % (see Results). The column order does not avoid such neighbours in general. The 3:5 array, drawn as 6:10 in one row, has C2 next to C2 inside each half, so its ratio is not exact, and no bench measures it.

Neighbouring columns of two groups still couple sideways, even with no net over a plate. In the integrator, coupling from C1's bottom plate (the VIN side) to the virtual ground adds to C1, and coupling from C1's top plate to the output adds to C2 (finding DR4). The columns of an isolated group are therefore placed in the middle of the array, each with a column of dummy units on both sides, so that only dummies lie beside them. The group with an odd count, if any, must then be isolated too. The canonical array is four rows of eleven columns, C2 C3 C2 D C1 D C1 D C2 C3 C2, inside the dummy ring, and the plain 8:16:8 array (C2 C3 C1 C2 D C2 C1 C3 C2) is on the grid as well.

`counts` must hold 1 to 8 groups of whole numbers of at least 1, and no more than 256 units after doubling. `unit` must lie between 14 fF (a 3 um plate, the smallest whose TopMetal1 takes a TopVia2) and 1200 fF (a 28.2 um plate, whose Metal5 stays under the 30 um slit limit). The groups named in `isolate` must be distinct and exist. The grid holds 8:16:8 with C1 isolated and without, 1:1 and 1:2 at 62.5 fF, 3:5 at 30 fF, one group of 4 at 100 fF, one unit of 14 fF and 1:1 at 1200 fF.

The caps bench `benches/primitives/caps.sp` holds every plate net at 0 V through its own source, drives B1 and then B2 with 1 V AC at 1 kHz, and reads C1 and C2 from the current into T1 and T2. It prints `c1_ff`, `c2_ff` and `ratio_error_pct`, C1/C2 against 1/2, minus 1, in percent. A positive figure means that C1 is too large. The post step `benches/primitives/caps_hand.py` computes C1 from the kit's area and perimeter capacitance of the drawn units, with the area term scaled to the corner's `cap_carea` in `cornerCAP.lib`, and prints `c1_hand_error_pct`. Our own row `cap_c1_hand` in `signoff/primitives.toml` holds it within 5 %, so a factor of 2 in the bench or in the extraction fails. The bench also drives T1 on its own and prints the couplings of C1's plates to the plates that sit at the virtual ground or at the output in the integrator: `b1_t2_ff`, `b1_t3_ff` (from B1 with B1 driven) and `t1_b2_ff`, `t1_b3_ff` (from T1). `c1_coupling_ff` is the largest of the four by magnitude, and our own row `cap_c1_coupling` holds it to 0.1 fF, 0.02 % of C1. With no coupling drawn the extracted figure is numerical residue near 1e-14 fF, so the bench lists it in `as_printed`.

## Results

From `signoff run signoff/primitives.toml -j 4` (signoff 1.6c) at commit 6f3a5f6, with the canonical pair `dpair_n_w5_l1_f8` at the sized OTA's operating point, and from the checks of `make checks` on the same build, on the netlists that Magic extracts with wire resistance and capacitance (`parasitics = "rc"`). Every figure that does not concern the canonical pair or the count of grid cells is the same as in the runs at b1bd64c, aee22cf and 572a405.

| Item | Result |
|---|---|
| drc, pex | pass on all 47 grid cells: 14 pairs, 10 mirrors, 5 standalone rings, 8 capacitor arrays and 10 switches (6 with dummies, 4 without) |
| lvs | pass on the 42 cells with transistors or capacitors; the 5 standalone rings are refused (see below) |
| wiring of the canonical cells | `dpair_n_w5_l1_f8` 68.9 fF (547 um2), `mirror_n_w2_l1_1to4` 21.6 fF, `caps_u62p5_8to16to8_i1` 277 fF (8554 um2), `switch_wn36_wp72_l0p13` 109 fF (974 um2), `switch_wn36_wp72_l0p13_nodummy` 72.6 fF (556 um2) |
| pair_offset (binding, 0.5 mV) | met at tt, ss_hot and ff_cold: -1.09, -1.13 and -1.06 uV, worst at ss_hot |
| pair_side_balance (own row, 2 %) | met: +0.050, +0.046 and +0.047 % at tt, ss_hot and ff_cold, G1 against G2 each time. At tt D1 and D2 are 50.976 and 50.987 fF, G1 and G2 196.888 and 196.790 fF, their couplings to S 6.6206 and 6.6209 fF and 85.696 and 85.679 fF |
| mirror_ratio_error (binding, 0.5 %) | met at tt, ss_hot and ff_cold: -0.0054, -0.0041 and -0.0066 %, worst at ff_cold |
| cap_ratio_error (binding, 0.1 %) | met at tt, ss_hot and ff_cold, below 1e-12 % (C1 507.4, 556.7 and 458.1 fF) |
| cap_ratio_budget (stretch, 0.02 %) | met, the same figures |
| cap_ratio_mc (stretch, 0.25 % at 3 sigma) | met, -0.174 % over 30 samples at tt (sigma 0.057 %) |
| cap_c1_hand (own row, 5 %) | met: the extracted C1 lies 1.53, 1.43 and 1.68 % above the hand value at tt, ss_hot and ff_cold (499.7, 548.9 and 450.6 fF) |
| cap_c1_coupling (own row, 0.1 fF) | met: 1.4e-14, 1.6e-14 and 1.1e-14 fF at tt, ss_hot and ff_cold, which is numerical residue, because no capacitor of the extracted canonical array joins C1's plates to those nets |
| switch_ron (binding, 1 kOhm) | met: 122.2, 143.7 and 89.0 Ohm at tt, ss_hot and ff_cold |
| switch_pedestal (binding, 1 mV) | met: +0.68, +0.60 and +0.82 mV at tt, ss_hot and ff_cold, each at 0.2 V |
| pair_offset_mc (stretch, 3 mV at 3 sigma) | met, 2.43 mV at 3 sigma over 30 samples at tt (mean plus and minus 3 sigma at 2.428 and -2.232 mV, so sigma is 0.777 mV) |
| fault guard_ring_removed | caught: the rings check on the patched copy exits 1 and prints `no closed p ring` |
| fault switch_terminal_open | caught by lvs on `switch_wn36_wp72_l0p13` (in the layout, port A has 7 more NMOS sources and drains than the schematic and port B one fewer) |
| faults ring_side_contacts and switch_shields_removed | caught: the rings check on each patched copy exits 1 and prints `from the nearest contact, more than 1 um` and `track between the gates and CK, CKB` |
| faults caps_c2_on_ring, caps_ring_removed and caps_b1_under_t2 | caught: the plates check on each patched copy exits 1 and prints `away on its left side`, `away on its left and bottom sides` and `B1 on Metal5 crosses T2 on TopMetal1` |
| fault caps_b1_under_t2_coupling | caught by spec:cap_c1_coupling, 7.22 fF at each corner |
| faults pair_outer_s_removed and pair_inner_s_removed | caught by spec:pair_side_balance, +100.9 to +227.6 % and -96.6 to -217.9 %, in the drains' coupling to S, largest at ss_hot |
| fault ring_tap_label_removed | caught: the rings check on the patched copy exits 1 and prints `so the kit's deck does not read the ring as one` |
| faults tracks_close and guard_ring_removed_latchup | caught: the widespace and latch-up checks on the patched copies exit 1 and print `pairs below the space` and `no substrate tie` |
| centroid check | all 32 pairs, mirrors and arrays pass, with every group's centroid offset at 0.0000 um in x and y |
| rings check | all 39 cells pass: one ring in each pair, mirror and standalone ring, and two in each switch. The five standalone rings lie wholly under their tap markers and no other ring under any. The part of a tap farthest from a contact lies 0.290 um from it on the canonical pair and 0.334 um at most (`gring_n_w20_h4_r1`). The 20 shield tracks of the ten switches cover the whole span of their gates |
| widespace check | all 47 cells pass. The smallest margins are 0.250 um on Metal1 (M1.e, the pair's drain columns), 0.110 um on Metal2 (M2.e, between the 0.40 um row tracks, 0.35 um apart) and 0.000 um on Metal5 (M5.f in `caps_u1200_1to1`, whose 0.6 um gap beside a 32 um run of wide plate metal is exactly the rule's). No cell has a wide line on Metal3 or TopMetal2, and no metal faces a wide Metal4 line within the window |
| latchup check | all 47 cells pass. The 24 NMOS pairs and mirrors and switches hold N+ outside a well, and the farthest lies 14.430 um from a tie, in `dpair_n_w10_l2_f8_r2` at (11.770, -7.460) um, straight above the ring's lower side. The other 23 cells hold none |
| plates check | all 8 arrays pass. Each of the 96 active units has a unit at the pitch on all four sides, no foreign metal lies over or under any plate, and no bottom plate crosses another group's top plate |

The hand value of C1 is 8 units of a 6.40 um square, 8 x (1.5 fF/um2 x 40.96 um2 + 0.04 fF/um x 25.6 um) = 499.7 fF at tt, with the area term scaled by 1.1 at ss_hot and 0.9 at ff_cold. The 1.5 % above it is the wiring between each group's own plates, which is the same for every column of the array, so it leaves the ratio alone.

The sideways coupling between groups was summed from the extracted netlists of the same run, as the capacitors between the pieces of each pair of nets. In the plain 8:16:8 array every pair of a bottom plate and another group's top plate is coupled by 0.32 fF, B1 to T2 among them, which in the integrator would add 0.06 % to C1, more than the 0.02 % that the settling budget gives the capacitor ratio and the switches. The 12/24 um reset switch that `benches/ota/network.sp` places across C2 adds its open A-to-B capacitance to C2, 10.48 fF summed the same way from the cell's extracted netlist (`signoff run signoff/ota.toml --only pex` at af43fc0), which shortens every transfer by about 1 %, far more than that share, and fails the settling row as placed. In the canonical array, with C1 isolated, no plate of C1 lies beside a plate of another group, and B1 to T2 and T1 to B2 are gone from the extracted netlist. What still couples the groups runs along the buses and between neighbouring C2 and C3 columns: 7.4 fF from B1 to B2 on the bottom buses, 5.3 fF from T1 to T2 and 14.8 fF from T2 to T3 on the top buses and between neighbouring TopMetal1 sheets, and 0.63 fF from B2 to T3 and from B3 to T2. None of these moves charge into the virtual ground when C1 is switched. B1 to B2 loads the output, and the couplings to T2 tie the virtual ground to nodes that sit at VCM or are joined to it, so they add to its stray capacitance. With DAMP high, B2 to T3 and B3 to T2 add 1.3 fF to the feedback capacitance, 0.08 % of C2 and C3 together. The caps bench reads C1 and C2 from each group's top plate alone and sees none of these couplings, so the integrator's own extracted ratio must include them.

The coupling figures of the caps bench were compared once with a second method. The bench deck of the same run was run directly in ngspice on the extracted plain 8:16:8 array, where it reads 0.315 fF on each of the four couplings at all three corners. Summing the capacitors between the pieces of the two nets in that extracted netlist gives 0.3153 fF for each of B1 to T2, B1 to T3, T1 to B2 and T1 to B3, and 0 for all four in the canonical array. The plain array would therefore fail `cap_c1_coupling`, which is why the canonical array isolates C1.

The switch bench was also run once outside CI at ss, -40 C and 1.08 V, with `signoff sim signoff/primitives.toml switch --corner ss_hot --at temp=-40 --at vdd=1.08` at commit cd52eb4 (mos_ss, res_wcs and cap_wcs). It gave `ron_vcm_ohm` = 928 Ohm, so the 1 kOhm at 0.6 V of finding DR11 holds, and `ron_ohm` = 2052 Ohm, the largest value between 0.2 and 1.0 V, which is past the row's 1 kOhm at a corner that the row does not cover. `pedestal_mv` was +0.27 mV. `signoff sim signoff/primitives.toml switch_drivers` at the same commit gave -1.47, -0.84 and -2.90 mV at tt, ss_hot and ff_cold.

signoff's lvs refuses a schematic that holds no device, and it treats the kit's ptap1 and ntap1 as wires, so a standalone guard ring is refused even with its tap device in the schematic. This was tried at bcc95bd with the R form and two X forms of the device line, each with and without the marker. The five `primitives:lvs:gring_*` items therefore stay in `signoff/pending` with reasons that start with `tool:`. The rings check stands in for them, proving that each ring is one closed loop of tap and Metal1 on net B, under its marker. The kit's KLayout LVS deck (`run_lvs.py`), run once outside the flow on the cells of bcc95bd, matched all five rings and extracted `ptap1 A=11p P=44u`, `ptap1 A=1.08p P=7.2u`, `ntap1 A=2.76p P=18.4u`, `ntap1 A=52p P=104u` and `ptap1 A=296p P=296u`, equal to the schematic lines. Its compare of A and P is tight, so an area 0.45 % off fails. The same ring, without the marker, is also compared by lvs as the bulk tie of every pair and mirror.

The Monte Carlo figure of the pair follows from the kit's mismatch on its 40 um2 of gate per side, and the row is met, so `stretch:primitives:pair_offset_mc` is off `signoff/pending`. The margin to the row rests partly on the 30 samples (see section Differential pair).

A stretch row gates nothing, and signoff accepts no `NAME:spec:ROW` pending row for one. So `python -m dhara.pending` runs after the three sign-off runs and holds the list to `build/signoff/NAME/report.json`. It fails when a missed stretch row is not listed as `stretch:NAME:ROW`, when a listed one was met, when a listed reason does not give the figure of the last run to three significant digits, and when a stretch row that was not measured has no `unbuilt:` row naming it. The rows that are not measured yet are `psrr_1mhz`, `noise_1mhz` and `slew_rate` (no OTA), and `snr` and `gain_error` (no integrator).

## Centroid check

`python -m dhara.checks.centroid` reads each built GDS with klayout.db, flattens it and extracts the transistors (the gate is Activ under GatPoly, NMOS outside pSD and PMOS inside it). It follows their nets through Cont, Metal1, Via1, Metal2, Via2 and Metal3 to the pin labels. For a capacitor array it takes every MIM plate instead, with the nets of its top plate (through Vmim and TopMetal1) and of its bottom plate (Metal5), followed up to TopMetal2. Each generator declares its groupings. The pair declares two, by the drain (D1, D2) and by the gate (G1, G2), the mirror one, by the drain (IN and every output), and the capacitor array one, by the top plate (T1, T2 and so on). The devices of a grouping are grouped by the pin that the terminal reaches. For the pair and the mirror the check fails when two group centroids are more than the allowed spread apart in x or y (1 dbu). For the capacitor array it fails when any group's centroid lies more than 1 dbu from the centre of the whole array, dummies included, in x or y. It also fails when a group's count differs from the schematic netlist, and when a layout or netlist is missing or cannot be read. The report `build/checks/centroid.txt` gives each group's device count and its centroid offset, from the mean of all grouped devices or from the array centre.

## Rings check

`python -m dhara.checks.rings` proves that the guard rings are there. Each generator declares the rings that a cell must hold, from its parameters, as a kind, a net and a device count, so a ring that the layout lacks fails instead of leaving nothing to judge. The pair and the mirror declare one bulk ring around all their devices, dummies included, and a standalone ring declares itself with no device. The check reads each built GDS, flattens it and takes the tap of each kind (ptap is Activ under pSD outside NWell, ntap is Activ in NWell outside pSD, neither under GatPoly). A ring is a polygon of tap and Metal1 together that has exactly one hole, so a cut in the tap or in the Metal1 leaves no ring. Its hole must hold exactly the declared number of gates, and both its tap and its Metal1 must be on the net of the declared label, which fails a ring whose contacts are missing. A ring declared with a tap device must lie wholly under its marker, read as the kit's deck reads it, and every other ring wholly outside any marker. Every part of the ring's tap must also lie within 1 um of a contact on it, so a side drawn without contacts fails although the ring is closed and on its net. The distance is Euclidean. It is found by growing the contacts with a polygon inscribed in a circle, bisected to 1 dbu, and the reported figure is an upper bound less than 4 nm above the true distance. The report `build/checks/rings.txt` gives each ring's outer and inner box, its holes, the gates inside and the part of its tap farthest from a contact, with its distance.

A generator can also declare shields of two kinds. A plate on one metal carrying one net must lie over every shape of a protected net on a lower metal. The check then reports the protected area and the part of it outside the plate, and fails when the plate is missing, when any part is uncovered or when the protected net is not drawn. No primitive has a plate shield yet, so this kind is tested on drawn cases only. A shield track is a track on one metal carrying a ring's net, which must run between the gates inside that ring and the tracks of the nets that it screens. The check finds the one closed ring on the track's net, takes the gates in its hole and the band between their facing edge and the nearest screened track, and reports the length of the gates' x span that no metal of the ring's own extracted net covers inside that band. Any uncovered length fails, and so does a track that carries the label but is not joined to the ring. The switch declares two shield tracks, on VSS in the p ring and on VDD in the n ring, each screening CK and CKB.

These faults, each a patch of a generator's layout side, are run by signoff on a copy, where the rings check must fail:

| Fault | Patch | Must print |
|---|---|---|
| `guard_ring_removed` | the pair's ring left out while the bulk tracks stay | `no closed p ring` |
| `ring_side_contacts` | the left side's contact array left out of every ring | `from the nearest contact, more than 1 um` |
| `switch_shields_removed` | the switch's shield tracks and their vias left out | `track between the gates and CK, CKB` |
| `ring_tap_label_removed` | the `sub!` and `well` labels left out of the standalone rings | `so the kit's deck does not read the ring as one` |

`ring_side_contacts` fails every ring but that of `gring_p_w0p6_h0p6_r0p3`, whose left side is 0.6 um long, so the contacts of its corners reach all of it.

## Plates check

`python -m dhara.checks.plates` reads each built capacitor array with klayout.db and follows every net from the pin labels through Metal1 to TopMetal2, the vias and the MIM top plate. Each generator declares its plate pairs, (T1, B1) and so on, and its unit pitch (`unit_pitch(params)`, 9.00 um for 62.5 fF units). A unit whose two plates are on one net is a dummy. Every other unit is active and must belong to a declared pair, and a declared pair with no unit fails. The check applies three rules to each array:

| Rule | Fails when |
|---|---|
| footprints | metal of any other net covers part of an active unit's footprint (its MIM plate grown by the 0.6 um Metal5 enclosure), on any layer |
| crossings | anywhere in the cell, metal of one group's bottom-plate net overlaps in plan metal of another group's top-plate net (the MIM plate included) on a different layer, so plates, exits and buses are all judged |
| dummy ring | an active unit has no unit of the same size, active or dummy, at exactly the declared pitch on one of its four sides |

Crossings between a group's own plates, between two bottom-plate nets and between two top-plate nets are allowed, because they move no charge between groups in the integrator. The report `build/checks/plates.txt` gives, for each cell, the number of active units judged, the largest foreign overlap and the largest crossing, each with the nets, layers and place, and every failure.

The three probes of the review are kept as faults in `signoff/primitives.toml`, each a patch of the layout side of `caparray.py` on which signoff runs the check on a copy. `caps_c2_on_ring` draws the outer C2 columns of the canonical array in the side columns of the dummy ring, with dummies in the columns they leave, so both centroids stay exact. `caps_ring_removed` leaves out the dummy ring of every array. `caps_b1_under_t2` adds a B1 Metal5 strap under the whole T2 bus, outside every unit footprint, fed by a Metal4 riser from the B1 bus. The same patch is also run as `caps_b1_under_t2_coupling`, which must fail the caps row `cap_c1_coupling`.

## Wide-metal spacing check

`python -m dhara.checks.widespace` measures the kit's wide-metal spacing rules on every built layout:

| Rule | Layers | Line wider than | Parallel run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The kit applies the 1 um run to Metal1 as well, and so do we. The wide part of a layer is found as the kit's deck finds it, by shrinking the merged metal by half the width and growing it back, so a line of exactly 0.3 um is not wide and one of 0.301 um is. Every edge of a wide part is then paired with each metal edge of the same layer that faces it, another shape or the same polygon across a notch, up to 1 um beyond the rule's space. The run is the overlap of the two edges' projections, and a pair counts when it is above the rule's run. A space equal to the rule's passes. The margin is the space less the rule's, and the report `build/checks/widespace.txt` gives the smallest margin of each cell and layer with its rule, space, run and the midpoint of the pair, and the smallest over all cells. A layer with no wide line, or with no metal facing one, says so. A negative margin fails, and so do an edge off the 0 and 90 degree axes, a cell with no metal on any judged layer, and a layout or grid that can't be read.

We do not let other metal between the two edges hide a pair. The kit's deck runs its separation shielded, and a wide line then hides the wide line that faces it, so the deck reports neither two wide lines too close together nor a notch between two wide arms of one polygon (see the comparison below). Our check is stricter than the deck in one case only. Under M1.f or Mn.f a narrow line can sit between a wide line and a far neighbour 0.52 um away, where the deck would see the narrow line alone. The kit leaves TopMetal2 under an inductor out of TM2.bR, and we do not. No primitive holds an inductor.

The fault `tracks_close` draws the Metal2 tracks of every row 0.23 um apart instead of 0.35 um. The tracks are 0.40 um wide, so M2.e asks for 0.24 um, and the widespace check must fail on the patched copy with `pairs below the space`. It fails the 33 pairs, mirrors and switches. signoff's drc passed the patched canonical pair, mirror and switch in a scratch run outside CI, because both tracks of each pair are wide.

## Latch-up check

`python -m dhara.checks.latchup` measures rule LU.b on every built layout. Every part of an N+ area outside a well (Activ outside pSD and outside NWell) must lie within 20 um of a substrate tie (Activ under pSD outside NWell). The figure of a cell is the distance from its farthest point of N+ to the nearest tie, not from the nearest edge of each N+ shape, so an N+ shape with one arm out of reach fails although its other arm lies beside a tie. The check grows the ties by a polygon inscribed in a circle and bisects on its radius, on a grid 16 times finer than the database unit, for the least radius that covers every N+ area and edge. The polygon has a vertex on each axis, so the figure is exact where the farthest part squarely faces a tie edge. Where an N+ corner is farthest, that corner's distance to the nearest tie point is computed directly, so a box that faces a tie's corner is exact too. Elsewhere the figure can be up to 1.41 dbu high or 1/16 dbu low, and a test holds it to that.

The report `build/checks/latchup.txt` gives, for each cell, the farthest distance, that point and the nearest tie point, and the farthest cell over all. A cell with no N+ outside a well says so and passes, which is the case for the PMOS pairs and mirrors, the standalone rings and the capacitor arrays. A distance above 20.000 um fails, and so do N+ with no tie in the cell, a layout that can't be read, a cell with no shapes and a grid that can't be read. The check ignores the kit's nSD block, PWell block and digital substrate layers, which no primitive draws.

The fault `guard_ring_removed_latchup` runs the patch of `guard_ring_removed` again, with the latch-up check as the command. Without its ring an NMOS pair holds no tie, and the check must print `no substrate tie`.

## Planted layouts in the kit's deck

The test layouts of both checks were also run through the kit's DRC deck with `signoff run tests/cases/planted_drc.toml --only drc`, a scratch configuration that lists them, by `tests/test_planted_drc.py`, which writes them to `build/planted` first. signoff names each broken rule of a cell, and the test compares those names with the rules our checks find broken in that cell. In `.ci/run` at 49d6430 the deck and our checks agree on every cell planted past or inside a limit:

| Cell | Drawn | Our checks | Kit's deck |
|---|---|---|---|
| `wide_m1e_fail`, `wide_m1e_pass` | Metal1 0.31 um wide, neighbour 0.21 or 0.23 um away over 1.01 um | M1.e at -0.010 um, pass | M1.e, pass |
| `wide_m2e_fail`, `wide_m2e_pass` | Metal2 0.40 um wide, 0.23 or 0.25 um over 1.01 um | M2.e at -0.010 um, pass | M2.e, pass |
| `wide_m3f_fail`, `wide_m3f_pass` | Metal3 10.01 um wide, 0.59 or 0.61 um over 10.01 um | M3.f at -0.010 um, pass | M3.f, pass |
| `wide_tm2_fail`, `wide_tm2_pass` | TopMetal2 5.01 um wide, 4.99 or 5.01 um over 50.01 um | TM2.bR at -0.010 um, pass | TM2.bR, pass |
| `lub_past`, `lub_inside` | 1 um N+ box whose far edge lies 21.01 or 19.99 um from a tie | LU.b at 21.010 um, pass at 19.990 um | LU.b, pass |

The deck reports the wide-metal violations at the same places as our check. Its messages print half the width of each rule ("wider than 0.15 um" for M1.e), while the check itself uses the whole width.

Seven more cells break a rule that the deck does not report. They are listed misses of the deck. The test expects each comparison to fail and fails if one passes, and a separate test requires our checks to flag all seven:

| Cell | Drawn | Why the deck misses it |
|---|---|---|
| `wide_m1e_both`, `wide_m2e_both`, `wide_m3f_both`, `wide_tm2_both` | two wide lines of each rule, just too close | the separation is run shielded, so a wide line hides the wide line facing it |
| `wide_m2e_notch` | one Metal2 polygon, its 0.40 um arms 0.23 um apart over 1.5 um | the same, across the notch |
| `lub_lshape` | an L of N+ whose near arm lies within 13.6 um of the tie and whose far arm ends 20.5 um away | an N+ shape passes once any part of it lies within the grown ties |
| `lub_skew` | a 1 um N+ box off the tie's corner, nearest point 20.89 um and farthest 22.21 um away | the ties are grown in forty octagon steps of 0.5 um, which reach up to about 21.7 um on a diagonal |

The first kind matters for the primitives. Every row's Metal2 tracks are 0.40 um wide, so the fault `tracks_close` puts two wide lines 0.23 um apart, and the deck passes it.

## Primitives datasheet

`doc/primitives.rst` gives, for each primitive, its purpose, its parameters and limits, its ports, the sizes on the grid and a picture, with the figures of the sign-off run at 5f87d0b. The canonical pair's tables and the summary of the run come from the run at 0f753dc, which gave the same figures for every other cell. The pictures in `doc/pictures/` are drawn by `doc/pictures.py` from the built layouts with the kit's layer colours, and must be drawn again when a generator changes what it draws.

`signoff run signoff/primitives.toml --release` was run at 5f87d0b and again at 95de698, and ended `SIGNOFF FAIL` on lvs alone both times. The release bars accept nothing open, and the five `primitives:lvs:gring_*` rows are open as faults of signoff itself, which the lock check notes as not yet confirmed on the locked list. Every other group passed as in the plain run, with 13 of 13 faults caught at 95de698. The primitives can't be released until signoff's lvs accepts a cell that holds only a tap, and no release is cut while `signoff/pending` holds the OTA and integrator rows.

## OTA

The Miller-compensated two-stage OTA is described in `doc/ota.rst`. `dhara/ota/sizing.py` sizes it from the integrator's capacitors, the switches' measured capacitance in every switch state, the settling window and the kit's device table, and `python -m dhara.ota.sizing --doc doc/ota_sizing.rst` writes every number of the sizing to `doc/ota_sizing.rst`, which a test holds equal to the code's output. `python -m dhara.ota.sizing --read-switches` first runs the switch capacitance bench on the extracted switches and rewrites `dhara/ota/switch_caps.toml`, and `--read-input` runs the sized input pair alone in ngspice at tt and rewrites the OTA's input capacitance in `dhara/ota/ota_input.toml` (136.5 fF from the operating point with the drains where the level shift puts them at tt, 139.4 fF from an AC run of the same deck). The device table `dhara/ota/devices.csv` is written by `python -m dhara.ota.devices -j 2` (about 1 s). `dhara/ota/circuit.py` builds the schematic from the sized parameters out of the project's cells (the canonical pair, a matched cascode pair, three mirrors, three groups of parallel fingers and a one-group capacitor array), and `dhara/ota/layout.py` draws the layout from the same parameters, so `python -m dhara.build` writes `build/ota/netlist/ota.spice` and `build/ota/gds/ota.gds` together (OTA layout, below).

The cascodes' gate sits one NMOS diode above the pair's tail, fed 5 uA by a PMOS mirror from the bias mirror, so the pair's drains follow the tail over supply and temperature. It replaced a stack of diodes on VSS, which left 60.9 dB of gain at ss, -40 C and 1.08 V and 47.4 dB at ff, 125 C and 1.08 V (see Crossings below). The shift costs 10 uA, so the OTA draws 185.9 to 189.5 uA on the extracted netlist at b6d7a64, and Rz now puts its zero at 1.1 times the design frequency instead of 1.2.

`signoff/ota.toml` runs `benches/ota/openloop.sp` (DC gain at 1 Hz with CL = 1 pF, the output held by a 1 GH inductor, and the unity-gain frequency with CLef), the op bench `python -m dhara.ota.op` (supply current and VDS minus VDSAT of every transistor and of each device group; a command bench that writes its deck from `benches/ota/op.sp` with one probe for each transistor it finds in the netlist, because extraction renumbers the devices), `benches/ota/psrr.sp` (PSRR at 1 MHz), `benches/ota/noise.sp` (input-referred noise at 1 MHz and over the SNR band) and `benches/ota/slew.sp` (the slower edge of a 0.3 V to 0.9 V step in unity feedback with 1 pF). Besides the locked rows it holds own rows: `gain_swing` (64.6 dB at 0.3 and 0.9 V output, which the integrator's THD row needs), `dc_gain_budget` (72.52 dB, the settling row's static share), `unity_gain_freq` (63.85 MHz, its dynamic share), `saturation_margin`, `phase_margin_plan` (65 degrees in phase P), `hold_phase_margin_plan` (50 degrees in phase I) and `dc_gain_crossings` (60 dB over the swing at 1.08 and 1.32 V and at -40 and 125 C, at every corner). Every row runs on the extracted OTA, and each one is met at tt, ss_hot and ff_cold except `phase_margin_plan`, which the extraction took below 65 degrees at ff_cold and which is a stretch row now (OTA layout, below). Stretch rows, with their figures from `signoff run signoff/ota.toml -j 6` at b6d7a64, which ended SIGNOFF PASS:

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| `psrr_1mhz` | at least 40 dB | 35.07 dB at ss_hot | missed, listed |
| `noise_1mhz` | at most 20 nV/sqrt(Hz) | 18.36 at ss_hot | met |
| `slew_rate` | at least 20 V/us | 22.19 at ff_cold | met |
| `gain_swing_margin` (own) | at least 72 dB over the swing | 67.20 dB at ss_hot, 0.3 V | missed, listed |
| `supply_budget` (own) | at most 185 uA | 189.45 uA at ff_cold | missed, listed |
| `phase_margin_plan` (own) | at least 65 degrees | 61.30 at ff_cold | missed, listed |
| `gain_swing_crossings` (own) | at least 64.6 dB at the crossings | 60.44 dB at ff, 125 C, 1.08 V, 0.9 V | missed, listed |
| `dc_gain_budget_crossings` (own) | at least 72.52 dB at the crossings | 68.14 dB at ff, 125 C, 1.08 V | missed, listed |
| `saturation_margin_crossings` (own) | at least 0 mV at the crossings | -80.98 mV at ss, 125 C, 1.08 V | missed, listed |

PSRR stays within 0.17 dB of the open-loop gain at 1 MHz at every corner on the extracted OTA, the limit that finding DR12 gives for a PMOS second stage compensated by Cc. The analysis of each miss is in `doc/ota.rst`. `python doc/plots.py` draws the Bode plots of the open loop and of the three loops, the PSRR and the noise spectrum at the three corners from a sign-off run's benches into `doc/plots/`, and `doc/ota.rst` shows them.

`benches/ota/loopgain.sp` (phase P, with DAMP low and DAMP high) and `benches/ota/holdloop.sp` (phase I) break the loop at the OTA's inverting input with a Tian probe, in the integrator's feedback network built from the extracted capacitor array and switch cells (`benches/ota/network.sp`; the three cells are listed in `signoff/ota.toml`). A 1 GH inductor from OUT to the virtual ground holds the operating point, the sweep starts at 1 kHz, 100 times above its resonance with C2 at 5 Hz, and each bench stops with an error on a lower start or when OUT sits more than 50 mV from VCM. `python -m dhara.ota.loop` reduces the probe data to the phase margin, the unity-gain frequency and the gain margin. On the extracted OTA the least phase margins are 61.30 degrees in phase P and 56.44 degrees in phase I, both at ff_cold (b6d7a64).

The faults `cc_quarter` (Cc cut to exactly a quarter), `second_stage_shrunk` (the second-stage PMOS shrunk to twelve 0.5 um fingers at L = 0.13 um) and `gain_stages_short` (that shrink with the load mirror at L = 0.13 um as well) are `[[fault]]` entries in `signoff/ota.toml`, patches on the sized parameters in `tests/faults/`, so the netlist and the layout both follow them and signoff runs them on the extracted layout. At b6d7a64 `cc_quarter` fails `phase_margin` at every corner (9.6 to 17.2 degrees) and `gain_stages_short` fails `dc_gain` at every corner (37.4 to 48.6 dB). `second_stage_shrunk` fails `dc_gain` at tt and ss_hot but reads 65.8 dB at ff_cold and passes there: a listed miss, explained in `doc/ota.rst`.

### OTA layout

`dhara/ota/layout.py` draws the OTA from the parameters that `netlist()` takes, under the same cell name, out of the project's generators: the canonical pair, the cascode pair (`dhara/cells/cascode.py`, two sides on one gate, ABBA with end dummies), the load, bias and level-shift mirrors, three groups of parallel fingers (`dhara/cells/fingers.py`: the second stage, the shift's diode and the CASC capacitor), the Cc array and the kit's rppd PCell for Rz. Every transistor group keeps its own guard ring and a ptap ring on VSS surrounds the block. The first stage (pair, cascodes, load) stands on the pair's axis with mirrored risers, the bias mirror runs along the bottom, the level shift forms a column on the left, and the second stage, Rz and Cc sit on the right. O1 leaves the load on one short Metal3 run under a VSS plate on Metal4, which the generator declares as a shield. The picture and the floorplan are in `doc/ota.rst`, Layout.

The block is 207.5 by 88.0 um (18,253 um2, `ota.area_um2`); the 200 um bias mirror row sets its width. IBIAS, INN and INP are labelled on Metal4 at the left edge, and OUT, VSS and VDD at the right edge. VDD and VSS are 3 um Metal4 rails. The kit's technology LEF (`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`) gives Metal4 an average DC current density of 2 mA/um and a via cut 0.4 mA, so each rail carries 6 mA against the block's 189.5 uA at most, and a test holds the rail to ten times the 250 uA `supply_current` limit. `make checks` judges the OTA with its declared rings, shield and centroid groups, and the centroid, rings, latch-up and widespace checks pass on it.

On the extracted netlist every locked OTA row, and every own row that gated on the schematic but one, is met at the three corners. The phase margin of phase P at ff_cold falls from 65.31 degrees on the schematic to 61.30, so the own row `phase_margin_plan` (65 degrees) is a stretch row now; the specification's 60 degrees hold. The loss comes from wiring capacitance spread over several nodes rather than one. O1, the first stage's output and the second stage's gate, costs the most (54 fF, 2.2 degrees at ff_cold), then VDD, D1 and X; with every wiring capacitor removed the margin comes back above the schematic's. `python -m dhara.ota.parasitics` measures this: it copies the extracted loop benches of each corner, removes the capacitors of one net at a time from the OTA's subcircuit and runs them again. `doc/ota.rst`, Schematic against extraction, gives each figure on both netlists and the phase margin with each node's extracted capacitance removed. Three sizing changes were tried on copies of the working tree just before b6d7a64, with `signoff sim` on the extracted layout, and none recovered it: the zero at 0.95 instead of 1.1 times the design frequency gave 61.36 degrees at ff_cold and took phase I to 54.22; a two-pole phase target of 68 instead of 65 degrees gave 57.67 degrees and 217 uA; and gm2/(wT Cc) = 7 instead of 8 gave 56.08 degrees.

### Crossings

`make crossings` runs every bench of the primitives and the OTA once, outside CI, at the five crossings of `benches/crossings/corners.toml`: ss at -40 C and 1.08 V, ff at 125 C and 1.08 V, ff at -40 C and 1.32 V, ss at 125 C with the bcs passives and ff at -40 C with the wcs passives. `benches/crossings/primitives.toml` and `benches/crossings/ota.toml` include the sign-off configurations and those corners. The figures are in `doc/primitives.rst` (run at 7e95818) and `doc/ota.rst` (run at d471b40). Each miss is mended or kept as an own row with `at =`:

- The OTA's DC gain at 1.08 V was mended with the level shift above. The own row `dc_gain_crossings` holds 60 dB there in every sign-off, and the plan's margins at 125 C and 1.08 V, which the headroom does not allow, are the stretch rows `dc_gain_budget_crossings` and `saturation_margin_crossings`.
- The canonical switch reads 2052 Ohm at ss, -40 C and 1.08 V over the `switch_ron` row's 0.2 V to 1.0 V inputs. It is kept: the phase-P switches sit at VCM, where it reads 928 Ohm, and the own row `switch_ron_vcm_cold_low` holds that to 1 kOhm in `signoff/primitives.toml`. A switch that meets the whole range (80/160 um) would add 0.36 pF to Cm and about 65 uA to the OTA. The range figure is the stretch row `switch_ron_cold_low`.
- The switch's pedestal at ff, -40 C and 1.32 V is +1.22 mV at 0.2 V input against 1 mV. It is kept as the stretch row `switch_pedestal_cold_high`; a mend changes the switch or its clocking and has not been made.

## Integrator theory

`dhara/theory/derive.py` derives the integrator as built from the charge on the virtual ground and on the output: the difference equation with finite gain, offset, Cm and C3, the alpha, beta and gamma indices exactly and to first order, K, CLef, the values at the switching edge, the slew time, first- and second-order settling, and the least A0 and fT for a given settling window. `dhara/theory/model.py` evaluates it. The OTA sizing takes K, CLef, the step factor and both requirements from it, and `model.evaluate` gives alpha, beta, gamma and the settling error for any OTA gain, unity-gain frequency, slew rate, capacitor set and window. `doc/derivation.rst` explains the derivation. Its tables, generated by `python -m dhara.theory.report --doc doc/derivation_table.rst` and held equal to the code by a test, set each formula of "Switched-capacitor integrators", sections 2.1, 2.2, 3.1 and 3.3.1 to 3.5.1, against the derivation, with a computed verdict and an example at the integrator's values for each one that differs. Among those that differ are the printed alpha, beta and gamma of section 2.2, the slew time of section 3.3.4, and the least A0 of section 3.5.1, which leaves out K (66.0 dB printed, 72.5 dB derived).

## Met rows

`signoff/met` lists every item that has passed in a sign-off run so far, by its key (for example `primitives:spec:mirror_ratio_error` or `primitives:lvs:mirror_n_w2_l1_1to4`). It is written by `python -m dhara.pending --write-met` from the three `build/signoff/NAME/report.json`, which adds what the last runs met to what the file held. Stretch rows stay out of it, because the pending script handles them. A key once met stays in the file, so that a later miss can't be hidden by listing the row again.

The pending script then fails when a row of `signoff/pending` names a met key, as the key itself, a wildcard that matches it or a `NAME:CHECK` prefix. A test on the committed files holds the same rule. `make test` does not run `--write-met`, so CI never writes the file. It is run after a sign-off run that meets new rows, and the file is committed with the change. Dropping a key means editing the file.

## Tests

`make test` runs pytest, the centroid, rings, plates, widespace and latchup checks on every grid cell (and the first four on the OTA), `signoff run` on `signoff/primitives.toml`, `signoff/ota.toml` and `signoff/integrator.toml`, and `python -m dhara.pending`, and then prints `signoff/pending`. `.ci/run` checks that the tools are present and calls `make test`, which prints the time of each stage.

pytest covers the bad parameters of every generator (each raises `ParameterError` and writes nothing), the device lists of schematic and layout, the mirror's row patterns (symmetric, with every ratio kept and the doubling rule) and the grid against the sign-off configuration. It also runs the pair bench in ngspice on the schematic at tt with side A made 2 percent wider, and compares the offset with the imbalance current over the pair's transconductance from two more runs (-1.256 mV against -1.259 mV), so a wrong sign or a factor of 2 in the bench fails.

The centroid check is tested on small layouts that `tests/cases/centroid/layouts.py` draws without PCells. A group 1 dbu off passes and 2 dbu off fails, a declared spread of 500 dbu passes at 499 and fails at 502, and an offset in y fails. Three groups with unequal offsets in three orders must name the same two extremes, and two groups in both orders must name the offset one. A count that differs from the schematic, a group that no device reaches, a missing, truncated or empty GDS, a wrong cell name, an unreadable netlist and a cell with no grouping each fail. `tests/faults/pair_abab.patch` is applied to a copy of the tree, and the check must then fail on exactly the eleven one-row cells, by the device pitch that the clean layout shows (2.03 um on the canonical pair).

pytest also runs the mirror bench on the schematic at tt with the four output devices made 1 percent wider. The ratio error must come out at 1 percent within 20 percent. The kit's effective width is about 0.2 um less than the drawn 2 um, so the test gives 1.117 percent (pytest at 9618c1b), and a wrong sign or a factor of 2 fails. With equal devices the error must be under 0.001 percent.

The theory's tests compare every derived quantity at one point with a calculation that does not use the derivation. `tests/charges.py` solves the switched capacitors numerically, phase by phase, from the charge on each floating net, and must give the model's alpha, beta, gamma, K, CLef and edge values to 1e-9 with DAMP low and high. `tests/cases/theory/onepole.sp`, a behavioural one-pole OTA with a current limit around ideal switches, must give the model's edge values, slew time, time constant, dynamic error, settled output and offset response within 0.1 to 1 percent. A bad capacitor, gain, frequency, slew rate or window must raise an error naming it, and 44 ns and 50 ns windows must give fT in the ratio 50/44 (finding L17). The formula comparison is tested on made-up cases: a factor of 1.000001 or a swapped sign differs, a wrong first-order term differs, and the sign of k is read both ways.

The rings check is tested on small layouts that `tests/cases/rings/layouts.py` draws without PCells. A clean p ring, a clean n ring, a ring that holds no device and two rings on two nets pass. The ring deleted, a cut in its Activ or in its Metal1, its contacts removed, its label on another net, the ring beside the devices, one gate outside it, a bar across it (two holes), a p ring declared where an n ring is drawn and one ring declared twice each fail. A missing, garbled or empty GDS, a wrong cell, a wrong database unit, a cell with no ring declared, and a missing, garbled or wrong grid file each fail. The shield cases pass a plate over its route and fail the plate removed, the plate 0.1 um short (the uncovered 0.04 um2 is checked to 1 percent), a plate on another net and a protected net that is not drawn. Two shields with unequal uncovered areas, in both orders, each report their own area. `tests/test_guardring.py` does the same on the built canonical pair, whose ring deleted and one tap segment cut must fail while the clean cell passes.

For the contact reach, the clean drawn ring must report the distance of its farthest corner, which the test works out from the contact positions (0.658 um), within 5 nm above it. A tap stub whose end lies 0.99 um from the nearest contact passes and one at 1.01 um fails. Two gaps in the contact rows of one ring (1.437 and 0.946 um), in both orders, must report the wider as the farthest, and two rings with those gaps, in both orders, each report and are judged on their own. For the shield tracks, a track across the gates passes and a track 0.01 um short fails with a 0.010 um gap. The track removed, on VDD, unlabelled and labelled but not joined to the ring each fail, naming what lies in the band. A p ring with its clocks below the gates and an n ring with them above, 0.01 and 0.05 um short, in both orders, each report their own length. A ring on the track's net that is missing or doubled, a ring without gates, a screened net not drawn inside the ring, a clock track level with the gates, clock tracks on both sides and six bad declarations each fail. On the built canonical switch both tracks pass, and the same GDS with the shield Metal2 removed fails over the whole span of the gates.

The capacitor array's tests cover its bad parameters, the column shapes (symmetric, with the doubled counts kept, the middle dummy column where two equal columns would meet, and dummy columns on both sides of every column of an isolated group in four arrays), the unit side against the kit's area and perimeter capacitance within 0.3 % from 14 to 1200 fF, the same units in schematic and layout and a pin on every port. The centroid check is run on arrays that the generator draws. A C1 unit moved by 8 dbu moves the centroid of its 8 units by exactly 1 dbu and passes, and 9 dbu fails. A C2 unit moved 20 dbu in y fails, and two groups moved by unequal amounts, in both orders, each fail with their own offset. The 1:2 array with its odd group moved off the middle fails for both groups by the expected pitch. An extra unit in the schematic, a missing, truncated or plate-less GDS, an unreadable netlist, mixed transistor and capacitor groupings and an unknown reference each fail.

The plates check is run on the plain 8:16:8 array with a Metal4 spur added from a B2 exit strap. A spur that stops at the edge of a C1 unit's footprint passes and one that reaches 5 nm into it fails. Two spurs of unequal size (0.03 and 0.15 um2), in both orders, must report the larger one as the worst. An undeclared pair, a declared pair with no unit, no declared pair, a wrong cell and a missing, truncated or plate-less GDS each fail. For the crossings, a B1 Metal5 box that stops at the edge of the T2 bus passes and one 5 nm over it fails with 0.01 um2. A B1 box under a C2 unit is reported as crossing T2 on MIM, and two crossings of unequal area (1.0 and 0.2 um2), in both orders, report the larger as the worst. B2 under the T2 bus, B1 under the B2 bus and T1 over the T3 bus pass, each shown by the reader to lie on its net over the bus. For the dummy ring, the ring dummy beside a C2 unit passes at the pitch and fails when moved 1 dbu in any of four directions. A dummy deleted on each of the four sides fails and names that side, a plate 5 nm smaller in place of a neighbour fails, a declared pitch 5 nm off fails every unit, and a pitch that is missing, zero, negative, not a finite number or off the database grid fails. The clean plain array passes with its 32 active units judged, and the grid arrays are judged by the check itself in `make test`.

The caps bench runs in ngspice on the canonical schematic at tt, where C1 must be 499.712 fF within 0.01 %, which is also the hand value that the post step computes, and C2 twice that. The same schematic with one C2 unit moved onto D gives +6.67 % (16/15 - 1). The post step is fed bench outputs of 1, 1.015, 2 and 0.5 times the hand value and must print 0, 1.5, 100 and -50 %. With `SIGNOFF_CAP=wcs` it must scale the area term by 1.1. A missing output, no `c1_ff`, two of them, `nan`, no corner and an unknown corner each exit 1 without a figure. The coupling figures are tested on the same schematic: a 1 fF capacitor added on each of the four couplings in turn must read 1 fF on that figure and 0 on the others, with C1 unchanged, and two added couplings of 0.3 and 0.7 fF, and of 0.3 and -0.5 fF, in both orders, must give 0.7 and 0.5 fF as `c1_coupling_ff`.

The switch's tests cover its bad parameters, the finger split, the same devices in schematic and layout, and dummies of exactly half the width on the opposite clock, in the schematic and in the drawn GDS. They also check the ports, and that the bench instantiates the canonical switch, which is on the grid. On the schematic at tt, `ron_ohm` must match a sweep with 10 uA forced into B within 2 % (118.7 against 119.0 Ohm), and removing the dummies must raise the pedestal above 10 mV and to more than 5 times its value with them (+46.5 against -1.32 mV). These figures were computed as the tests compute them, at commit cd52eb4. The kit's pre-layout models add overlap capacitance that the extracted netlist does not hold, which is why the schematic and the extracted pedestal differ.

The switch without dummies is tested for its name, the device roles and widths, the alternating source side, the same main fingers as the switch with dummies, the same devices in schematic and layout for every grid switch, a drawn GDS that holds only main fingers, and a `dummies` value that is not a bool (`"none"`, `0`, `None`), which is refused. A width that does not split must name its neighbours, for 1.89, 2.15, 6.005, 10.05 and 10.06 um (10.04 and 10.08 um for the last two) and at both ends (0.29 and 320.01 um), and every width so named must build. `tests/test_switch_caps.py` runs the switch_caps bench on the schematics at tt. A 50 fF capacitor added on each driven node must raise that figure alone, by 50 fF within 0.01 fF, and the off figure without dummies must lie within 25 % of the hand calculation of `switch_caps_hand.py`, which fails on a missing or garbled model card. `tests/test_switch_edges.py` measures the bench's clock edges: `tskew` = 10 ps must make CKB cross 10 ps after CK and -5 ps 5 ps before, within 0.05 ps, and the 10 to 90 % time must be 0.8 times `tedge`.

`tests/test_pair_caps_bench.py` runs the pair_caps bench on the canonical schematic at tt. A 1 fF capacitor added on each net must raise that net's figure alone by 1 fF, and one added from each net to S must raise both its total and its coupling to S. 1 fF moved from D2-S to D2-B must leave the drain totals equal and show in the coupling to S. The largest of the four imbalances is picked by magnitude in both orders, totals against couplings, with its sign, and an imbalance of 1.99 % lies inside the row and 2.01 % outside it, on each net's total and on the couplings of D1 and G2. On the schematic the bench's G1 and D1 must equal the sum over the eight side-A fingers of the operating-point capacitances (cgg with both overlaps, and cdd with the drain overlap and junction) within 0.2 % (183.222 against 183.222 fF, 38.981 against 38.979 fF). A pair with no capacitance prints no figure, and a missing pair fails the run.

`tests/test_guardring.py` checks that each standalone ring's netlist holds exactly one `ptap1` or `ntap1` line on B with the drawn tap area and perimeter, for every grid ring, and that the marker shapes and label are drawn. The rings check must fail a ring with its label missing or wrong, with its Substrate 5 nm short, and a pair's ring under a full marker or a 5 nm sliver of one.

`tests/test_devices.py` compares one nmos point at tt and one pmos point at ss_hot of the device table with a direct ngspice operating point (gm/ID within 2 %, current per um within 3 %), and checks the lookup's interpolation and its refusals. `tests/test_sizing.py` checks K, CLef, the DC gain and the unity-gain frequency against hand calculations written in the test for C1 = 0.5 pF, C2 = 1 pF, CL = 1 pF and Cm = 0.38 pF (K = 0.532, CLef = 1.468 pF, 57.3 MHz), and gm1 = wT Cc and Rz = 1/gm2 + 1/(1.2 wT Cc) for the sized OTA. A negative load, a zero clock, a window that is zero, negative or longer than half a period, and six other bad inputs each raise an error that names the parameter, and a switch file that is missing or garbled fails. Two modes in both orders must give the least K and the largest CLef. `tests/test_ota_circuit.py` checks the ports, the cells used and their sizes, that no own subcircuit carries a parameter, which side each input drives, the nets of every group and ten bad parameter sets. `tests/test_ota_benches.py` runs both OTA benches at tt on the schematic: the DC gain must lie within 1.5 dB of the stages' gm/gds at the operating point, the unity-gain frequency within 30 % of gm1/(2 pi Cc), the supply current within 1 % of its branches, and unity feedback at 1.15 V must show the second stage out of saturation. The bench's CLef must be the sizing's and its DC loop must resonate below 1 mHz. `tests/test_sizing.py` also holds the mode table to a hand sum of the switch file's figures, the OTA input's reduction to a hand sum over two made-up fingers, and the committed input figure to a fresh ngspice run of the sized pair (within 0.2 %) and to the AC reading (within 5 %); a missing, doubled or garbled figure and a missing or garbled file fail.

`tests/test_groups.py` covers the cascode pair and the finger groups: their names, the same devices in schematic and layout for the OTA's sizes and two more, a pin on every port, the ABBA order, drain tracks with the same neighbours on both sides, rings that hold every device, and eight bad parameter sets (an odd cascode count among them), each refused with nothing written. `tests/test_sizing.py` holds the even rounding of the cascode count. `tests/test_ota_layout.py` checks that the OTA's parts hold the schematic's 134 transistors and Rz and that the block draws them all, that the six ports are labelled on Metal4 within 1.5 um of their edges, that the pair, the cascodes and the load share one axis to 10 nm, that the D1/D2 and X/O1 risers are mirrored about it within 5 nm and equal in length within 10 nm, that the rails carry ten times the 250 uA `supply_current` limit at the Metal4 current density that the kit's technology LEF gives, that the declared rings count every device, and that a missing pin and an odd cascode count are refused. `tests/faults/ota_shield_removed.patch` takes away the VSS plate over O1 between the load and the second stage in a copy of the tree, and the rings check must then fail the OTA's shield and nothing else.

`tests/test_checks_blocks.py` holds the checks' reading of hierarchical netlists to a two-level case with the expected devices and nets, and a subcircuit called with the wrong node count, an undefined one and two that call themselves, directly or in a loop, fail. Each check must fail the OTA, and exit non-zero, when its GDS, its generator or one of its declarations is missing. `tests/test_op_bench.py` covers the op command: the flattening of a hierarchical and of an extracted netlist with split nodes, the least margin taken in both orders, a device with drain and source on one net left out, a device 0.5 mV into triode read as -0.5 mV, and a missing netlist, header, cell, group or reading, a garbled line, an ngspice error and a time-out, each of which exits 1 without a figure. On the schematic at tt every group figure agrees with the old probes by schematic name within 1 mV (within 0.1 uV in the run at b6d7a64).

`tests/test_parasitics.py` covers the parasitics study's script: removing a net takes exactly the capacitor lines that touch it or its pieces, keeps a net whose name only starts alike (o10 beside o1) and leaves the other subcircuits alone, and a missing net, a garbled capacitor line and a netlist without the OTA fail. The net whose removal raises the margin most is named with unequal rises in both orders, and a failed ngspice run, a post without a margin and a missing run folder stop the study. On a small RC bench of its own, removing a net's capacitor moves the pole as 1/(2 pi R C) says, within 0.03 %.

`tests/test_loop.py` feeds the loop reduction synthetic loops swept as the benches sweep, from 1 kHz to 10 GHz at 20 points a decade: phase margins of 59, 61 and -5 degrees come back within 0.5 degree, two 0 dB crossings in both orders (the worse first, and the worse second) report the worse, and a point exactly on 0 dB counts once. A loop without a crossing fails, and a sweep that starts 1, 10 or 99 times above the DC path's resonance fails while 100 and 101 times pass. A missing, truncated, garbled, binary or cut raw file fails, OUT 51 mV from VCM fails and 49 mV passes, and the worse of two loops is printed in both orders of their names. Middlebrook's combination is held to the return ratio of a small loaded break worked out by nodal analysis. `tests/test_loop_benches.py` runs the loop benches at tt on the schematic: with 10 nA forced into each virtual ground OUT stays at 600.6 mV, while the same current through 1 TOhm in place of the inductor stops the bench with its 50 mV error, and a sweep from 1 Hz stops both benches. As a second method, a plain AC run with each gate driven by an ideal source at the closed loop's virtual-ground level, and a replica OTA loading the virtual ground, must give the same phase margin within 1 degree and the same unity-gain frequency within 2 % (76.44 and 70.77 degrees by the probe against 76.44 and 70.78 degrees, for DAMP low and high, at the sizing of fcc359a). The openloop bench must stop on a gain read less than 100 times above its DC loop's resonance or outside its sweep.

`tests/test_stretch_benches.py` runs the psrr, noise and slew benches at tt on the schematic against second methods. PSRR must lie within 3 dB of |A(1 MHz)| from the open-loop bench, with the supply gain within 3 dB of 1 (38.25 against 38.14 dB at d471b40), so a factor of two fails. The band noise must lie within 0.7 to 1.4 times a hand calculation from the pair's and the load's gm and current and the kit's PSP flicker and thermal parameters, and the slew rate of a 0.2 V step from VCM, rising and falling, within 0.7 to 1.4 times the pair's tail current over Cc followed by linear settling with Cc/gm1. The full 0.3 V to 0.9 V step is a listed miss (strict xfail): at 0.3 V the pair keeps 15.6 of its 33.5 uA, and the bench reads 28 V/us against about 67 V/us. The raw files that the benches write are read back and must agree with the printed figures, and each bench must stop when its DC path is broken: the PSRR read 5 % inside its resonance limit stops and 5 % outside runs, OUT 55 mV from VCM stops and 45 mV runs, a noise band from 0.1 mHz stops, and the slew bench stops on a 0.2 V offset in its loop and on a level it never reaches.

`tests/test_plots.py` runs `doc/plots.py` on a small tree of bench output in `tests/cases/plots/` (probe files trimmed from a sign-off run, and open-loop, PSRR and noise files from the small linear model `responses.sp`). Each of the six PNG files must be written, the loop gain plotted at one frequency must equal the Middlebrook combination worked out in the test, and the unity-gain frequency, the PSRR and the noise at 1 MHz must match hand values. Each input missing in turn, a missing vector, a garbled file, a sweep that ends short of 1 MHz, noise that is not positive and a loop without a 0 dB crossing must each fail with the file's name and write no PNG.

`tests/test_build.py` builds a grid with two refused entries between good ones, which must give exactly two lines, no traceback and exit 1, with the good cells built and nothing written for the refused ones. A size given as a flag or as text (a pair's `w` or `rows`, a mirror's `w`, a ring's `ring`) is refused in one line each. An unknown parameter, an unknown kind, a garbled file, a kind that is not an array of tables and a missing file each fail in one line and write nothing.

The kit's PCell library writes each preprocessed module into the temporary folder under a fixed name, so `dhara.pdk.pcell_library` first gives its process a new temporary folder of its own, removed at exit. The checks do not load the library. `tests/test_build.py` runs two builds of the whole grid at once into separate folders, with a folder standing in the shared temporary folder where the kit would write its bondpad module, so a build that wrote there would crash. Both must finish, with every layout equal by XOR and every netlist equal.

The widespace check is tested on lines that `tests/cases/widespace/layouts.py` draws from plain boxes. Each rule is run just past and just inside its width, run and space, for example Metal2 0.40 um wide with 0.23 um (fails by 0.010 um) and 0.25 um (passes) over a 1.01 um run, 0.391 um wide at 0.239 um over 1.001 um (fails by 0.001 um), 0.39 um wide (not wide) and runs of 1.00 and 0.99 um (not counted). A space equal to the rule's passes with a margin of 0. The margin must equal the drawn space less the kit's, worked out in the test. A notch of one polygon, two wide lines facing each other, a far neighbour outside the search window, two neighbours at unequal spaces in both orders (the nearer is reported) and two cells with unequal margins in both orders (the smaller is named) are covered, and a cell that breaks M2.e and M3.f must name both. A slanted edge, a cell with no judged metal, a missing, empty or garbled GDS, a wrong cell, a grid that can't be read and nothing to judge each fail.

The latch-up check is tested on boxes that `tests/cases/latchup/layouts.py` draws. An N+ box whose far edge lies 19.99 or 20.000 um from a tie passes and one at 20.001 or 20.01 um fails, each at that distance to the nm and at the right point. The L-shape fails at its far arm, while its near arm alone lies within 13.6 um. A box facing a tie's corner must give the hypotenuse worked out in the test, rounded up to the nm (12 and 16 um give 20.000 um and pass, 12.001 and 16 um fail), and a bar between two ties, whose farthest point is no corner, must lie within the stated resolution of 9 um times the square root of 2. Two cells at 5 and 7.5 um in both orders must name the farther, a cell with no N+ passes and says so, and N+ with no tie, a missing, empty, garbled or blank GDS, a wrong cell, four bad grids and nothing to judge each fail. The check is also run on the whole grid built into a temporary folder, where exactly the NMOS pairs and mirrors and the switches hold N+ and every cell passes.

`tests/test_planted_drc.py` runs the kit's deck on the planted layouts as described in section Planted layouts in the kit's deck. The configuration must list exactly the cells the generators write, and every cell must be judged.

`tests/test_pictures.py` builds the five pictured cells and the OTA into a temporary folder and runs `doc/pictures.py` on them. Each PNG must be 800 x 600 pixels and under 150 kB. Each layout missing in turn, the OTA's too, and a garbled, empty or truncated GDS or another cell's GDS, must exit non-zero and write nothing.

`tests/test_pending.py` runs the pending script on a small project in `tests/cases/pending/`. A missed row that is not listed fails and a listed row that was met fails, each with two stretch rows in both orders. A reason without the last figure, a row not measured and not named by an `unbuilt:` row, a listed row that is no stretch row, a missing, garbled or spec-less report, and a missing `signoff/pending` each fail. A met row added to pending fails as the key, as a wildcard and as a `NAME:CHECK` prefix, and the clean list passes. The writer keeps an old met row that the new report lacks and leaves out stretch rows and failed items, and a missing or garbled report or `signoff/met` line fails.

Stage times of `.ci/run` with an empty HOME on clean clones of commit ca951b1, on 8 cores and pinned to 2 cores (`taskset -c 0,1`):

| Stage | 8 cores, s | 2 cores, s |
|---|---|---|
| venv | 34 | 35 |
| build | 4 | 4 |
| pytest | 199 | 198 |
| checks | 25 | 25 |
| signoff primitives | 77 | 228 |
| signoff ota | 129 | 352 |
| signoff integrator | 0 | 0 |
| total | 468 | 842 |

Both runs had 946 pytest cases passed and 8 listed misses expected to fail (the 7 of the kit's deck and the full-step slew case), and ended with the same verdicts. pytest grew from 175 s at 5643c88 with the theory's tests, of which the comparison of the printed formulas takes about 23 s. The OTA's stage runs drc, lvs and pex on the OTA, every bench on its extracted netlist, and three faults that each build, extract and simulate a patched layout.

## Repository

| Path | Contents |
|---|---|
| `dhara/pdk.py` | layers, the rules the generators use, PCell access |
| `dhara/layout/` | drawing helpers: boxes, vias, contacts, labels and pins |
| `dhara/cells/` | one module per primitive, each with `netlist()` and `layout()` |
| `dhara/build.py` | builds the grid into `build/primitives` and the OTA's schematic into `build/ota` |
| `dhara/ota/` | the OTA: device table and its generator, sizing, the switch and input capacitances it reads, the Hdl21 circuit, and the loop-gain reduction `loop.py` |
| `dhara/theory/` | the integrator's theory: the sympy derivation, the printed formulas it is compared with, the numeric model and the generator of `doc/derivation_table.rst` |
| `dhara/checks/` | our own layout checks: centroid, rings, plates, widespace and latchup, and the reader of a capacitor array's nets (`mim.py`) |
| `dhara/pending.py` | holds `signoff/pending` to the stretch rows and to `signoff/met`, and writes `signoff/met` |
| `benches/` | ngspice decks, by design |
| `signoff/` | configurations, the locked limits, `pending` and `met` |
| `tests/cases/` | our own inputs: the test grid, bad grids, the drawn layouts of the checks' tests, the loop reduction's raw files, the theory's behavioural deck and the scratch configuration `planted_drc.toml` |
| `tests/faults/` | planted faults, as patches applied to a copy |
| `doc/` | `design_review.rst`, the primitives datasheet `primitives.rst`, its pictures in `pictures/` with their script `pictures.py`, the OTA's description `ota.rst` and its generated sizing page `ota_sizing.rst`, and the integrator's theory `derivation.rst` with its generated tables `derivation_table.rst` |

Built files go to `build/`, which is not committed.
