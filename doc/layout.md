# Layout

Every leaf cell is drawn by the row-cell generator in `prairie.rowcell`, in tiers of one row height (6.0 um) with the `vss` rail and its substrate tie on the bottom edge and the `vdd` rail and its N-well tie on the top edge. The rails are 0.36 um of Metal1 inside the outline, so cells abut in a row, and a tier stacked on a flipped one shares its rail. A cell with more than one tier (`dcvs_ff`, `dcvs_ff_out`, and `ramp_stage`, whose ramp source and its reference take the upper tier) names the devices of each tier in its description.

| region of a tier, from the `vss` edge | height (um) |
|---|---|
| rail and substrate tie | 0.36 |
| to the NMOS diffusion (pSD.j, poly end cap) | 0.30 |
| NMOS fingers, up to | 1.14 |
| band of gate contacts, four grid rows | 1.39 |
| PMOS fingers, up to | 2.00 |
| pSD past the PMOS gates, then pSD.d to the tie | 0.48 |
| N-well tie and rail | 0.33 |

The devices stand on a grid of 255 nm slots, source and drain strips on even slots and gates between, so the contacted gate pitch is 510 nm. A device wider than its row is folded into equal fingers on the 5 nm grid, so 2 um NMOS fingers become two of 1 um and 4 um PMOS fingers two of 2 um. Neighbouring fingers share a strip where they share a net and have the same width; otherwise the diffusion breaks, which costs one slot. The NMOS and PMOS devices of one input are paired into one column in the cell's order, and their poly runs straight through the band. The fingers of a device are joined by a poly bar 70 nm clear of the diffusion, and one gate contact on the middle half of the device takes the gate to Metal1 in the band. A finger under 300 nm takes 300 nm of diffusion under its strips and stands two slots from them.

The wiring inside a cell is on Metal1 and Metal2 over the devices, on a grid of 255 nm by 250 nm. Metal1 runs up the strips and along the band, Metal2 anywhere but the cell's outer grid rows. Each node and wire is a square of 300 nm on Metal1 and 290 nm on Metal2, so every shape of another net is kept its space in both directions, which is stricter than the deck's Euclidean corners. A negotiated router joins the terminals of each net: every net is routed alone against the fixed shapes, wires of other nets only cost more each round, and the nets that still clash are routed again, for up to 100 rounds. A cell whose wiring does not close is planned again with wider breaks, up to three times, before the drawing fails. Every signal pin is a straight Metal2 run of three nodes inside the cell, and the net's other Metal2 is offered to the placer too. A cell is at least 1.0 um plus 0.7 um a signal pin wide, so that the placer finds a column for each pin.

The rppd resistors of `bias` stand in bays of their own beside the devices, where the N-well, its tie and the PMOS select are left out.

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
- Each pin reaches its track through a Metal5 column. A column starts on the net's own Metal4 stub, on a stack from one of its Metal2 stubs, on a stack from its Metal3 track, or on a short extension of that track past the cell's wiring, whichever is free first. Metal5 is free inside every leaf cell, so a column may cross other cells.
- Two columns of different nets keep 230 nm apart where their rows or channels overlap. Where two columns meet one channel from opposite sides at one x, the track of the column from below is placed below the other's, with a free track between them, because each column runs 250 nm past its own track. Without the free track the first drawing of the ramp failed M5.b, and the first drawing of the tap path shorted `sp` to `eb1`.
- The `vss` rails of a row are bridged on Metal1 across the gaps, and so are the `vdd` rails. One wide column a row takes `vss` down to the channel below and `vdd` up to the channel above, so supply columns never cross a row. A 1 um Metal5 spine at the left edge (`vss`) and at the right edge (`vdd`) joins the supply tracks of every channel through via arrays (`Drawing.strap`).
- The block's signal pins are its Metal4 tracks, and its supply pins are the spines. A placed subcell such as `PATH` is reached the same way, through Via4 on its tracks and from the ends of its spines.

Port labels of the leaf cells stay in their own cells, and `delay_path` and `clkgen` pass signoff's `lvs` check with them.

## Guard ring

`clkgen` declares a P+ substrate ring on `vss`, 0.6 um of diffusion 1 um outside everything else (`prairie.ring`). Its contacts are four array instances. The `vss` spine reaches the ring through a Metal5 strap and three stacks down to the ring's Metal1, and the ring carries the `vss` pin. The rows keep their own ties, so the ring is not needed for LU.b. `make checks` runs the `guard_ring` check on every cell that declares a ring, and the `guard_ring_removed` fault leaves the ring out of the drawing.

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

## Transistors drawn as whole units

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

`clkgen` still misses the plan's 50 KB, which holds each cell's file with its whole hierarchy, and so does the tap path cell `delay_path_taps` (67.2 KB), which the block does not use. These attempts are recorded:

| attempt | commit | `clkgen.gds` (KB) | `delay_path.gds` (KB) |
|---|---|---|---|
| ring and tie contacts as arrays, each leaf cell drawn once, one unit cell for each PCell variant and row | af8a900 | 178 | 114 |
| transistors drawn as whole units with arrays of fingers, strips and contacts, stubs as arrays of one cell | working tree before b38b3ce | 97 | 62 |
| strip stubs level with the gate contact, so one stub cell serves a track, and one gate head cell | b38b3ce | 89 | 57 |
| the steered ramp in place of the first built path, its source, clamp, banks and detector in one row cell | cb11200 | 79.8 | 48.1 |

The second and third rows were measured on `make views` of the working tree, the third committed at b38b3ce, and the fourth on `make views` of cb11200, where `delay_path` came under 50 KB. In the third, `clkgen.gds` holds about 1400 records: the nine leaf cells take 44 KB (`dcvs_ff_out` alone 10 KB, each transistor costing a unit, a gate stub and one or two arrays of stubs), the placement of `clkgen` and `delay_path` 16 KB, the 32 unit cells 13 KB, the stub, strip and finger cells 13 KB and the two resistor PCells 7 KB. Under 50 KB would need about half of the records of the leaf cells and of the placement gone, which this generator cannot give. A generator that shares diffusion between neighbouring devices and joins strips of one net in Metal1 before they reach the channel is the next step, and the misses stay listed in `signoff/pending` with these figures.

## Departures from the plan

- The plan places rows that share their rails, with alternate rows flipped. The generator's cells differ in height, so rows are not flipped. The rails of a row are bridged instead, and the supplies run in the channels.
- The row cells carry their own ties and no N-well ring is declared, so `clkgen` has the substrate ring alone.
- The plan draws devices as SG13_dev PCells, multi-finger devices with the PCell's ng, and counts on about ten PCell variants. The generator draws transistors itself instead, as whole units with the PCell's geometry, and keeps the PCells for fingers under 300 nm and for resistors. The fresh review of this change is in `doc/design_review.rst` (G1 to G8).
