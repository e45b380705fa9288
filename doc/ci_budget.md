# CI time

CI must end within 60 minutes on a 2-core machine. We timed one whole `signoff run signoff/clkgen.toml` on the 8-core machine of this project, with every bench and fault of the run below, and took the time of each extracted run from its run folder. Runs share the cores, so one run's time is its wall time with the other runs beside it.

| step | runs | one run (s) | core-minutes |
|---|---|---|---|
| views, tests and `make checks` (CI before sign-off) | | | about 1 |
| drc, lvs, pex and lef of 19 cells | | 14 in all | under 1 |
| `phases`, 4 codes at the corner's vdd and at 1.2 V, 3 corners, 5 ps step | 24 | 47 to 61 | 22 |
| `reset`, 3 corners, 5 ps step | 3 | 104 to 110 | 5 |
| `path`, 24 transients of 26 ns a corner, 5 ps step (after the path study) | 3 | 239 to 251 | 12 |
| `chain`, 3 corners | 3 | 2 | under 1 |
| `path_taps`, the `path` deck on the tap path, 3 corners | 3 | about 300 | about 15 |
| `supply`, 4 codes, 3 corners, two runs of 65 ns each (clock followed and held), 5 ps step | 12 | 89 to 148 | 25 |
| `glitch`, 3 corners, 64.5 ns, 5 ps step | 3 | 44 to 45 | 2 |
| `bias_start`, 3 corners | 3 | 1 to 3 | under 1 |
| faults: `pulldown_shrunk` (views, then `fall_time` at 12 points), `phi1_short_clk2` (views and lvs), `guard_ring_removed` (views and `make checks`) | | 406 in all, wall | about 14 |
| total | | | about 95 of CPU |

The `path_taps` row comes from `signoff sim signoff/clkgen.toml path_taps -j 1` on 4f5756b, one corner at a time. The `path` and `chain` rows come from the sign-off run on commit 908b5c9 and the `supply` and `glitch` rows from `signoff sim` of those benches on 8e1af79, with other runs beside them. Neither total was timed, and the total adds their difference to the run below. `.ci/run` on a clean clone of 85a9829, pinned to 2 cores with taskset, took 2391 s (40 minutes), with a helper's simulations running on the machine for its first half. Run: `time signoff run signoff/clkgen.toml` on the tree of the commit that adds this table, which took 11 min 41 s of wall time and 46.9 minutes of CPU (user time). The run before it, on the tree of af8a900, took 10 min 14 s and 44.6 minutes. The wall time of `.ci/run` on a clean clone is given in the closing note of the landing; CI prints it.

The plan's table gave the `phases` bench 10 core-minutes for 24 runs at a 5 ps step. The placed block after extraction takes about a minute a run, so the bench costs 22. Signoff runs the four codes at 1.2 V for `supply_current` at tt as well, although tt's own supply is 1.2 V, so 4 of the 24 runs repeat others.

## Step

The `phases` and `reset` benches use a 5 ps step. `studies/step_check.py` reruns signoff's own extracted decks at 1 ps and compares the figures:

| run | 5 ps step (s) | 1 ps step (s) | largest difference |
|---|---|---|---|
| `phases`, ss, code 3 | 50 | 192 | 0.19 ps on `fall_ps`, 0.13 ps on `skew_ps`, 0.04 uA on `idd_ua` |
| `reset`, ss | 86 | 359 | none (0 misaligned and 15 releases at both steps) |

Run: `JOBS=4 python3 studies/step_check.py /tmp/me/stepsrc/phases/ss_code_3 /tmp/me/stepsrc/reset/ss`, on copies of those two run folders of the sign-off run above. Every figure in picoseconds agrees within 1 ps, as design review R7 asks. The check on af8a900's run (`phases` at tt, code 0, and `reset` at ss) had agreed within 0.35 ps. The `path` bench now runs 26 ns at a 5 ps step, so that the ramp's bias settles before it measures. One `ramp4` run at ss at 1 ps agreed with it within 0.004 ps on D and 0.0004 ps/mV on the shift (`doc/delay_path.md`).

## Cuts

`.ci/run` on a clean clone of 5407081 (the steered ramp, the tap path cell and its `path_taps` bench), pinned to 2 cores with taskset and with an empty HOME, took 2801 s (46.7 minutes) and 80 minutes of CPU, of which the sign-off's `spec` check took 2178 s and `faults` 557 s. That is past the 45 minutes at which the plan's cuts start, and under the 60 minutes that CI must hold. The cuts are, in order: a coarser step where the comparison above allows it, fewer settling cycles, and the jitter bench out of CI. None is made yet. Corners, samples, codes and rows are never cut.
