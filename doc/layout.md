# Layout

Every leaf cell is drawn by the two-row generator in `prairie.draw`: an NMOS row over its own substrate tie and `vss` rail, a PMOS row under its own N-well tie and `vdd` rail, and the cell's nets on Metal3 tracks in the channel between the rows. NMOS stubs run on Metal2 and PMOS stubs on Metal4.

A cell whose description carries a floorplan is drawn by `prairie.place` as its subcells. Each subcell is drawn once and placed as an instance, so a block's GDS holds every leaf cell once. `delay_path` and `clkgen` are drawn this way:

| cell | floorplan, bottom row first |
|---|---|
| `delay_path` | `BIAS`, then `MIR`, then `SEL ST RES`, then `DEC` |
| `clkgen` | `PATH`, then `FF`, then `IN SYNC` |

A new block needs only its instances and a floorplan in `prairie/cells.py`. The writers are not touched.

## Placement and routing

The cells of a row stand 1 um apart with their bottoms aligned. A routing channel runs below, between and above the rows.

- Each net between subcells gets a Metal4 track in one channel, the one that needs the least climbing. Nets whose spans leave room share a track.
- Each pin reaches its track through a Metal5 column. A column starts on the net's own Metal4 stub, on a stack from one of its Metal2 stubs, on a stack from its Metal3 track, or on a short extension of that track past the cell's wiring, whichever is free first. Metal5 is free inside every leaf cell, so a column may cross other cells.
- Two columns of different nets keep 230 nm apart where their rows or channels overlap. Where two columns meet one channel from opposite sides at one x, the track of the column from below is placed below the other's.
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
| placed, final cells of this landing (240 nm between nets, larger clock buffer, reset pull-downs, NOR3 enables) | 69.2 x 92.9 | 6430 | 182 | every code and corner measured; gaps, fall time and reset met |

On the flat strip `phi2` ran beside the master's node `m` with about 9 fF of coupling, and `ckb`, `pd` and the bias nodes ran beside each other for up to 170 um. Placed, the block's nets between subcells carry 441 fF of wiring capacitance in all, 42 fF of it on `ckb` and 31 fF on `pd`, by `signoff extract` on commit af8a900's layout. We tried two other floorplans of the same rows. Neither lowered the wiring on `ckb` or in all.

The last row's area is signoff's `clkgen.area_um2` in the sign-off run of the final cells (doc/flipflop.md), and its GDS is `build/gds/clkgen.gds` from `make views`. The picture is `doc/clkgen.png`, made by `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/picture.py -rd gds=build/gds/clkgen.gds -rd png=doc/clkgen.png` after `make`.

![clkgen](clkgen.png)

The block misses both the `area` row and the 50 KB limit on a GDS. The leaf cells alone cover about 2300 um2, because the two-row generator gives each cell a full channel of tracks and draws every device in units of at most two fingers. The placement itself adds channels, spines and the ring. Denser leaf cells and fewer PCell variants are the next steps, and both misses are listed in `signoff/pending`.

## Departures from the plan

- The plan places rows that share their rails, with alternate rows flipped. The generator's cells differ in height, so rows are not flipped. The rails of a row are bridged instead, and the supplies run in the channels.
- The row cells carry their own ties and no N-well ring is declared, so `clkgen` has the substrate ring alone.
