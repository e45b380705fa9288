# Crossings

CI judges the block at the kit's three corners (tt, ss at 1.08 V and 125 °C, ff at 1.32 V and -40 °C). The crossings of the operating conditions are run outside CI on the extracted `clkgen`, with the `phases` bench at codes 0 and 3, by `make crossings`. The corners are added in `signoff/crossings.toml`, which includes `signoff/clkgen.toml`, so the rows and benches are those of CI.

| crossing | MOS | vdd | temp | passives (res, cap) |
|---|---|---|---|---|
| `slow_cold` | ss | 1.08 V | -40 °C | wcs |
| `fast_hot_low` | ff | 1.08 V | 125 °C | bcs |
| `ss_bcs` | ss | 1.08 V | 125 °C | bcs |
| `ff_wcs` | ff | 1.32 V | -40 °C | wcs |

## Run

The figures below come from this command, run in a clone of the committed tree at c297097:

```
signoff sim signoff/crossings.toml phases --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --at code=0,3 --out build/signoff/crossings -j 3
```

`make crossings JOBS=3` runs the same command. Every run takes the extracted netlist and seed 1. Because the `supply_current` row is taken at 1.2 V, `signoff sim` runs each crossing and code a second time at 1.2 V with the crossing's models and temperature. The command took 4.3 minutes, extraction included, and 11.4 minutes of CPU time. These are the figures of `signoff sim`, which is not a sign-off.

## Figures

Gaps, fall time and duty are taken at the crossing's own supply. The current is the mean over the last 32 cycles.

| crossing | code | gap12 (ps) | gap21 (ps) | fall (ps) | idd at vdd (uA) | idd at 1.2 V (uA) | duty phi1 (%) | duty phi2 (%) | outcome |
|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 0 | – | – | – | – | 880.2 | – | – | held in reset at 1.08 V, `xsync_x` peaks at 0.67 V |
| `slow_cold` | 3 | – | – | – | – | – | – | – | held in reset at 1.08 V, and `pd` peaks at 0.41 V at 1.2 V |
| `fast_hot_low` | 0 | 277.8 | 276.1 | 25.5 | 912.5 | 1025.9 | 35.9 | 35.9 | runs |
| `fast_hot_low` | 3 | 227.7 | 225.3 | 25.9 | 917.2 | 1031.5 | 38.4 | 38.5 | runs |
| `ss_bcs` | 0 | 289.3 | 285.4 | 35.9 | 866.9 | 956.2 | 35.2 | 35.2 | runs |
| `ss_bcs` | 3 | 244.4 | 243.0 | 35.7 | 871.0 | 959.8 | 37.5 | 37.6 | runs |
| `ff_wcs` | 0 | 169.8 | 168.3 | 17.7 | 1040.2 | 932.9 | 41.3 | 41.4 | runs |
| `ff_wcs` | 3 | 97.7 | 97.9 | 19.0 | 1021.8 | 907.6 | 45.0 | 45.2 | runs |

At `fast_hot_low`, `ss_bcs` and `ff_wcs` the block meets the gaps (least 97.7 ps, at `ff_wcs` code 3) and the fall time (worst 35.9 ps, at `ss_bcs` code 0) at both codes. Every one of these runs misses the supply current (907.6 to 1031.5 uA at 1.2 V against 400) and the stretch row `rise_fall_skew` (105.9 to 215.4 ps against ±25 ps), both already pending for the CI corners. No crossing run passed every row.

## Failures

`slow_cold` fails at both codes at 1.08 V, and at code 3 at 1.2 V:

- Code 0, 1.08 V. The block never leaves reset. Node `xsync_x` of the retiming peaks at 0.67 V in every input cycle and falls back, its inverter output `xsync_xb` stays above 0.93 V, and `rs` stays high, so `phi1`, `phi2` and `clk2` never rise (`phi1` peaks at 0.04 V after 3 ns). `pd` still pulses, up to 0.91 V.
- Code 3, 1.08 V. The block never leaves reset, as at code 0 (`xsync_x` peaks at 0.67 V), and in addition the ramp never trips the detector, so `pd` peaks at 0.23 V.
- Code 3, 1.2 V. The block leaves reset and `phi1` rises once at 3.39 ns, but `pd` peaks at 0.41 V and never ends the phase, so `phi1` stays high to the end of the run and `phi2` never rises.

At code 0 and 1.2 V the block works at `slow_cold`, with gaps of 166.3 ps and 170.3 ps, a fall time of 27.2 ps and a duty of 41.4 % and 41.8 %.

The bench's waveform holds `pd`, the phases and the clocks but not the retiming's nodes. The `xsync_x`, `xsync_xb` and `rs` figures were therefore read from a copy of the two 1.08 V run decks that writes those nodes as well, run in the clone with the same netlist and models and one ngspice thread. The other figures are read from each run's `phases.txt`.

## After the redraw in row cells

`make crossings JOBS=4` on 8a99c7b, in a clone of it, gave:

| crossing | code | gap12 (ps) | gap21 (ps) | fall (ps) | idd at vdd (uA) | idd at 1.2 V (uA) | duty phi1 (%) | duty phi2 (%) | outcome |
|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 0 | – | – | – | – | 822.4 | – | – | held in reset at 1.08 V; `pd` pulses up to 1.09 V |
| `slow_cold` | 3 | – | – | – | – | – | – | – | held in reset at 1.08 V, where `pd` peaks at 0.67 V; at 1.2 V `pd` peaks at 0.90 V, phi1 rises 40 times and phi2 24 times in 64 input cycles |
| `fast_hot_low` | 0 | 311.2 | 315.9 | 23.8 | 858.0 | 964.9 | 34.0 | 34.0 | runs |
| `fast_hot_low` | 3 | 266.0 | 270.6 | 24.3 | 864.3 | 971.5 | 36.3 | 36.2 | runs |
| `ss_bcs` | 0 | 311.0 | 317.3 | 33.1 | 804.3 | 890.0 | 33.8 | 33.8 | runs |
| `ss_bcs` | 3 | 264.0 | 270.3 | 33.1 | 809.0 | 895.3 | 36.2 | 36.1 | runs |
| `ff_wcs` | 0 | 213.0 | 217.3 | 16.6 | 970.3 | 871.4 | 38.9 | 38.9 | runs |
| `ff_wcs` | 3 | 135.5 | 139.8 | 17.3 | 973.9 | 872.4 | 42.8 | 42.8 | runs |

The gaps grew at every running crossing (least 135.5 ps, at `ff_wcs` code 3), and the current fell by 35 to 66 uA at 1.2 V. `slow_cold` still fails at 1.08 V, where the retiming never releases, and at code 3 and 1.2 V the block runs but misses cycles. The retiming's nodes were not probed in this run. The outcomes were read from each run's `phases.txt` after 3 ns.

## After the placement in flipped rows

`make crossings JOBS=4` on the tree of 545b353 (the layout of f995e9a, leaf cells in flipped rows) gave:

| crossing | code | gap12 (ps) | gap21 (ps) | fall (ps) | idd at vdd (uA) | idd at 1.2 V (uA) | duty phi1 (%) | duty phi2 (%) | outcome |
|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 0 | – | – | – | – | 823.4 | – | – | held in reset at 1.08 V, where `pd` pulses up to 1.10 V; runs at 1.2 V (gaps 169.4 and 173.4 ps, fall 23.8 ps) |
| `slow_cold` | 3 | – | – | – | – | – | – | – | held in reset at 1.08 V, where `pd` peaks at 0.69 V; at 1.2 V `pd` peaks at 0.89 V, and phi1 rises 32 times and phi2 30 times in 64 input cycles |
| `fast_hot_low` | 0 | 310.8 | 315.7 | 23.8 | 858.4 | 965.3 | 33.9 | 33.9 | runs |
| `fast_hot_low` | 3 | 264.4 | 269.3 | 24.4 | 864.8 | 971.8 | 36.2 | 36.3 | runs |
| `ss_bcs` | 0 | 310.7 | 317.5 | 33.1 | 805.6 | 890.6 | 33.7 | 33.7 | runs |
| `ss_bcs` | 3 | 262.4 | 269.3 | 33.1 | 810.4 | 896.0 | 36.1 | 36.1 | runs |
| `ff_wcs` | 0 | 211.0 | 216.1 | 16.6 | 970.3 | 871.6 | 38.8 | 38.9 | runs |
| `ff_wcs` | 3 | 131.7 | 136.9 | 17.3 | 974.0 | 872.8 | 42.8 | 42.8 | runs |

The running crossings moved by at most 4 ps on a gap and 1.4 uA on a current from the row cells' figures at 8a99c7b. `slow_cold` fails as before at 1.08 V at both codes, and at code 3 and 1.2 V, where two of the 32 phi2 pulses are missing and the measurement stops at 9.46 ns, as phi1 rises again with no phi2 since 8.43 ns. The outcomes were read from each run's `phases.txt` after 3 ns, with phases counted as rises through half of the run's supply. The retiming's nodes were not probed.

## Not run

- Codes 1 and 2, and every bench other than `phases` (`reset`, `supply`, `glitch`, `path`).
- Mismatch samples at any crossing.
- The three CI corners, which were not rerun for this note.
- Any change to the block. The `slow_cold` failures stand as they are.
