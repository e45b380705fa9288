# Crossings

CI judges the block at the kit's three corners (tt, ss at 1.08 V and 125 °C, ff at 1.32 V and -40 °C). The crossings of the operating conditions are run outside CI on the extracted `clkgen` with the `phases` bench, by `make crossings`. The corners are added in `signoff/crossings.toml`, which includes `signoff/clkgen.toml`, so the rows and benches are those of CI.

| crossing | MOS | vdd | temp | passives (res, cap) | codes |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.08 V | -40 °C | wcs | 0, 3 |
| `fast_hot_low` | ff | 1.08 V | 125 °C | bcs | 0, 3 |
| `ss_bcs` | ss | 1.08 V | 125 °C | bcs | 0, 3 |
| `ff_wcs` | ff | 1.32 V | -40 °C | wcs | 0, 3 |
| `slow_cold_1v26` | ss | 1.26 V | -40 °C | wcs | 2, 3 |
| `slow_cold_1v14` | ss | 1.14 V | -40 °C | wcs | 2, 3 |

The last two are slow and cold above 1.08 V, where the delay path's D at the higher codes comes close to the half period and `pd` ends as a runt (issue 26).

## Run

The figures below come from `make crossings JOBS=2`, run in a clone of the committed tree at b68bd4a. It runs two commands:

```
signoff sim signoff/crossings.toml phases --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --at code=0,3 --out build/signoff/crossings -j 2
signoff sim signoff/crossings.toml phases --corner slow_cold_1v26,slow_cold_1v14 --at code=2,3 --out build/signoff/crossings_late -j 2
```

At b68bd4a the Makefile stopped after the first command, which fails where rows miss, and the second was run by hand in the same clone; the target now runs both and fails if either does. Every run takes the extracted netlist and seed 1. Because the `supply_current` row is taken at 1.2 V, `signoff sim` runs each crossing and code a second time at 1.2 V with the crossing's models and temperature, so the two slow-cold crossings above 1.08 V share their 1.2 V runs. These are the figures of `signoff sim`, which is not a sign-off.

## Figures

Gaps, fall time, duty and the lower phase (`phases_overlap`, the peak of the lower of `phi1` and `phi2` over every cycle after the release) are taken at the crossing's own supply. The current is the mean over the last 32 cycles.

| crossing | code | gap12 (ps) | gap21 (ps) | fall (ps) | lower phase (% of vdd) | idd at vdd (uA) | idd at 1.2 V (uA) | duty phi1 / phi2 (%) | outcome |
|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 0 | – | – | – | – | – | 861.5 | – | held in reset at 1.08 V, where `pd` pulses up to 1.10 V; runs at 1.2 V (gaps 173.8 and 176.9 ps, fall 24.7 ps, lower phase 4.1 %) |
| `slow_cold` | 3 | – | – | – | – | – | 817.2 | – | held in reset at 1.08 V, where `pd` peaks at 0.69 V; at 1.2 V `pd` peaks at 0.89 V in every cycle and the clamps end the phases (gaps 176.7 and 175.9 ps, fall 108.3 ps, lower phase 5.0 %) |
| `fast_hot_low` | 0 | 314.4 | 317.1 | 24.5 | 2.9 | 893.5 | 1004.4 | 33.8 / 33.8 | runs |
| `fast_hot_low` | 3 | 268.1 | 270.8 | 25.0 | 2.9 | 899.9 | 1010.8 | 36.1 / 36.1 | runs |
| `ss_bcs` | 0 | 316.9 | 320.7 | 34.0 | 2.9 | 841.1 | 927.2 | 33.5 / 33.4 | runs |
| `ss_bcs` | 3 | 269.5 | 273.5 | 34.1 | 3.3 | 846.3 | 932.8 | 35.9 / 35.8 | runs |
| `ff_wcs` | 0 | 213.5 | 216.9 | 17.2 | 3.0 | 1011.8 | 909.3 | 38.8 / 38.7 | runs |
| `ff_wcs` | 3 | 134.7 | 138.4 | 17.9 | 2.9 | 1016.3 | 911.9 | 42.7 / 42.7 | runs |
| `slow_cold_1v26` | 2 | 140.6 | 139.5 | 25.3 | 4.3 | 892.4 | 846.9 | 42.9 / 42.8 | runs |
| `slow_cold_1v26` | 3 | 139.1 | 138.7 | 89.4 | 4.7 | 863.3 | 817.2 | 43.1 / 42.9 | runs; the clamps end the phases where `pd` is a runt, and fall_time misses |
| `slow_cold_1v14` | 2 | 176.7 | 176.6 | 53.1 | 4.8 | 799.7 | 846.9 | 41.3 / 41.1 | runs; fall_time misses |
| `slow_cold_1v14` | 3 | 212.9 | 210.8 | 122.9 | 5.2 | 772.4 | 817.2 | 39.6 / 39.2 | runs; fall_time misses |

Wherever the block runs, its phases alternate and stay apart: the lower phase peaks at 2.9 to 5.2 % of vdd against 10 %, and the least gap is 134.7 ps, at `ff_wcs` code 3. Every run misses the supply current (817.2 to 1010.8 uA at 1.2 V against 400), already pending for the CI corners. No crossing run passed every row.

## Failures

- `slow_cold`, 1.08 V, codes 0 and 3. The block never leaves reset: `phi1` and `phi2` stay under 0.05 V after 3 ns. On an earlier layout (c297097) the retiming's node `xsync_x` was probed and peaked at 0.67 V in every input cycle and fell back, so `rs` stayed high; the retiming was not probed on this layout. At code 3 the ramp also never trips the detector, and `pd` peaks at 0.69 V.
- Slow and cold at 1.14, 1.2 and 1.26 V, code 3, and at 1.14 V code 2. The ramp trips so late that `pd` is cut off as a runt when the clock falls: it peaks at 0.99 V at 1.26 V code 3, 0.89 V at 1.2 V code 3, and 0.97 V and 0.79 V at 1.14 V codes 2 and 3, in every cycle after 10 ns (1.18 V at 1.26 V code 2, which meets every row but the current). The clamps of `dcvs_ff_out` (`doc/flipflop.md`) then end the phase at the clock's fall, so the phases alternate and stay apart, but such a phase falls through the clamp's 4 um stack and not the 16 um pull-down: the fall time is 53.1 to 122.9 ps against 40.

The outcomes were read from each run's `phases.txt` after 3 ns, with phases counted as rises through half of the run's supply, and `pd` as its peak in each input cycle after 10 ns.

## Not run

- Codes 1 and 2 at the first four crossings, codes 0 and 1 above 1.08 V, and every bench other than `phases` (`reset`, `supply`, `glitch`, `codes`, `path`).
- Mismatch samples at any crossing.
- The three CI corners, which the sign-off run covers.
