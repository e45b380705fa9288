# The block against equation (1) and under mismatch

## Duty against equation (1)

The `codes` bench runs the extracted `clkgen` at each code in turn (alterparam and reset), 47 ns a code, and measures the 32 input cycles after 14.5 ns, 12 ns after `rst` falls. The mean D is then within 0.08 ps of its mean over the last 8 cycles of a 53 ns run, at codes 0 and 3 at every corner, and a duty within 0.002 point (the 53 ns run of e2783f2). Beside the block it places a lone copy of the block's delay path, from which D is taken. The deck is written by `prairie.benches` from `clkgen`'s own description, so the copy is always the cell of `clkgen`'s path instance (S5). The copy is driven by a copy of the block's clock buffer and loaded by copies of the block's other subcells, on nets and a supply of their own, so that its `ckb` and `pd` carry the same devices as in the block. The top level's wiring is missing from the copy, and the bench prints D of the block's own path beside it (`d_blockN_ps`) to show what that costs. In the placement before the flipped rows it cost 1.4 to 1.7 ps at every code and corner, under 0.1 point of duty. Since `clkgen` opens `PATH` into its own rows, the routes between the path's cells in the block differ from those of `delay_path` drawn alone, and in the `signoff sim signoff/clkgen.toml codes` run on the flipped rows (the tree of db01c96 with the copy made of `delay_path`) the block's D is longer by 3.9 to 4.9 ps at tt, 3.2 to 4.0 ps at ss and 3.5 to 4.2 ps at ff. A copy made of the path's leaf cells alone, with no routes between them, was tried on the same layout and gave 10.6 to 15.0 ps (sign-off run of 3d7a7f2), so the copy stays the path cell (design review R17-3).

The bench prints, per corner:

| figure | what it is |
|---|---|
| `dN_ps` | D at code N, the lone path's `ckb` falling to its `pd` rising at vdd/2, mean over the measured cycles |
| `predictedN_pct` | equation (1) of the Karlsson paper (section 4) on that D, 25 + D / 2 ns x 100 % |
| `duty1_cN_pct`, `duty2_cN_pct` | mean high time of each phase at vdd/2 over 2 ns |
| `trN_ps`, `tfN_ps`, `skew_ps` | the block's t_r (`ckb` rising to a phase rising), t_f (`pd` rising to a phase falling) and their difference, means |
| `duty_error_pts` | largest distance of either phase's duty from equation (1), over the four codes |
| `monotonic`, `duty_step_pts`, `duty_top_pct` | 1 when both phases' duty rises strictly with the code, the least rise, and the lower duty at code 3 |

A phase pair that overlaps or stops alternating, a missing `pd` pulse, or a D that drifts by more than 1 ps over the measured cycles fails the run.

Figures after extraction, from `signoff sim signoff/clkgen.toml codes` on the tree of dfe94d8 (10 ps step). The whole `signoff run` on e2783f2, which measured from 20.5 ns in runs of 53 ns, gave the same figures within 0.1 ps and 0.01 point.

| corner | code | D (ps) | D in the block (ps) | equation (1) (%) | phi1 (%) | phi2 (%) | error (points) | t_r (ps) | t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 348.6 | 350.2 | 42.43 | 39.79 | 39.82 | 2.63 | 92.8 | 35.0 |
| tt | 1 | 373.7 | 375.4 | 43.69 | 41.02 | 41.05 | 2.67 | 93.7 | 35.3 |
| tt | 2 | 398.6 | 400.2 | 44.93 | 42.03 | 42.17 | 2.90 | 98.4 | 35.7 |
| tt | 3 | 423.3 | 425.0 | 46.17 | 42.53 | 42.88 | 3.64 | 111.6 | 36.6 |
| ss | 0 | 342.4 | 343.9 | 42.12 | 37.64 | 37.80 | 4.48 | 147.3 | 53.7 |
| ss | 1 | 363.7 | 365.2 | 43.19 | 38.12 | 38.49 | 5.07 | 157.9 | 54.0 |
| ss | 2 | 385.0 | 386.5 | 44.25 | 38.37 | 38.87 | 5.88 | 172.8 | 54.6 |
| ss | 3 | 406.5 | 408.1 | 45.32 | 38.55 | 39.08 | 6.77 | 190.1 | 55.7 |
| ff | 0 | 301.6 | 303.1 | 40.08 | 38.52 | 38.57 | 1.56 | 65.1 | 24.0 |
| ff | 1 | 325.4 | 326.9 | 41.27 | 39.72 | 39.77 | 1.55 | 65.0 | 24.2 |
| ff | 2 | 348.9 | 350.3 | 42.45 | 40.92 | 40.97 | 1.53 | 65.1 | 24.7 |
| ff | 3 | 372.3 | 373.8 | 43.62 | 42.11 | 42.13 | 1.51 | 65.2 | 24.8 |

`duty_error` (at most 2 points) is met at ff only and is listed. The duty lies under equation (1) at every code, because t_r exceeds t_f by 58 to 75 ps at tt and by 94 to 134 ps at ss (the stretch row `rise_fall_skew`, 25 ps). At tt and ss t_r also grows with the code. The phase that ends late holds the other phase's enable (the interlock of review F2), so the duty rises by only 0.18 to 0.50 points a code there, against the 1 point of `duty_step`. `duty_monotonic` is met at every corner. `duty_reach` (stretch, at least 40 %) misses at ss with 38.5 %.

## Gaps under mismatch

The `gaps_mc` bench runs the block at code 3 for 24.5 ns, one fixed-seed mismatch sample a run, 30 samples at each corner. From 3 ns, after the release of `rst` at 2.42 ns, it takes the least gaps over every input cycle and the peak of the lower phase (`overlap_pct`, the stretch row `overlap_mc`). A sample whose phases overlap at vdd/2 or stop alternating, that has fewer than 10 rises of each phase, or whose `pd` misses a cycle, gives no figure and fails every row of the bench. It is never dropped. The bench prints the overlap first, so the log of a failing sample still holds it.

Figures from the whole `signoff run signoff/clkgen.toml` on the tree of b68bd4a:

| corner | failing samples | least gap12 of the rest (ps) | least gap21 of the rest (ps) | lower phase of the rest (% of vdd) |
|---|---|---|---|---|
| tt | 1 of 30 (19): `pd` never reaches vdd/2 (it peaks at 0.575 V), so its ramp does not trip within the half period; its phases alternate, the clamps end each phase at the clock's fall, its least gap is 148.8 ps and its lower phase 4.32 % | 130.9 | 131.5 | 3.12 to 3.94 |
| ss | none | 205.2 | 204.9 | 3.20 to 4.37 |
| ff | none | 89.6 | 90.6 | 2.67 to 3.33 |

The failing sample's gap and D were read from its `gaps_mc.txt` with the figures of `studies/late_pd.py`. `gap12_mc` and `gap21_mc` (at least 50 ps over all 30 samples) and `overlap_mc` stay listed while sample 19 fails. The mismatch draws follow the devices of the netlist, so a sample's number names a different draw whenever a cell gains or loses devices, and the failing numbers of earlier layouts are not comparable.

The short run is held to the long one by `tests/test_gaps_mc_settle.py`, which runs one mismatch sample of the schematic block at tt for the bench's 24.5 ns and for the 67.5 ns of the `phases` bench and compares the least gaps within 1 ps. On the extracted block at 20.5 ns, sample 1 agreed within 0.38 ps at tt and ss (`python3 studies/step_check.py --stop 67.5n` on two run folders of `signoff sim signoff/clkgen.toml gaps_mc`, when the bench read the last 8 input cycles).

## After the redraw in row cells

The leaf cells were redrawn by the row-cell generator on the same circuits (`doc/layout.md`). The whole `signoff run` on 8a99c7b (SIGNOFF OPEN) gave these figures after extraction:

| corner | code | D (ps) | D in the block (ps) | equation (1) (%) | phi1 (%) | phi2 (%) | error (points) | t_r (ps) | t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 305.1 | 306.4 | 40.26 | 37.71 | 37.71 | 2.55 | 87.4 | 31.6 |
| tt | 1 | 328.2 | 329.5 | 41.41 | 38.88 | 38.88 | 2.53 | 87.6 | 31.7 |
| tt | 2 | 351.6 | 352.9 | 42.58 | 40.07 | 40.07 | 2.51 | 88.0 | 31.9 |
| tt | 3 | 374.4 | 375.7 | 43.72 | 41.22 | 41.22 | 2.50 | 88.7 | 32.3 |
| ss | 0 | 305.9 | 307.4 | 40.30 | 36.39 | 36.37 | 3.93 | 131.5 | 48.7 |
| ss | 1 | 325.4 | 326.7 | 41.27 | 37.34 | 37.31 | 3.96 | 132.5 | 48.8 |
| ss | 2 | 345.5 | 346.8 | 42.27 | 38.29 | 38.22 | 4.06 | 134.7 | 49.0 |
| ss | 3 | 365.2 | 366.5 | 43.26 | 39.09 | 38.93 | 4.33 | 140.4 | 49.1 |
| ff | 0 | 258.0 | 259.1 | 37.90 | 36.37 | 36.38 | 1.53 | 61.9 | 21.3 |
| ff | 1 | 279.3 | 280.4 | 38.96 | 37.46 | 37.46 | 1.50 | 61.8 | 21.5 |
| ff | 2 | 301.0 | 302.0 | 40.05 | 38.54 | 38.55 | 1.50 | 61.9 | 21.7 |
| ff | 3 | 321.9 | 323.0 | 41.10 | 39.61 | 39.61 | 1.49 | 61.8 | 22.0 |

The ramp node carries 10.8 fF of wiring instead of 14.8 fF, so D at code 3 fell by 41 to 50 ps and is under 400 ps at every corner. `duty_error` improved to 2.55 points at tt and 4.33 at ss and stays listed (1.53 at ff, met). t_r still exceeds t_f by 56 ps at tt and 83 to 91 ps at ss. The least duty step between codes is 1.15 points at tt and 1.06 at ff, and 0.71 at ss. `duty_reach` (stretch, at least 40 %) now misses at ss with 38.9 % and at ff with 39.6 %, since D is shorter at every code.

## After the placement in flipped rows

The block was then placed in flipped rows with its path opened into the block's own rows (`doc/layout.md`). The `codes` figures below come from `signoff sim signoff/clkgen.toml codes --corner tt,ss,ff` on the tree of db01c96 with the lone copy made of `delay_path` again, as committed after it:

| corner | code | D (ps) | D in the block (ps) | equation (1) (%) | phi1 (%) | phi2 (%) | error (points) | t_r (ps) | t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 301.3 | 305.2 | 40.07 | 37.62 | 37.65 | 2.45 | 87.7 | 31.7 |
| tt | 1 | 324.7 | 328.9 | 41.23 | 38.82 | 38.85 | 2.42 | 87.9 | 31.8 |
| tt | 2 | 347.9 | 352.4 | 42.39 | 40.01 | 40.04 | 2.38 | 88.3 | 32.0 |
| tt | 3 | 371.0 | 375.9 | 43.55 | 41.20 | 41.23 | 2.35 | 89.0 | 32.4 |
| ss | 0 | 302.1 | 305.3 | 40.10 | 36.28 | 36.29 | 3.83 | 131.7 | 48.7 |
| ss | 1 | 321.7 | 325.2 | 41.09 | 37.26 | 37.27 | 3.83 | 132.8 | 48.8 |
| ss | 2 | 341.6 | 345.3 | 42.08 | 38.20 | 38.18 | 3.90 | 134.8 | 48.9 |
| ss | 3 | 361.7 | 365.6 | 43.08 | 39.02 | 38.92 | 4.17 | 140.7 | 49.1 |
| ff | 0 | 255.1 | 258.6 | 37.76 | 36.32 | 36.34 | 1.44 | 62.2 | 21.3 |
| ff | 1 | 276.5 | 280.3 | 38.83 | 37.43 | 37.46 | 1.39 | 62.1 | 21.6 |
| ff | 2 | 298.0 | 301.9 | 39.90 | 38.52 | 38.55 | 1.38 | 62.1 | 21.8 |
| ff | 3 | 319.3 | 323.5 | 40.97 | 39.62 | 39.64 | 1.34 | 62.0 | 22.2 |

The block's own D and duties moved by at most 2.1 ps and 0.11 point from 8a99c7b, so the placement left the path about where it was. `duty_error` is 2.45 points at tt, 4.17 at ss and 1.44 at ff, and the least duty step 1.18, 0.74 and 1.09 points. The whole `signoff run` of 3d7a7f2, whose copy was made of the path's leaf cells without the routes between them, read a D 7 to 10 ps shorter than this copy's, equation (1) 0.36 to 0.55 point lower, and so `duty_error` 1.97 at tt and 3.61 at ss. Those two figures are not the block's.

## With the clamps

The clamps of `dcvs_ff_out` (`doc/flipflop.md`) load `ckb`, `m` and `mb`. The whole `signoff run signoff/clkgen.toml` on the tree of b68bd4a gave these `codes` figures after extraction:

| corner | code | D (ps) | D in the block (ps) | equation (1) (%) | phi1 (%) | phi2 (%) | error (points) | t_r (ps) | t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 300.8 | 304.7 | 40.04 | 37.50 | 37.47 | 2.57 | 90.5 | 31.8 |
| tt | 1 | 324.1 | 328.3 | 41.20 | 38.69 | 38.67 | 2.54 | 90.6 | 32.1 |
| tt | 2 | 347.3 | 351.9 | 42.37 | 39.86 | 39.85 | 2.52 | 90.9 | 32.3 |
| tt | 3 | 370.5 | 375.3 | 43.52 | 41.02 | 41.01 | 2.52 | 91.6 | 32.5 |
| ss | 0 | 301.1 | 304.3 | 40.06 | 36.04 | 35.97 | 4.08 | 136.3 | 49.0 |
| ss | 1 | 320.6 | 324.1 | 41.03 | 37.00 | 36.93 | 4.10 | 137.3 | 49.1 |
| ss | 2 | 340.3 | 344.1 | 42.01 | 37.92 | 37.84 | 4.18 | 139.3 | 49.2 |
| ss | 3 | 360.2 | 364.2 | 43.01 | 38.71 | 38.62 | 4.39 | 144.5 | 49.4 |
| ff | 0 | 255.1 | 258.5 | 37.75 | 36.26 | 36.24 | 1.52 | 63.9 | 21.4 |
| ff | 1 | 276.4 | 280.2 | 38.82 | 37.37 | 37.34 | 1.48 | 63.9 | 21.8 |
| ff | 2 | 297.9 | 301.9 | 39.90 | 38.46 | 38.44 | 1.46 | 64.0 | 22.1 |
| ff | 3 | 319.2 | 323.4 | 40.96 | 39.54 | 39.52 | 1.44 | 64.1 | 22.3 |

Against db01c96, D moved by at most 1.5 ps and t_r grew by 1.7 to 4.6 ps, so the duty fell by 0.06 to 0.31 point. `duty_error` is 2.57 points at tt and 4.39 at ss, listed, and 1.52 at ff, met; the least duty step is 1.15, 0.78 and 1.08 points. In the same run the `phases` bench read the lower phase at 2.94 to 3.61 % of vdd over every cycle after the release (row `phases_overlap`), the gaps at 166.6 ps and more, the fall time at 34.4 ps at worst (ss, code 3), and 895 to 943 uA at 1.2 V, about 37 uA more than at 3d7a7f2.

## Step

Both benches use a 10 ps step, the first of the plan's cuts for CI time. `studies/step_check.py` reran signoff's own decks at 1 ps:

| run | 10 ps step (s) | 1 ps step (s) | largest difference |
|---|---|---|---|
| `gaps_mc`, sample 1 at tt, ss and ff (20.5 ns) | 8 | 59 to 61 | 0.44 ps on gap12 at ff |
| `codes` at ss, four codes of 53 ns | 158 | 1349 | 0.81 ps on D of the block's path at code 0, 0.04 point on a duty |

The `phases` bench at 10 ps missed by 1.21 ps on `fall_ps` at tt, code 3, so it keeps its 5 ps step.

## Second method

- Duty: `python3 studies/duty_check.py RUN 3` reran the `codes` deck of `signoff sim signoff/clkgen.toml codes` (at b9e525e, 5 ps step) at tt, code 3, with an ngspice `meas` on every phase edge after 20.5 ns, and took each phase's mean high time from those edges. It gave 42.5484 % and 42.8875 % against 42.5484 % and 42.8875 % from `prairie.measure`, within 0.0001 point. `tests/test_measure_codes.py` makes the same comparison on three unequal pulses of a small RC circuit.
- Equation (1): the same run printed D = 423.22 ps at tt, code 3. The hand calculation from that D is 25 + 423.22 ps / 2000 ps x 100 = 46.161 %, and the bench printed 46.161 %.

## Not run

- The `codes` and `gaps_mc` benches at the crossings, and `codes` under mismatch.
- A 1 ps check of `codes` at tt and ff.
