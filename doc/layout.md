# Layout

Every leaf cell is drawn by the row-cell generator in `prairie.rowcell`, in tiers of one row height (7.0 um) with the `vss` rail and its substrate tie on the bottom edge and the `vdd` rail and its N-well tie on the top edge. The rails are 0.36 um of Metal1 inside the outline, so cells abut in a row, and a tier stacked on a flipped one shares its rail. A cell with more than one tier (`dcvs_ff`, `dcvs_ff_out`, and `ramp_stage`, whose ramp source and its reference take the upper tier) names the devices of each tier in its description.

| region of a tier, from the `vss` edge | height (um) |
|---|---|
| rail and substrate tie | 0.36 |
| to the NMOS diffusion (pSD.j, poly end cap) | 0.30 |
| NMOS fingers, up to | 2.00 |
| band of gate contacts, four grid rows | 1.53 |
| PMOS fingers, up to | 2.00 |
| pSD past the PMOS gates, then pSD.d to the tie | 0.48 |
| N-well tie and rail | 0.33 |

The devices stand on a grid of 255 nm slots, source and drain strips on even slots and gates between, so the contacted gate pitch is 510 nm. A device wider than its row is folded into equal fingers on the 5 nm grid, so 4 um PMOS fingers become two of 2 um. Neighbouring fingers share a strip where they share a net and have the same width; otherwise the diffusion breaks, which costs one slot. The NMOS and PMOS devices of one input are paired into one column in the cell's order, and their poly runs straight through the band. The fingers of a device are joined by a poly bar 70 nm clear of the diffusion, and the gates are taken to Metal1 in the band by one contact for every run of at most eight gates, on the middle half of the run. A finger under 300 nm takes 300 nm of diffusion under its strips and stands two slots from them.

The wiring inside a cell is on Metal1 and Metal2 over the devices, on a grid of 255 nm by 250 nm. Metal1 runs up the strips and along the band, Metal2 anywhere but the cell's outer grid rows. Each node and wire is a square of 300 nm on Metal1 and 290 nm on Metal2, so every shape of another net is kept its space in both directions, which is stricter than the deck's Euclidean corners. A negotiated router joins the terminals of each net: every net is routed alone against the fixed shapes, wires of other nets only cost more each round, and the nets that still clash are routed again, for up to 100 rounds. A cell whose wiring does not close is planned again with wider breaks, up to three times, before the drawing fails. Every signal pin is a straight Metal2 run of three nodes inside the cell, and the net's other Metal2 is offered to the placer too. A cell is at least 1.0 um plus 0.7 um a signal pin wide, so that the placer finds a column for each pin.

The rppd resistors of `bias` stand in bays of their own beside the devices, where the N-well, its tie and the PMOS select are left out.

The rows were first 6.0 um high, with NMOS fingers up to 1.14 um. The 2 um NMOS devices of the block then folded into twice their fingers, and the extracted block had 322 devices against 232 with the two-row cells, which made the sign-off's benches about 43 % slower, 3370 s against 2352 s for the spec check of `.ci/run` on 2 cores (c4e2ad9 against 2010c35). At 7.0 um the block has 258 devices, and the leaf cells of `clkgen` cover 1149 um2 against 1172 um2 at 6.0 um.

A cell whose description carries a floorplan is drawn by `prairie.place` from its leaf cells. Each leaf cell is drawn once and placed as an instance, so a block's GDS holds every leaf cell once. A floorplan entry `INST/SUB` opens the placed instance `INST` and puts its subcell `SUB` in that row, and a cell of two tiers is named in both of its rows. These blocks are drawn this way:

| cell | floorplan, bottom row first |
|---|---|
| `delay_path` | `ST DEC`, then `ST RES`, then `BIAS` |
| `delay_path_taps` | `BIAS`, then `MIR ST SEL`, then `DEC RES CHAIN` |
| `clkgen` | `PATH/ST IN PATH/DEC FF`, then `PATH/ST PATH/RES FF`, then `PATH/BIAS SYNC` |

`clkgen` opens `PATH`, so the delay path's four cells stand in the block's own rows and `delay_path` is not placed inside it. A new block needs only its instances and a floorplan in `prairie/cells.py`. The writers are not touched.

## Placement and routing

The leaf cells stand in rows of one tier (7.0 um) and one width. Every odd row is mirrored, so two neighbouring rows share the rail on their common edge and the rails alternate `vss`, `vdd`, `vss` up the block. A cell of two tiers starts on an even row. The cells of a row abut, left to right in the floorplan's order, and a cell of two tiers stands as far right as its furthest left neighbour in either of its rows. The block is as wide as its widest row, and shorter rows end short of it.

- Where two cells of a row leave a gap, the rails are bridged on Metal1, and the N-well and pSD are bridged too where the gap is under NW.b (0.62 um) or pSD.b (0.31 um). Facing ties of two rows stand 60 nm either side of the shared rail line, and the gap between them is filled with Activ where both rows have a tie, so that Act.b holds.
- Each cell may be turned left to right. The placer turns one cell at a time where that shortens the half perimeter of the nets between cells, until no turn helps.
- Nets between cells are routed over the rows on Metal3, which runs along the rows, and Metal4, which runs across them, on the row cells' own grid of 255 nm by 250 nm. A node is a 290 nm square and nodes of different nets keep 210 nm apart. Each net starts at its Metal2 nodes in the leaf cells through Via2, and a negotiated A* router joins them as in the row cells. No Via3 is placed on a pin's own node, so that no Metal3 island under M3.d's least area is left between a Via2 and a Via3.
- A cell may name quiet nets (`ramp_stage` names its ramp node `s`). Every node over the quiet net's wiring, strips and the gates that it drives costs 200 against 10 for a plain step, so other nets cross it only where a detour would be more than about 20 nodes long.
- A 1 um Metal5 strap runs over every rail line, and single-cut stacks from Metal1 to Metal5 reach the rail about every 5 um where the cells' Metal2 leaves room, at least one on every piece of rail. The `vss` straps end on a 1 um spine over the left end of the rows and the `vdd` straps on one over the right end, so the two combs interleave and each strap stops 0.6 um short of the other supply's spine. A block too narrow for both combs is refused.
- The block's signal pins are Metal3 stubs from the router's side columns to the outline, over the ring. Its supply pins are the Metal5 spines.

Port labels of the leaf cells stay in their own cells, and `delay_path` and `clkgen` pass signoff's `lvs` check with them.

### Area

`clkgen` measures 62.71 x 24.65 um, 1545.8 um2 by signoff's `area` figure at 3d7a7f2, against the 2000 um2 of the `area` row and the plan's aim of 1200 um2. The seven leaf cells take 1170.1 um2 of it, the empty ends of the two lower rows right of the flip-flop 84.7 um2, and the ring with its clearance, the spines and the pin stubs the other 291.0 um2. These parts were measured on the placed instances of `build/gds/clkgen.gds` from `make views` at 3d7a7f2. The top row (`bias` and `rsync`, 59.2 um) sets the width, and `bias` alone is 338.3 um2, so the aim needs smaller leaf cells rather than another placement. In the placement before this one (8a99c7b), each subcell was a row of its own width with routing channels between rows, and the block measured 4175 um2. `delay_path` now measures 1009.8 um2 and `delay_path_taps` 1006.7 um2, in the same run.

![clkgen](clkgen.png)

The picture is `doc/clkgen.png`, made by `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/picture.py -rd gds=build/gds/clkgen.gds -rd png=doc/clkgen.png` after `make views` at 3d7a7f2. The ramp stage's two tiers are at the lower left, the flip-flop's at the lower right, and `bias` with its two resistors at the upper left.

## Coupling onto the ramp node

The path was tuned on `ramp_stage` alone, so the block's wires must add little coupling from the clock's nets onto the ramp node `s` and the detector output `dlb` (design review, F12). `ramp_stage` declares `s` quiet, and the block's router keeps its Metal3 and Metal4 off the node's metal and the gates that it drives wherever it can. `dlb` is a pin and is routed to the restoring gate like any other net.

`python3 studies/coupling.py` sums the extracted wiring capacitors (`Cw`) between each of the two nets and every other net, in the extracted `clkgen` and in the extraction of `ramp_stage` alone, and names the cell's nets as the block does through the ports of `PATH` and `ST` in `prairie.cells` (`clkb` is `ckb`, `dlb` is `xpath_dlb`, `s` is `xpath_xst_s`). The clock nets are those that move on every cycle of `clk` in the `phases` runs of the wiring report: `clk`, `ckb`, `ck`, `pd`, `xsync_ckf`, `xpath_dlb` and `xpath_xres_pm`. The capacitance of `s` itself, banks and devices included, is measured by an AC run of the extracted block at tt and 1.2 V, with `clk` high so that the clamp is off, `s` held at 0 V and at 0.4 V, just under the detector's threshold, and at 1 and 10 GHz. Below 1 GHz the source's gate follows `s` through the mirror and adds about 160 fF at 1 MHz, which the edge of a clock net does not see. The step on `s` takes every clock net as switching the same way at once, dV = 1.2 V x C added / C(s), with the least C(s) of each code. The study fails on a missing or unreadable netlist, a netlist without its subcircuit, a line or value that it cannot read, a cell whose ports differ from its description, and a victim or clock net that is absent.

We ran it on the views of 3d7a7f2 with the study of e607ff1, after `make views`, `signoff extract signoff/clkgen.toml clkgen` and `signoff extract signoff/clkgen.toml ramp_stage --to build/extracted` (sha256 6c99400733e3 and 71a48b802967), as `python3 studies/coupling.py build/extracted/clkgen.spice --cell build/extracted/ramp_stage.spice`, in 5 s on one core. On `s`:

| aggressor | `clkgen` (fF) | `ramp_stage` (fF) | added (fF) |
|---|---:|---:|---:|
| `xpath_ibias` | 2.356 | 2.371 | -0.015 |
| `xpath_dlb` (clock) | 0.546 | 0.425 | +0.121 |
| `ckb` (clock) | 0.354 | 0.225 | +0.129 |
| `xpath_thb1` | 0.172 | 0.140 | +0.032 |
| `xpath_thb2` | 0.145 | 0.126 | +0.019 |
| `xpath_xbias_vbn` | 0.043 | 0 | +0.043 |
| `clk` (clock) | 0.041 | 0 | +0.041 |
| `xpath_xbias_ns` | 0.035 | 0 | +0.035 |
| `pd` (clock) | 0.002 | 0 | +0.002 |
| clock nets together | 0.945 | 0.650 | +0.295 |
| every aggressor together | 4.331 | 3.919 | +0.413 |
| every net, `vdd` and `vss` included | 11.218 | 10.401 | +0.817 |

The bank nodes (`xpath_xst_b1` to `b3`, 0.28, 0.22 and 0.11 fF) and `xpath_thb3` (0.03 fF) are the same in both and are left out of the table.

| code | least C(s) (fF), at 0 V and 10 GHz | step from the added clock coupling (mV) | step from all clock coupling in `clkgen` (mV) |
|---|---:|---:|---:|
| 0 | 44.89 | +7.89 | +25.27 |
| 1 | 47.59 | +7.44 | +23.83 |
| 2 | 50.28 | +7.05 | +22.56 |
| 3 | 53.02 | +6.68 | +21.39 |

The block adds 0.30 fF of clock coupling to the 0.65 fF that the cell has of its own, 0.13 fF of it from `ckb` and 0.12 fF from the stage's own output `dlb`, so the worst step that the tuning did not see is 7.9 mV at code 0. On `dlb` the block adds 6.72 fF of wiring to the 2.09 fF of the cell, because the net leaves the cell for the restoring gate beside `ckb`, which goes to the same gate:

| aggressor | `clkgen` (fF) | `ramp_stage` (fF) | added (fF) |
|---|---:|---:|---:|
| `ckb` (clock) | 3.625 | 0 | +3.625 |
| `xpath_xst_s` | 0.546 | 0.425 | +0.121 |
| `xpath_ibias` | 0.420 | 0.021 | +0.398 |
| `pd` (clock) | 0.257 | 0 | +0.257 |
| `xpath_xres_pm` (clock) | 0.209 | 0 | +0.209 |
| `clk` (clock) | 0.077 | 0 | +0.077 |
| clock nets together | 4.168 | 0 | +4.168 |
| every aggressor together | 5.406 | 0.618 | +4.789 |
| every net, `vdd` and `vss` included | 8.806 | 2.091 | +6.715 |

On the views of 52a3871, before cells were turned, the same study gave 0.18 fF of added clock coupling on `s` and 0.19 fF from `ckb` on `dlb`, where `thb2` (2.68 fF) ran beside it instead. Turning the cells brought the route of `ckb` beside `dlb` from `ST` to `RES`. The capacitance of `dlb` was not measured, so no step is given for it. Not run: the other corners, the corners' own supplies, and a transient of the path with and without the block's wiring, so the shift of the delay that these steps cause is not known beyond the extracted benches of the sign-off run.

## Supply drop

`python3 studies/ir_drop.py` runs the `phases` bench on `clkgen` extracted with wire resistance (`signoff extract signoff/ir.toml clkgen --to build/extracted_rc`, `parasitics = "rc"`) and writes every piece of `vdd` and `vss` that the extraction splits the nets into. For each supply it gives the largest difference between the pin and any piece over the run, signed so that a drop narrows the devices' supply, and the peak current through the pin. The study fails when the supplies are not split into pieces, when a piece hangs on no resistor to the pin, and on a netlist older than the layout. Its hand case is two rails of known resistance carrying a known pulse (`tests/cases/ir_drop/`).

On the layout of 3d7a7f2 (the extraction's sha256 6ec7d67e85f8), at ff, 1.2 V and code 3, run at 611b124 in about 7 minutes on one core:

| supply | largest drop (mV) | at (ns) | pieces | peak current (mA) | at (ns) |
|---|---:|---:|---:|---:|---:|
| `vdd` | 29.94 (2.5 % of 1.2 V) | 67.31 | 95 | 4.06 | 67.31 |
| `vss` | 23.42 | 7.12 | 190 | 3.59 | 4.13 |

The worst pieces of `vdd` are each shared by two devices, and their drop comes at the peak current of the run. Not run: the other corners and codes, and the sign-off benches on the extraction with wire resistance, so no row of the specification sees the drop yet (design review R17-4).

## Guard ring

`clkgen` declares a P+ substrate ring on `vss`, 0.6 um of diffusion 1 um outside everything else (`prairie.ring`). Its contacts are four array instances. The `vss` spine reaches the ring through three Metal5 straps, each with a stack of two cuts a level down to the ring's Metal1, placed clear of the pin stubs on that side. The `vss` pin is on the spine alone, so that a router outside the block never returns its current through the ring, and the ring's Metal1 carries a label without a pin, which the guard-ring check and LVS read. The rows keep their own ties, so the ring is not needed for LU.b. `make checks` runs the `guard_ring` check on every cell that declares a ring, and the `guard_ring_removed` fault leaves the ring out of the drawing.

## Latch-up

`make checks` measures LU.b on every cell with `prairie.checks.lu_b`. It takes the N+ Activ outside NWell of the flattened cell, channels included as in the kit's deck, and finds the largest Euclidean distance from any point of it to the nearest substrate tie, which is pSD Activ outside NWell carrying a Cont under Metal1. The ties are grown by an inscribed 256-gon and the radius is bisected to 1 nm, so a figure is never under the true distance and at most 4 nm over it near the 20 um limit. On the layouts of 28099d2, `clkgen` and `delay_path` both measure 2.33 um (margin 17.67 um), set by the rail ties of the row cells, and no other cell measures more. On the flipped rows of 3d7a7f2, `make checks` gives `clkgen` 2.330 um again (margin 17.670 um).

## Size

Before placement the block was drawn flat by the two-row generator, and after extraction it did not work. We ran the `phases` bench on that layout in this landing's work, on a tree that was not committed, with the same cells as af8a900 but the first restoring gate and detector sizes:

| layout | outline (um) | area (um2) | GDS (KB) | `phases` after extraction |
|---|---|---|---|---|
| flat, one strip | 173.4 x 21.6 | 3745 | 145 | no figure at ss, where the phases stopped alternating or `pd` never rose, and 963 to 984 uA at tt |
| placed, four subcells in three rows and a ring, at af8a900 | 62.8 x 92.4 | 5798 | 178 | every code and corner measured, gaps and fall time met |
| placed, final flip-flop cells (240 nm between nets, larger clock buffer, reset pull-downs, NOR3 enables) | 69.2 x 92.9 | 6430 | 182 | every code and corner measured; gaps, fall time and reset met |
| placed, transistors drawn as whole units | 59.4 x 92.4 | 5481 | 89 | every code and corner measured; gaps, fall time and reset met |
| placed, the steered ramp as the path (cb11200) | 73.7 x 74.6 | 5496 | 79.8 | every code and corner measured; gaps, fall time, reset and overlap met |

On the flat strip `phi2` ran beside the master's node `m` with about 9 fF of coupling, and `ckb`, `pd` and the bias nodes ran beside each other for up to 170 um. Placed, the block's nets between subcells carry 441 fF of wiring capacitance in all, 42 fF of it on `ckb` and 31 fF on `pd`, by `signoff extract` on commit af8a900's layout. We tried two other floorplans of the same rows. Neither lowered the wiring on `ckb` or in all.

The last two rows' areas are signoff's `clkgen.area_um2` in the sign-off runs of the final flip-flop cells (doc/flipflop.md) and of the whole units (below), and each GDS is `build/gds/clkgen.gds` from `make views`.

## Row cells against the two-row cells

The leaf cells were redrawn by the row-cell generator on the same circuits, and the block is placed as before. Each figure below names where it was taken: the two-row cells at 3113589 and the row cells at 8a99c7b, both by `make views`, `python3 studies/density.py`, `signoff run --only lvs` (areas) and `signoff extract` with `python3 studies/wiring.py` (wiring).

| leaf cell of `clkgen` | um2/um before | um2/um after | limit | area before (um2) | area after (um2) | GDS before (KB) | GDS after (KB) |
|---|---|---|---|---|---|---|---|
| `clkbuf` | 2.36 | 1.41 | 1.87 | 70.7 | 42.4 | 6.7 | 4.4 |
| `decoder2` | 11.52 | 7.05 | 2.90 | 51.9 | 31.7 | 7.9 | 5.3 |
| `ramp_stage` | 5.11 | 4.46 | 1.94 | 375.3 | 327.6 | 13.9 | 12.8 |
| `restore` | 2.26 | 1.59 | 1.82 | 110.7 | 78.1 | 7.5 | 6.2 |
| `bias` | 9.35 | 5.44 | 1.92 | 564.1 | 328.0 | 22.2 | 20.1 |
| `rsync` | 6.95 | 2.92 | 2.15 | 203.1 | 85.3 | 14.3 | 11.2 |
| `dcvs_ff_out` | 3.25 | 1.37 | 1.94 | 607.5 | 256.2 | 20.3 | 28.0 |

The limit is 1.5 times the kit's standard cells, 1.8 um2/um for devices of 4 um or more and 2.9 for smaller ones, weighted by gate width over the cell's devices (`studies/density.py`). The kit's own cells measure 1.22 (`sg13g2_inv_8`), 1.16 (`inv_16`), 1.95 (`nand2_1`), 1.60 (`nor3_1`) and 2.48 (`dfrbp_1`) by the same script. Four cells still miss and are listed in `signoff/pending`:

- `decoder2` holds ten devices of 0.3 and 0.6 um and is kept 4.5 um wide, so that the placer finds a column for each of its five pins.
- `bias` has two rppd resistors in bays of their own and a start-up device of l = 6 um.
- `ramp_stage` keeps the ramp source and its reference in a tier of their own (22 fingers at l = 0.5 um, no NMOS) over the rest.
- `rsync` has small devices of unequal width, so its rows break at most neighbours.

| figure | before (3113589) | after (8a99c7b) |
|---|---|---|
| `clkgen` with its ring (um2) | 5496 | 4175 |
| `delay_path` placed (um2) | 2274 | 1617 |
| leaf cells of `clkgen` (um2) | 1983 | 1149 |
| devices in the extracted `clkgen` | 232 | 258 |
| largest GDS | `clkgen`, 79.8 KB | `clkgen`, 94.6 KB |
| wiring on `ckb` (fF) | 45.1 | 32.1 |
| wiring on `pd` (fF) | 22.4 | 13.9 |
| wiring on the ramp node `s`, in `clkgen` (fF) | 14.8 | 10.8 |
| wiring on `s` in `ramp_stage` alone (fF) | 14.5 | 10.4 |

The wiring of a net is the sum of every extracted wiring capacitor on it, coupling included. The GDS grew, because the row cells place a Via1 or a gate contact as one instance each and their routes merge into polygons of many corners, where the two-row cells drew each transistor as arrays of one cell. Drawing the strips and fingers as arrays of one cell, shorter names for the small cells and a dearer via in the router took `dcvs_ff_out` from 55.7 to 29.4 KB while the generator was written, but `clkgen` stays over the 50 KB of the plan.

## Transistors drawn as whole units, before the row cells

Drawing each transistor as one unit shortened the rows and shrank every GDS. The figures below come from `signoff run signoff/clkgen.toml` on the commit that brought it in (8 cores, SIGNOFF OPEN; lock, rebuilt, lef, lvs, pex and drc passed on all 19 cells, and the 3 planted faults were caught), against the run of the final flip-flop cells (doc/flipflop.md). Current is at 1.2 V, the other figures at the corner's own supply, all after extraction.

| figure | tt | ss | ff |
|---|---|---|---|
| gap12 / gap21, least over codes (ps) | 259.5 / 255.8 (was 260.8 / 256.2) | 228.5 / 231.5 (was 242.4 / 244.2) | 295.7 / 293.4 (was 297.6 / 294.6) |
| fall time, worst (ps) | 23.3 (was 24.0) | 36.5 (was 37.6) | 16.5 (was 16.8) |
| reset_align, misaligned releases | 0 | 0 | 0 |
| supply current (uA) | 819 to 864 (was 874 to 918) | 817 to 854 (was 873 to 908) | 841 to 893 (was 895 to 948) |
| t_r from clk less t_f (ps) | 147 to 148 (was 156 to 157) | 205 to 228 (was 218 to 252) | 105 to 107 (was 112 to 114) |
| path D at code 0 / 3 (ps) | 127.2 / 247.8 | 185.6 / 307.9 | 89.3 / 204.8 |
| path shift (ps/mV) | 0.40 (was 0.41) | 0.65 (was 0.67) | 0.23 (was 0.24) |
| predicted duty at code 3 (%) | 37.4 (was 37.5) | 40.4 (was 40.7) | 35.2 (was 35.3) |

| cell | outline before (um) | outline after (um) | GDS before (KB) | GDS after (KB) |
|---|---|---|---|---|
| `clkgen` | 69.25 x 92.85 (6430 um2) | 59.35 x 92.35 (5481 um2) | 185.9 | 89.2 |
| `delay_path` | 54.22 x 53.67 (2910 um2) | 44.83 x 52.67 (2361 um2) | 114.4 | 56.9 |
| `dcvs_ff_out` | 60.69 x 11.96 | 50.79 x 11.96 | 44.2 | 20.3 |
| `bias` | 44.55 x 15.46 | 37.71 x 14.96 | 39.7 | 22.3 |
| `restore` | 22.20 x 8.96 | 13.08 x 8.46 | 17.3 | 10.4 |

Every other cell's GDS is under 17 KB. The GDS sizes are from `make views` on the same tree, and the areas are signoff's `area_um2` figures.

## GDS size

`clkgen` still misses the plan's 50 KB, which holds each cell's file with its whole hierarchy, and so does the tap path cell `delay_path_taps` (82.3 KB at 8a99c7b), which the block does not use. These attempts are recorded:

| attempt | commit | `clkgen.gds` (KB) | `delay_path.gds` (KB) |
|---|---|---|---|
| ring and tie contacts as arrays, each leaf cell drawn once, one unit cell for each PCell variant and row | af8a900 | 178 | 114 |
| transistors drawn as whole units with arrays of fingers, strips and contacts, stubs as arrays of one cell | working tree before b38b3ce | 97 | 62 |
| strip stubs level with the gate contact, so one stub cell serves a track, and one gate head cell | b38b3ce | 89 | 57 |
| the steered ramp in place of the first built path, its source, clamp, banks and detector in one row cell | cb11200 | 79.8 | 48.1 |
| leaf cells redrawn in row cells, strips and fingers as arrays of one cell, short names for the small cells | 8a99c7b | 94.6 | 48.0 |

The second and third rows were measured on `make views` of the working tree, the third committed at b38b3ce, and the fourth on `make views` of cb11200, where `delay_path` came under 50 KB. In the third, `clkgen.gds` holds about 1400 records: the nine leaf cells take 44 KB (`dcvs_ff_out` alone 10 KB, each transistor costing a unit, a gate stub and one or two arrays of stubs), the placement of `clkgen` and `delay_path` 16 KB, the 32 unit cells 13 KB, the stub, strip and finger cells 13 KB and the two resistor PCells 7 KB. Under 50 KB would need about half of the records of the leaf cells and of the placement gone, which this generator cannot give. The row-cell generator of the fifth row shares diffusion and wires its cells on Metal1 and Metal2, but it places every Via1 and gate contact as an instance of its own and its routes merge into polygons of many corners, so some leaf cells grew: `dcvs_ff_out` from 20.3 to 28.0 KB, while `bias`, `ramp_stage` and the small cells shrank. The misses stay listed in `signoff/pending` with these figures, for the placement in flipped rows, which must also take the channels' records away.

## Departures from the plan

- The plan routes the nets between cells over the rows and adds a channel only where a row needs a track more. The router closes every net over the rows of the three placed blocks, so no channel is drawn, and a block whose nets do not close over the rows fails to draw.
- The plan keeps the clock nets clear of the ramp node and the detector. The router charges a toll over the ramp node's own metal and gates instead of a keep-out, and the detector output `dlb` is not protected (Coupling onto the ramp node).
- The row cells carry their own ties and no N-well ring is declared, so `clkgen` has the substrate ring alone.
- The plan draws devices as SG13_dev PCells with the PCell's ng. The generator draws transistors itself, folded into the fingers that its row holds, and keeps the PCells for resistors only. A finger under 300 nm is drawn with 300 nm of diffusion under its strips, as the PCell draws it. LVS compares the folded device with the description's within 1 %, after parallel fingers are merged, so the descriptions keep their own finger counts.
- The fresh review of the placement in flipped rows is in `doc/design_review.rst` (R17-1 to R17-14), that of the row-cell generator (R16-1 to R16-9), and the review of the generator before it (G1 to G8).
