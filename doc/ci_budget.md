# CI time

CI must end within 60 minutes on a 2-core machine. We time `.ci/run` on a clean clone pinned to 2 cores with taskset, and take the time of each extracted run from its run folder of a whole `signoff run signoff/clkgen.toml` on the 8-core machine of this project. Runs share the cores, so one run's time is its wall time with the other runs beside it.

| step | runs | one run (s) | core-minutes |
|---|---|---|---|
| views, tests and `make checks` (CI before sign-off) | | | about 3 |
| drc, lvs, pex and lef of 22 cells | | 25 in all | under 1 |
| `phases`, 4 codes at the corner's vdd and at 1.2 V, 3 corners, 5 ps step | 24 | 47 to 57 | 20 |
| `codes`, 4 codes of 53 ns (47 ns since) in one run with the lone path, 3 corners, 10 ps step | 3 | 185 to 196 | 10 |
| `gaps_mc`, 30 samples at 3 corners, 24.5 ns, 10 ps step | 90 | 9 to 13 | 16 |
| `reset`, 3 corners, 5 ps step (10 ps since) | 3 | 98 to 103 | 5 |
| `path`, 24 transients of 26 ns a corner, 5 ps step | 3 | 217 to 225 | 11 |
| `supply`, 4 codes, 3 corners, two runs of 65 ns each (clock followed and held), 5 ps step | 12 | 92 to 99 | 19 |
| `glitch`, 3 corners, 64.5 ns, 5 ps step (10 ps since) | 3 | 49 to 50 | 3 |
| `chain` and `bias_start`, 3 corners each | 6 | 1 to 4 | under 1 |
| faults: `pulldown_shrunk` (views, then `fall_time` at 12 points), `decoder_msb_inverted` (views, then `codes` at 3 corners), `phi1_short_clk2` (views and lvs), `guard_ring_removed` (views and `make checks`) | | 339 in all, wall | about 21 |
| total | | | about 94 of CPU |

Run: `time signoff run signoff/clkgen.toml` on the tree of commit e2783f2, which took 18 min 17 s of wall time and 94.3 minutes of CPU (user time), with the `path_taps` bench no longer in it. The run before, on cb11200 with `path_taps`, took 79 minutes of CPU.

`.ci/run` on a clean clone of 2010c35, pinned to 2 cores with taskset and with an empty HOME, took 2960 s (49.3 minutes). Its tests gave 588 passed and 2 xfailed, the sign-off's spec check took 2352 s and its faults check 519 s, and the run ended SIGNOFF OPEN with faults 4 of 4. The landing before, with `path_taps` and without `codes` and `gaps_mc`, took 2801 s.

The leaf cells were then redrawn in row cells. In rows of 6.0 um the 2 um NMOS devices folded into twice their fingers, the extracted block grew from 232 to 322 devices, and the spec check of `.ci/run` on a clean clone of c4e2ad9 on 2 cores took 3370 s. We stopped that run in its faults check, which would have ended past the hour. In rows of 7.0 um the block has 258 devices, and the `path` bench, whose rows are all stretch rows, runs in `make study` (about 11 core-minutes fewer). `.ci/run` on a clean clone of 8a99c7b, pinned to 2 cores with an empty HOME, then took 2972 s (49.5 minutes). Its tests gave 686 passed and 6 xfailed, the spec check took 2181 s and the faults check 657 s (5 faults, `poly_space_cut` added), and the run ended SIGNOFF OPEN with faults 5 of 5. The faults are the next thing to watch: signoff runs each fault's benches on one core, so `pulldown_shrunk` (12 `phases` runs) and `decoder_msb_inverted` (`codes` at 3 corners) take most of those 11 minutes.


The block was then placed in flipped rows. `.ci/run` on a clean clone of 545b353, pinned to 2 cores with an empty HOME, took 3699 s (61.6 minutes): tests 831 passed and 6 xfailed, the spec check 2553 s, the faults check 953 s (5 of 5), SIGNOFF OPEN. That run shared the machine with our own runs on the other six cores for most of its time (`make crossings` with 4 jobs, a `signoff sim` of `codes` with 3, the test suite and view builds). The extracted block is not slower: `signoff sim signoff/clkgen.toml phases --corner tt --at code=0 -j 1`, run side by side on one core each, took 134 s on the flipped rows and 159 s on the layout of 28099d2, whose extraction has 395 wiring capacitors against 459. `.ci/run` on a clean clone of 71eb6e1, with the machine otherwise idle, then took 3601 s (60.0 minutes): tests 830 passed and 6 xfailed, the spec check 2562 s, the faults check 859 s (5 of 5), SIGNOFF OPEN. The spec and faults checks took 2181 s and 657 s on 8a99c7b. One `phases` run on the flipped rows is not slower than on the layout before (above), and we did not find what else made the whole run slower. The supply bench moved to a 10 ps step (Cuts). The 2-core time after that cut is given in the landing's closing note.

## Step

Benches whose figures are interpolated edges run at a coarser step, checked once against 1 ps. `studies/step_check.py` reruns signoff's own extracted decks at 1 ps and compares the figures:

| run | step (s) | 1 ps step (s) | largest difference |
|---|---|---|---|
| `phases`, ss, code 3, 5 ps | 50 | 192 | 0.19 ps on `fall_ps`, 0.13 ps on `skew_ps`, 0.04 uA on `idd_ua` |
| `reset`, ss, 5 ps | 86 | 359 | none (0 misaligned and 15 releases at both steps) |
| `phases`, tt, code 3, 10 ps | 24 | 191 | 1.21 ps on `fall_ps`, past the 1 ps allowed, so `phases` keeps 5 ps |
| `codes`, ss, four codes, 10 ps | 158 | 1349 | 0.81 ps on D of the block's path at code 0, 0.04 point on a duty |
| `gaps_mc`, sample 1 at tt, ss and ff, 10 ps | 8 | 59 to 61 | 0.44 ps on `gap12_ps` at ff |
| `reset`, ss, 10 ps | 51 | 418 | none (0 misaligned and 15 releases at both steps) |
| `phases`, ss, tt and ff, code 3, 7 ps | 47 to 56 | 270 to 289 | 1.18 ps on `fall_ps` at ff, past the 1 ps allowed |
| `phases`, ss codes 0 and 3, tt code 3, ff codes 0 and 3, 6 ps | 44 to 53 | 231 to 264 | 0.98 ps on `fall_ps` at ff code 3, 0.38 ps at ss |
| `supply`, tt codes 0 and 3, ss code 0, 10 ps | 69 to 77 | 488 to 502 | 0.0020 ps/mV on `fall_shift_ps_per_mv`, 0.0019 on `held_shift_ps_per_mv` |
| `glitch`, tt, 10 ps | 25 | 191 | 0.16 % of vdd on `overlap_pct` (3.10 against 3.26 %) |

The 7 ps, 6 ps and 10 ps `supply` rows come from `JOBS=6 python3 studies/step_check.py` on copies of the run folders of the 2-core `.ci/run` of 71eb6e1, with the deck's `.tran` line changed before the check, six runs at a time on six cores. `step_check.py` holds figures in ps to 1 ps; for the supply's shifts in ps/mV we take 0.005 ps/mV, a quarter of a picosecond over the 50 mV step. The 5 ps rows come from the sign-off run on the tree of a55a43e (`JOBS=4 python3 studies/step_check.py` on copies of its run folders). The 10 ps rows come from copies of the run folders of `signoff sim` and `signoff run` on b9e525e to e2783f2, with the deck's `.tran` line set to 10 ps before the check, and `phases` at 10 ps from `signoff sim signoff/clkgen.toml phases --corner tt --at code=3` on c1d8d07. Every figure in picoseconds agrees within 1 ps but for `phases` at 10 ps, as design review R7 asks. The `supply` and `path` benches judge sub-picosecond shifts and keep 5 ps.

## Cuts

The 2-core run passes the 45 minutes at which the plan's cuts start, so we made the first two, in order:

- A coarser step. `codes`, `gaps_mc`, `reset`, `glitch` and `supply` run at 10 ps, where the 1 ps comparison above allows it. `phases` misses that comparison at 10 ps and at 7 ps and keeps 5 ps; at 6 ps it passes with 0.98 ps on `fall_ps`, too near the 1 ps to take without comparing every code and corner. `path` keeps 5 ps. `reset` and `glitch` moved to 10 ps after the 2-core run of 2010c35, and `supply` after the 2-core runs of the flipped rows, which took 3699 s (545b353, machine shared) and 3601 s (71eb6e1, machine otherwise idle).
- Fewer settling cycles. After the 2-core run, the `codes` bench measures from 14.5 ns in runs of 47 ns, in place of 20.5 ns in runs of 53 ns, which moves its figures by under 0.1 ps (`doc/clkgen.md`). `gaps_mc` keeps its 14 ns of settling, because the test of its settling missed by 1.1 ps with 10 ns.

The jitter bench, the third cut, is not built. No corner, sample, code or row is cut. The 2-core time of the landing with all of these cuts is given in its closing note.
