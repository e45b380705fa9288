# The block against equation (1) and under mismatch

## Duty against equation (1)

The `codes` bench runs the extracted `clkgen` at each code in turn (alterparam and reset), 47 ns a code, and measures the 32 input cycles after 14.5 ns, 12 ns after `rst` falls. The mean D is then within 0.08 ps of its mean over the last 8 cycles of a 53 ns run, at codes 0 and 3 at every corner, and a duty within 0.002 point (the 53 ns run of e2783f2). Beside the block it places a lone copy of the block's delay path, from which D is taken. The deck is written by `prairie.benches` from `clkgen`'s own description, so the copy is always the cell that `clkgen` places as its path (S5). The copy is driven by a copy of the block's clock buffer and loaded by copies of the block's other subcells, on nets and a supply of their own, so that its `ckb` and `pd` carry the same devices as in the block. Only the top level's wiring is missing from the copy, and the bench prints D of the block's own path beside it (`d_blockN_ps`) to show what that costs: 1.4 to 1.7 ps at every code and corner, under 0.1 point of duty.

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

The `gaps_mc` bench runs the block at code 3 for 24.5 ns, one fixed-seed mismatch sample a run, 30 samples at each corner, and takes the least gaps over the last 8 input cycles. A sample whose phases overlap or stop alternating, or whose `pd` misses a cycle, gives no figure and fails the row. It is never dropped.

| corner | failing samples | how they fail | least gap12 of the rest (ps) | least gap21 of the rest (ps) |
|---|---|---|---|---|
| tt | 9 of 30 (2, 7, 8, 11, 12, 13, 14, 18, 26) | in 5 `pd` never rises (peak 0.19 to 0.37 V) and phi1 stays high, in 4 `pd` gives runts (0.68 to 0.81 V) and the lower phase peaks at 0.56 to 0.64 V | 140.5 | 142.7 |
| ss | 6 of 30 (2, 7, 11, 13, 18, 26) | `pd` gives runts (0.51 to 0.81 V) and the lower phase peaks at 0.43 to 0.67 V | 217.9 | 223.6 |
| ff | 5 of 30 (2, 7, 11, 13, 26) | `pd` gives runts (0.62 to 0.83 V) and the lower phase peaks at 0.59 to 0.74 V | 100.7 | 100.5 |

Run: the same `signoff run`. The failures were read from each failing sample's `gaps_mc.txt` over its last 8 input cycles. `gap12_mc` and `gap21_mc` (at least 50 ps over all 30 samples) are listed. Seeds 2, 7, 11, 13 and 26 fail at every corner. In every failing sample the ramp of the delay path trips late or not at all, which the path's rework after the dense layout is to mend.

The short run is held to the long one by `tests/test_gaps_mc_settle.py`, which runs one mismatch sample of the schematic block at tt for the bench's 24.5 ns and for the 67.5 ns of the `phases` bench and compares the gaps within 1 ps. At 20.5 ns that test was 1.1 ps off (163.16 / 165.79 ps against 163.98 / 166.89 ps), at 24.5 ns 0.37 ps, so the bench runs 24.5 ns. On the extracted block at 20.5 ns, sample 1 agreed within 0.38 ps at tt and ss (`python3 studies/step_check.py --stop 67.5n` on two run folders of `signoff sim signoff/clkgen.toml gaps_mc`).

## After the redraw in row cells

The leaf cells were redrawn by the row-cell generator on the same circuits (`doc/layout.md`). The whole `signoff run` on 7809011 (SIGNOFF OPEN) gave these figures after extraction:

| corner | code | D (ps) | D in the block (ps) | equation (1) (%) | phi1 (%) | phi2 (%) | error (points) | t_r (ps) | t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 319.1 | 320.2 | 40.96 | 38.57 | 38.58 | 2.39 | 90.3 | 33.0 |
| tt | 1 | 342.8 | 343.9 | 42.14 | 39.77 | 39.77 | 2.37 | 90.7 | 33.2 |
| tt | 2 | 366.9 | 367.9 | 43.34 | 40.98 | 40.97 | 2.37 | 91.4 | 33.6 |
| tt | 3 | 390.1 | 391.1 | 44.50 | 42.07 | 42.07 | 2.44 | 93.6 | 33.8 |
| ss | 0 | 320.9 | 321.8 | 41.04 | 37.22 | 37.15 | 3.90 | 138.3 | 51.3 |
| ss | 1 | 341.0 | 341.9 | 42.05 | 38.08 | 38.03 | 4.02 | 141.8 | 51.4 |
| ss | 2 | 361.8 | 362.6 | 43.09 | 38.69 | 38.72 | 4.40 | 150.7 | 51.6 |
| ss | 3 | 382.0 | 382.8 | 44.10 | 39.01 | 39.10 | 5.09 | 164.1 | 52.0 |
| ff | 0 | 267.7 | 268.7 | 38.39 | 37.01 | 37.03 | 1.37 | 63.6 | 22.3 |
| ff | 1 | 289.7 | 290.6 | 39.48 | 38.13 | 38.14 | 1.35 | 63.5 | 22.7 |
| ff | 2 | 311.7 | 312.7 | 40.58 | 39.24 | 39.26 | 1.35 | 63.5 | 22.8 |
| ff | 3 | 333.0 | 334.0 | 41.65 | 40.31 | 40.33 | 1.33 | 63.5 | 23.0 |

The ramp node carries 11.1 fF of wiring instead of 14.8 fF, so D at code 3 fell by 24 to 39 ps and is under 400 ps at every corner. `duty_error` improved to 2.44 points at tt and 5.09 at ss and stays listed (1.37 at ff, met). t_r still exceeds t_f by 57 to 60 ps at tt and 87 to 112 ps at ss. The least duty step between codes is now 1.09 points at tt and 1.07 at ff, and 0.32 at ss, where t_r grows with the code. `duty_reach` misses at ss with 39.0 %.

| corner | failing samples of `gaps_mc` | least gap12 of the rest (ps) | least gap21 of the rest (ps) |
|---|---|---|---|
| tt | 1 of 30 (28): `pd` peaks at 0.36 V and phi1 stays high | 133.2 | 136.8 |
| ss | 1 of 30 (28): `pd` gives runts of up to 0.62 V and the phases stop alternating | 208.7 | 214.4 |
| ff | none | 89.9 | 91.4 |

Seeds 2, 7, 11, 13 and 26, which failed at every corner with the two-row cells, now pass, and seed 28 fails. The failures were read from sample 28's `gaps_mc.txt` after 5 ns. Its ramp trips late or not at all, as before, and the rows stay listed until every sample passes.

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
