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

A cell whose description carries a floorplan is drawn by `prairie.place` as its subcells. Each subcell is drawn once and placed as an instance, so a block's GDS holds every leaf cell once. `delay_path` and `clkgen` are drawn this way:

| cell | floorplan, bottom row first |
|---|---|
| `delay_path` | `BIAS`, then `DEC ST RES` |
| `delay_path_taps` | `BIAS`, then `MIR`, then `SEL DEC`, then `CHAIN ST RES` |
| `clkgen` | `PATH`, then `FF`, then `IN SYNC` |

A new block needs only its instances and a floorplan in `prairie/cells.py`. The writers are not touched.

## Placement and routing

The cells of a row stand 1 um apart with their bottoms aligned. A routing channel runs below, between and above the rows.

- Each net between subcells gets a Metal4 track in one channel, the one that needs the least climbing. Nets whose spans leave room share a track.
- Each pin reaches its track through a Metal5 column. A column starts on a stack from one of the net's Metal2 nodes in the row cell, or, where no column fits over them, on a stack at the end of a Metal3 jog of up to 4 um from one of them. Row cells leave Metal3 to Metal5 free, so a column may cross other cells.
- Two columns of different nets keep 230 nm apart where their rows or channels overlap. Where two columns meet one channel from opposite sides at one x, the track of the column from below is placed below the other's, with a free track between them, because each column runs 250 nm past its own track. Without the free track the first drawing of the ramp failed M5.b, and the first drawing of the tap path shorted `sp` to `eb1`.
- The rails of a row at one height are bridged on Metal1 across the gaps. One wide column takes each such rail to the channel on its own side of the row, so a rail on the bottom edge goes down and one on the top edge up, and the shared rail in the middle of a two-tier cell goes down for `vss` and up for `vdd`, across the other tier on Metal5. A 1 um Metal5 spine at the left edge (`vss`) and at the right edge (`vdd`) joins the supply tracks of every channel through via arrays (`Drawing.strap`).
- The block's signal pins are its Metal4 tracks, and its supply pins are the spines. A placed subcell such as `PATH` is reached the same way, through Via4 on its tracks and from the ends of its spines.

Port labels of the leaf cells stay in their own cells, and `delay_path` and `clkgen` pass signoff's `lvs` check with them.

## Guard ring

`clkgen` declares a P+ substrate ring on `vss`, 0.6 um of diffusion 1 um outside everything else (`prairie.ring`). Its contacts are four array instances. The `vss` spine reaches the ring through a Metal5 strap and three stacks down to the ring's Metal1, and the ring carries the `vss` pin. The rows keep their own ties, so the ring is not needed for LU.b. `make checks` runs the `guard_ring` check on every cell that declares a ring, and the `guard_ring_removed` fault leaves the ring out of the drawing.

## Latch-up

`make checks` measures LU.b on every cell with `prairie.checks.lu_b`. It takes the N+ Activ outside NWell of the flattened cell, channels included as in the kit's deck, and finds the largest Euclidean distance from any point of it to the nearest substrate tie, which is pSD Activ outside NWell carrying a Cont under Metal1. The ties are grown by an inscribed 256-gon and the radius is bisected to 1 nm, so a figure is never under the true distance and at most 4 nm over it near the 20 um limit. On the layouts of 28099d2, `clkgen` and `delay_path` both measure 2.33 um (margin 17.67 um), set by the rail ties of the row cells, and no other cell measures more.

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

The last two rows' areas are signoff's `clkgen.area_um2` in the sign-off runs of the final flip-flop cells (doc/flipflop.md) and of the whole units (below), and each GDS is `build/gds/clkgen.gds` from `make views`. The picture is `doc/clkgen.png`, made by `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/picture.py -rd gds=build/gds/clkgen.gds -rd png=doc/clkgen.png` after `make`.

![clkgen](clkgen.png)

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

- The plan places the leaf cells in rows of one width, alternate rows flipped onto shared rails, with the nets over the rows. The leaf cells are ready for that, and a cell of two tiers already shares its middle rail, but the block is still placed as before, each subcell a row of its own width with channels between the rows. The placement in flipped rows is the next work item.
- The row cells carry their own ties and no N-well ring is declared, so `clkgen` has the substrate ring alone.
- The plan draws devices as SG13_dev PCells with the PCell's ng. The generator draws transistors itself, folded into the fingers that its row holds, and keeps the PCells for resistors only. A finger under 300 nm is drawn with 300 nm of diffusion under its strips, as the PCell draws it. LVS compares the folded device with the description's within 1 %, after parallel fingers are merged, so the descriptions keep their own finger counts.
- The fresh review of the row-cell generator is in `doc/design_review.rst` (R16-1 to R16-9), and the review of the generator before it (G1 to G8).
