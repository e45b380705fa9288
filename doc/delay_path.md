# Delay path

The delay path sets the duty cycle. It turns the output pull-downs on D after the sharpened clock rises, and releases them as the clock falls. Equation (1) of the Karlsson paper (section 4) then predicts the duty of each phase as 25 + D / Tphi x 100 %, with Tphi = 2 ns. `prairie.duty` holds the equation, and the `path` bench prints the duty that it predicts from D at each code.

## Design

The path takes `clkb`, the inverted clock between the two stages of `clkbuf`. D is measured from `ck`, the sharpened clock after the second stage, as the second review of the plan asked (case 4). The supply shift is measured from the `clk` port, as the phases' falling edges will be.

The block's path is the steered ramp that the path study chose (`ramp7b`, below), drawn as four subcells:

| cell | what it does |
|---|---|
| `decoder2` | thermometer decoder with active-low outputs: `thb1`, `thb2` and `thb3` are low for codes of at least 1, 2 and 3 |
| `ramp_stage` | a 40/0.5 um PMOS source in ten fingers, mirrored 1 : 10 from a 4/0.5 um diode on `ibias`, charges the ramp node `s`. It is never off: while `clkb` is high a 4 um NMOS clamp takes its current and holds `s` low, and when `clkb` falls `s` ramps until the detector (NMOS 4 um, PMOS 1.3 um, skewed low) pulls `dlb` down. Three 1.2/0.5 um PMOS capacitors hang from `s`, and an inverter from the decoder drives the far plate of each, to vdd while its bank is on and to vss while it is off. An 8/2 um PMOS decouples `ibias` |
| `restore` | `pd = NOR(dlb, clkb)`, driving the two 16 um output pull-down gates |
| `bias` | cascoded beta multiplier on rppd with a three-transistor start-up; `ibias` sinks about 11 to 13 uA from the source's reference |
| `delay_path` | the above, placed in two rows (`BIAS`, then `DEC ST RES`), ports `clkb sel0 sel1 pd vdd vss` |

The code adds capacitance to the ramp node, so each step is one bank charged at a constant current, and the thermometer code makes D rise with the code by construction. The release comes from `clkb` through one NMOS of the NOR, so `pd` falls within a few picoseconds of `ck` crossing vdd/2 falling, at every code (R1). Only the edge that turns the pull-downs on is delayed.

The source, clamp, banks and detector share one row cell, so the ramp node is wired inside it. Drawn first as three subcells joined through the routing channels, `s` carried 36.5 fF of wiring and 18 unshared drains, D passed the half period and `pd` never rose after extraction. In one cell it carries 14 fF. D moves about 6 ps per fF on `s`, so the source was raised from nine to ten reference widths and the banks from 1 to 1.2 um to restore D and the step after extraction.

The bias draws about 28 uA and starts from a 100 ns supply ramp at every corner (bench `bias_start`).

The first built path, a switched mirror into a starved stage with the banks behind transmission gates (`cap_select`), is described in the history of this file. Its figures remain below where they explain the choice.

## Departures from the plan

The plan builds the delay path from an inverter chain with four taps, a one-hot decoder and a four-way tap selector. The recorded attempts below show why the built path departs from that:

- A chain of two-inverter units steps by 90 to 120 ps at ss. D then runs past the half period at the higher codes, and `pd` never rises there.
- The code is therefore capacitance on the ramp node. The one-hot decoder became a thermometer decoder. The tap selector became `cap_select` in the first built path, and inverters that drive the banks' plates in the steered ramp.
- The plan's tap path is drawn beside the block's path as `delay_path_taps` and measured on the same bench (The tap path as a cell, below). The block does not use it, because its figures are worse.
- The path's clock input is `clkb`, the buffer's inverted node, rather than `clk`. The restoring gate is a NOR, so the release comes one gate after `clkb` rises.

The fresh review of these changes is in `doc/design_review.rst` (N1 to N9).

## Results of the first built path

Run: the `path` bench of `signoff run signoff/clkgen.toml` on the tree of the commit that adds `doc/flipflop.md`'s results, extracted netlists (1 ps step, 6 ns a code and supply level). The path is driven through `clkbuf` as the block drives it, and capacitors stand in for the rest of `clkgen`: 15 fF on `ck`, 55 fF on `ckb` and 25 fF on `pd`, taken from the extracted netlist of commit af8a900 and not updated for the final flip-flop. `pd` also carries two 16 um NMOS gates, the output pull-downs.

| corner | code | D (ps) | predicted duty (%) | shift from `clk` (ps/mV) | release (ps) |
|---|---|---|---|---|---|
| tt | 0 | 130 | 31.5 | -0.39 | 11 |
| tt | 1 | 166 | 33.3 | -0.41 | 11 |
| tt | 2 | 206 | 35.3 | -0.40 | 11 |
| tt | 3 | 251 | 37.5 | -0.38 | 11 |
| ss | 0 | 192 | 34.6 | -0.64 | 16 |
| ss | 1 | 230 | 36.5 | -0.67 | 15 |
| ss | 2 | 271 | 38.6 | -0.67 | 14 |
| ss | 3 | 314 | 40.7 | -0.66 | 12 |
| ff | 0 | 91 | 29.6 | -0.24 | 9 |
| ff | 1 | 121 | 31.1 | -0.24 | 9 |
| ff | 2 | 160 | 33.0 | -0.22 | 9 |
| ff | 3 | 206 | 35.3 | -0.19 | 9 |

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| least duty step (points) | 1.76 | 1.93 | 1.51 | at least 1 |
| D rises with the code | yes | yes | yes | strictly |
| D at code 3 (ps) | 251 | 314 | 206 | under 400 at ss |
| predicted duty at code 3 (%) | 37.5 | 40.7 | 35.3 | at least 40 (stretch) |
| worst shift magnitude (ps/mV) | 0.41 | 0.67 | 0.24 | at most 0.25 |
| latest release (gate delays) | 0.23 | 0.22 | 0.26 | at most 1 |

The release is the time from `ck` falling to `pd` falling at vdd/2, and it is negative where `pd` falls first. Its yardstick is the buffer's second stage, whose delay is one gate. With the second stage at 2/4 um, `ck` now falls before `pd`, by 9 to 16 ps, about a quarter of a gate delay.

The block agrees with equation (1) on these figures to within 0.14 to 0.71 points at tt and ff and 1.31 to 3.02 points at ss (`doc/flipflop.md`, Results after extraction). At ss the enables that wait for the other phase delay the rise at the higher codes (`doc/flipflop.md`). D here is taken from `ck`; the plan takes it from `clk`, which adds the buffer's 110 to 194 ps (`open:case:d_from_sharpened_node`).

The first landing measured D and the release against ngspice `meas` on the extracted tt netlist at commit 1845f93, within 1 ps. That comparison was not repeated on this layout.

### Changes with the block

The path was retuned and redrawn when the flip-flop joined it:

- The clock buffer's second stage drives only the master's clock device, and is 2/4 um (review finding F8). The first stage drives the path, the slave and the retiming, and is 8/16 um.
- The detector inverter is 3/3 um, and the restoring NOR has a 24 um PMOS on `clkb`, a 16 um PMOS on `dlb` and an 8 um NMOS on `clkb`. With the first sizes the phases fell in 47 to 55 ps at ss after extraction, against the 40 ps of `fall_time`, because `pd` rose in about 100 ps.
- `delay_path` is placed from its subcells (`doc/layout.md`) and no longer drawn flat.

The earlier results, at commit bf19842, were taken with the flat layout, a 6/12 um second stage and a 90 fF stand-in on `ck`. They are in the history of this file.

## Supply shift

The path misses its shift target of 0.25 ps/mV at tt and ss. We made three recorded attempts and a fourth study of the bias slope, at schematic level, all with an ideal bias current:

| attempt | path | worst shift tt / ss / ff (ps/mV) | notes |
|---|---|---|---|
| 1 | the plan's path: chain of three units from `ck`, four taps, NMOS-starved stage, NAND and inverter | -0.88 / -1.03 / -0.48 | `pd` never rises at ss for codes 1 to 3 |
| 2 | chain from `clkb`, PMOS-starved stage, `pd = NOR(dlb, clkb)` | -0.72 / -0.97 / -0.41 | `pd` never rises at ss for codes 2 and 3 |
| 3 | code as capacitance on the starved node (one-hot banks of 1 to 4 units), NOR restore | -0.38 / -0.68 / -0.18 | all codes work |
| slope | attempt 3 with a bias current falling by 0.2 %/mV | -0.23 / -0.54 / +0.65 | overshoots at ff |

Run: `JOBS=8 python3 studies/path_attempts.py` at commit 1845f93. The built path is attempt 3 with thermometer banks, and its figures are in the results table above.

The analysis:

- The fixed part of the path costs the most. The clock buffer alone takes about 200 ps at ss and shifts by -0.27 to -0.34 ps/mV there, depending on its load.
- Plain CMOS shifts by about -1.35 ps/mV for every nanosecond of delay at ss. A starved stage on a constant current gives at most about +1.4 ps/mV a nanosecond in theory. The detector after a slow ramp gives back much of that.
- Inside the gap budget (D under 400 ps at ss), the starved delay can't grow enough to cancel the fixed part.
- A bias whose current falls with vdd scales the starved stage's gain. But the gain needed at ss is several times the gain that ff tolerates, so no single slope serves all three corners.

Best figure, in the run above: 0.67 ps/mV at ss, 0.41 ps/mV at tt and 0.24 ps/mV at ff (0.75, 0.43 and 0.26 at af8a900, with 14 um pull-downs and a 1/2 um second buffer stage). The first landing's flat layout had given 0.70, 0.42 and 0.24 ps/mV. The row stays open as `open:study:path_shift` in `signoff/pending`. The block's own row, `fall_shift`, is not measured yet.

## The drawn ramp after extraction

The block's path after extraction, on the settled path bench (`signoff run signoff/clkgen.toml` on commit cb11200, with the per-code figures from `signoff sim signoff/clkgen.toml path` on its cells):

| corner | D per code (ps) | predicted duty per code (%) | shift at the phase (ps/mV) | least step (points) | release (gates) | current at 1.2 V (uA) |
|---|---|---|---|---|---|---|
| tt | 308 / 333 / 358 / 383 | 40.4 / 41.6 / 42.9 / 44.1 | -0.246 to -0.243 | 1.25 | 0.18 | 351 to 368 |
| ss | 282 / 304 / 325 / 347 | 39.1 / 40.2 / 41.2 / 42.3 | -0.274 to -0.261 | 1.06 | 0.14 | 359 to 371 |
| ff | 274 / 298 / 322 / 346 | 38.7 / 39.9 / 41.1 / 42.3 | -0.138 to -0.137 | 1.18 | 0.21 | 388 to 391 |

D at code 3 is under 400 ps at every corner, the step is at least 1 point, the predicted duty at code 3 is over 40 %, and the release is within a quarter of a gate. The shift misses 0.25 ps/mV at ss by 0.01 to 0.02 ps/mV and is met at tt and ff (`open:study:path_shift`). The first built path gave -0.45 / -0.76 / -0.27 ps/mV on the same bench. The current is 351 to 391 uA, about 80 uA more than the first built path (`open:study:path_current`).

The detector's NMOS is 8 um. With 4 um the block's phases fell in 41.7 ps at ss, code 3, against the 40 ps of `fall_time`, because `dlb` followed the slow ramp and `pd` rose slowly. The wider NMOS switches lower on the ramp and pulls `dlb` down faster, which brought the fall to 37.8 ps and the path's worst shift at ss from -0.34 to -0.27 ps/mV. Squaring the detector's output with two more inverters instead made D too long, and `pd` no longer rose at tt.

The ramp probe ran on the drawn path's schematic at every corner (`JOBS=3 python3 studies/path_bench.py delay_path --probe 'v(xdut.xst.s)' --probe 'v(xdut.ibias)' --probe 'v(xdut.dlb)'`, then `python3 studies/ramp_probe.py delay_path build/studies/path_bench/delay_path --device XST_MPSRC --ramp xst.s --check both`, on the cells of cb11200). The source stays saturated until the detector switches, with at least 150 mV over vdss at ss, 321 mV at tt and 452 mV at ff, and the ramp node moves at most 4.2 mV (ss) in the 100 ps before the clamp lets go, against 5 mV. On that schematic bench D is 227 to 310 ps at tt, 203 to 271 at ss and 210 to 289 at ff, so the layout adds 70 to 80 ps, most of it the 14 fF of wiring on `s`.

### Supply step, second method

The block's `supply` bench steps the supply inside one run (`doc/supply_and_glitch.md`). At tt, code 0, two static runs of the same extracted deck at vdd - 25 mV and vdd + 25 mV give -0.240 and -0.242 ps/mV for phi1 and phi2, against -0.331 and -0.347 from the step (`python3 studies/supply_check.py build/signoff/clkgen.sim.supply/spec/supply/tt_code_0 --step 1p` on the cells of cb11200). The methods differ by 0.09 to 0.11 ps/mV, over the 0.02 ps/mV allowed, because the ramp's bias recovers from the step with a time constant of about 8 ns and the bench measures 8 to 24 cycles after it. The miss is listed as `open:case:supply_second_method`.

## The path bench at the phase edge

Since 8a99c7b the `path` bench runs outside CI with the tap path's, from `signoff/study.toml` (`make study`). Its rows are stretch rows that gate nothing, the `codes` bench measures D on the block's own path, and the bench's 11 core-minutes were needed to keep `.ci/run` under an hour on two cores once the row cells made the extracted block larger.

`make study JOBS=4` on 8a99c7b, with the leaf cells in row cells, gave these figures after extraction:

| bench | corner | D at code 0 / 3 (ps) | shift at the phase edge (ps/mV) | current at 1.2 V (uA) |
|---|---|---|---|---|
| `path` | tt | 266.9 / 336.6 | -0.21 to -0.22 | 365 to 367 |
| `path` | ss | 250.6 / 309.5 | -0.27 to -0.31 | 366 to 367 |
| `path` | ff | 232.3 / 296.9 | -0.11 to -0.12 | 391 to 396 |
| `path_taps` | tt | 220.4 / 385.6 | -0.62 to -0.96 | 500 to 537 |
| `path_taps` | ss | no figure: the phase never falls in the measured cycle | | |
| `path_taps` | ff | 151.9 / 259.1 | -0.36 to -0.51 | 531 to 552 |

The block's path meets the shift at tt and ff and misses it at ss. `path_duty_step` misses at ss (0.97 points) and `path_duty_top` at ff (39.8 %), both stretch rows, since D is shorter at every code than with the two-row cells.

Review finding S1 moved the path's shift from `pd` to the phase. The `path` bench (`benches/path.sp`) now drives the two 16 um pull-downs from `pd`, one of them on a 50 fF phase that a PMOS precharges to vdd while the clock is low, and takes the shift at the phase's falling edge from `clk` at half its own amplitude, signed, for each code. The path runs on a supply of its own, and the bench prints its mean current at 1.2 V over three input cycles with the bias and every standing current in it (S2). As a study figure that gates nothing, it also prints the shift with the clock's amplitude held at the corner's supply. The same deck serves the schematic studies, where `studies/path_bench.py` puts another path cell in place of `delay_path`.

The measurement refuses a run in which `pd` rises twice or the phase falls twice in one clock cycle, because a glitch as the clock rises would otherwise pair with the clock edge and read as a short D. The tap path's first run showed such a glitch at ss.

We checked the new figures once against ngspice's own `meas` on the schematic bench at tt, in its first form of 6 ns at a 1 ps step (third clock edge, and the average of the path's current from 2 ns to 5 ns). The shift at the phase edge agreed within 0.0001 ps/mV at all four codes, and the current within 0.01 uA.

The built path after extraction, on the settled bench (`signoff run signoff/clkgen.toml` on commit 908b5c9):

| corner | D per code (ps) | shift at the phase per code (ps/mV) | held clock (ps/mV) | least step (points) | release (gates) | current at 1.2 V (uA) |
|---|---|---|---|---|---|---|
| tt | 127 / 162 / 204 / 250 | -0.45 / -0.45 / -0.44 / -0.41 | -0.23 to -0.26 | 1.78 | 0.18 | 265 to 309 |
| ss | 185 / 224 / 265 / 309 | -0.74 / -0.76 / -0.76 / -0.75 | -0.50 to -0.51 | 1.94 | 0.16 | 266 to 304 |
| ff | 89 / 120 / 160 / 206 | -0.27 / -0.26 / -0.23 / -0.20 | -0.05 to -0.11 | 1.54 | 0.21 | 272 to 325 |

The output pull-down adds about -0.05 to -0.1 ps/mV to the shift that `pd` alone gave (0.39 / 0.65 / 0.23 ps/mV at its worst code).

## Choosing the path

We studied the specification's tap path and three new starved ramps at schematic level on the bench above, with the kit's models, the library's bias (no ideal source) and the built path beside them. The earlier attempts are in the table too, with what their own bench measured.

A path is eligible when its shift at the phase edge is within 0.25 ps/mV at every code and corner, its least duty step is at least 1 point, D at code 3 is under 400 ps at ss, its release is within one gate delay, and its current at 1.2 V fits the cap of S2. That cap is 400 uA less the block's other lines. On the block as it stands (`doc/layout.md`, current at 1.2 V of 864 / 854 / 893 uA at its worst code at tt / ss / ff, against 309 / 304 / 325 uA for the extracted path on the bench) the other lines take 550 to 568 uA, so the cap is below zero and no path can fit it. We therefore judge the other four figures and report the current beside them.

The ramps' bias drifts for about 20 ns after the clock starts (review finding P2), so the bench runs 26 ns and measures after 20 ns, and the measurement refuses a shift whose last two cycles differ by more than 0.01 ps/mV. Every row on the new bench below comes from that settled bench. Its 5 ps step was checked once against a 1 ps run of `ramp4` at ss: D agreed within 0.004 ps, the shift within 0.0004 ps/mV, the release within 0.03 ps and the current within 0.02 uA.

| path | command | corner | D per code (ps) | shift at the phase per code (ps/mV) | least step (points) | release (gates) | current (uA) |
|---|---|---|---|---|---|---|---|
| attempt 1: the plan's tap path, ideal bias | `studies/path_attempts.py 1` at 1845f93 | tt / ss / ff | not kept | at `pd`: -0.88 / -1.03 / -0.48 worst | `pd` never rises at ss, codes 1 to 3 | not measured | not measured |
| attempt 2: chain from `clkb`, PMOS-starved, NOR, ideal bias | `studies/path_attempts.py 2` at 1845f93 | tt / ss / ff | not kept | at `pd`: -0.72 / -0.97 / -0.41 worst | `pd` never rises at ss, codes 2 and 3 | not measured | not measured |
| attempt 3: capacitance on the starved node, ideal bias | `studies/path_attempts.py 3` at 1845f93 | tt / ss / ff | not kept | at `pd`: -0.38 / -0.68 / -0.18 worst | not measured | not measured | not measured |
| `delay_path` as built | `studies/path_bench.py delay_path` | tt | 104 / 139 / 180 / 227 | -0.39 / -0.39 / -0.38 / -0.36 | 1.72 | 0.16 | 296 |
| | | ss | 146 / 184 / 227 / 272 | -0.64 / -0.66 / -0.67 / -0.67 | 1.87 | 0.14 | 289 |
| | | ff | 77 / 109 / 148 / 195 | -0.23 / -0.22 / -0.20 / -0.16 | 1.56 | 0.20 | 311 |
| tap path, plain chain (`taps_plain`) | `studies/path_bench.py studies/paths/taps_plain.sp` | tt | 225 / 285 / 343 / 398 | -0.59 / -0.69 / -0.79 / -0.98 | 2.77 | 0.19 | 537 |
| | | ss | the phase does not fall in every cycle; on the earlier 6 ns bench only code 0 worked (D 321 ps, -0.86 ps/mV), `pd` never rose at code 2 and followed the clock at code 3 | | none | | 529 (6 ns bench) |
| | | ff | 161 / 201 / 239 / 275 | -0.35 / -0.40 / -0.45 / -0.50 | 1.82 | 0.21 | 555 |
| tap path, starved chain (`taps_starved`) | `studies/tap_chain.py studies/paths/taps_starved.sp` | ss | the chain alone reaches 438 ps at its third tap | not run on the path bench | | | |
| attempt 4: always-on source steered into a clamp (`ramp4`) | `studies/path_bench.py studies/paths/ramp4.sp` | tt | 279 / 309 / 338 / 366 | -0.15 / -0.14 / -0.13 / -0.12 | 1.39 | 0.18 | 282 |
| | | ss | 236 / 259 / 282 / 303 | -0.15 / -0.08 / +0.01 / +0.12 | 1.07 | 0.16 | 283 |
| | | ff | 266 / 298 / 328 / 358 | -0.06 / -0.05 / -0.03 / -0.02 | 1.50 | 0.21 | 301 |
| attempt 5: `ramp4` with a reference that falls with vdd (`ramp5`) | `studies/path_bench.py studies/paths/ramp5.sp` | tt | 277 / 299 / 321 / 342 | -0.04 / -0.02 / -0.01 / +0.01 | 1.04 | 0.18 | 324 |
| | | ss | 216 / 232 / 248 / 264 | -0.19 / -0.17 / -0.15 / -0.14 | 0.80 | 0.16 | 331 |
| | | ff | 285 / 310 / 334 / 359 | +0.08 / +0.11 / +0.13 / +0.16 | 1.21 | 0.20 | 346 |
| attempt 6: `ramp4` with its detector skewed low (`ramp6`) | `studies/path_bench.py studies/paths/ramp6.sp` | tt | 236 / 269 / 300 / 330 | -0.19 / -0.18 / -0.18 / -0.18 | 1.49 | 0.18 | 278 |
| | | ss | 189 / 211 / 233 / 255 | -0.00 / +0.10 / +0.23 / +0.38 | 1.08 | 0.16 | 281 |
| | | ff | 221 / 253 / 285 / 315 | -0.11 / -0.10 / -0.09 / -0.09 | 1.52 | 0.21 | 295 |
| `ramp4` resized against review P1, P3 and P6 (`ramp7`) | `studies/path_bench.py studies/paths/ramp7.sp` | tt | 239 / 262 / 286 / 309 | -0.22 / -0.22 / -0.21 / -0.21 | 1.16 | 0.16 | 327 |
| | | ss | 221 / 239 / 258 / 277 | -0.36 / -0.34 / -0.32 / -0.31 | 0.92 | 0.15 | 329 |
| | | ff | 221 / 244 / 266 / 289 | -0.13 / -0.12 / -0.12 / -0.11 | 1.14 | 0.19 | 347 |
| `ramp7` with 1 um banks (`ramp7b`) | `studies/path_bench.py studies/paths/ramp7b.sp` | tt | 246 / 275 / 304 / 334 | -0.23 / -0.22 / -0.21 / -0.20 | 1.46 | 0.16 | 327 |
| | | ss | 227 / 250 / 274 / 297 | -0.35 / -0.34 / -0.32 / -0.30 | 1.16 | 0.15 | 329 |
| | | ff | 227 / 255 / 284 / 312 | -0.13 / -0.12 / -0.12 / -0.11 | 1.42 | 0.19 | 348 |

Every row on the new bench ran with the corner's own resistor corner (typ, wcs and bcs for tt, ss and ff). `studies/ramp_probe.py` ran on the folders of `ramp4` and `ramp6`. It checks that the source device's |Vds| stays at least 50 mV above the model's vdss from the clock's edge until the detector's output crosses half supply, and it passed at every code and corner of both, with 65 mV of margin at worst (`ramp4`, ss, code 0). The `delay_path` and tap path rows have no such probe, since their source is switched and not steered.

The attempts in short:

- The tap path is the plan's: a one-hot decoder, a tri-state selector branch on each tap (so each tap carries the same load whether selected or not), a chain of an inverter from `clkb` and three units of two 2/4 um inverters with a dummy on the last tap, the library's starved stage, mirror and bias, and the NOR restore. Its fixed part (first inverter, selector, starved stage and NOR) already takes 225 ps at tt at code 0, and at ss the starved stage does not reset in time at the upper codes. Its shift grows more negative by about 0.1 ps/mV a code at tt and 0.05 at ff, because each unit adds plain CMOS delay, and a fixed stage after the selector cannot cancel a term that grows with the code. Starved units on the same bias were two to three times slower for the same load and shifted no less. Its current is about 540 uA, most of it the chain and the selector switching at 1 GHz.
- `ramp4` keeps its source always on and steers its current into an NMOS clamp on `clkb`. With no switch in series, no charge jumps onto the ramp as it starts, and the source stays saturated at every corner. The code banks are NMOS capacitors switched at their ground side. At ss the clamp has not finished discharging the ramp when it lets go, and the ramp starts 36 to 59 mV lower at the higher supply once settled (review P3). That accounts for much of the positive term at ss.
- `ramp5` adds a reference current that falls with vdd. It flattened the shift at tt and left ff positive, but its steps shrank to 0.80 points at ss.
- `ramp6` lowers the detector's trip point. It is faster and has more saturation margin, but its shift at ss rises with the code to +0.38 ps/mV.
- `ramp7` answers review findings P1, P3 and P6 on `ramp4`. Its source is 36/0.5 um (about 99 uA), so D moves 6.0 to 6.7 ps per fF on the ramp node instead of 9.5. Its clamp is 4 um, so the ramp starts from a settled level (at most 2.8 mV of movement in the last 100 ps before `clkb` falls, by the settling check of `studies/ramp_probe.py`). Its banks are PMOS capacitors whose far plates are driven by inverters at all times, so no bank node floats. Its detector is skewed low. `ramp7b` is the same with 1 um banks, which restores the step at ss. With 10 fF added on the ramp node (`ramp7b_c10.sp`) `pd` still rises once a cycle at every code and corner, D at code 3 reaches 398 ps at tt, and the shift moves by under 0.01 ps/mV.

At the resistor corners that the sign-off corners do not pair (the crossing runs, made on the earlier 6 ns bench), neither `ramp4` nor `ramp6` holds. `ramp4` missed the step at ss with typ resistors (0.95 points), missed shift, step and the saturation margin at ss with bcs (+0.41 ps/mV, 0.68 points), and at ff with wcs its `pd` rose too late at the upper codes, so the phase missed cycles. `ramp6` reached +0.47 and +0.79 ps/mV at ss with typ and bcs resistors but kept its phases at ff with wcs. The bias current follows the rppd corner, and at ss the clamp's starting level follows the current, so the ss gain moves with the resistor.

**Choice.** No path is eligible. The cap of S2 is below zero on the block as measured, and once the ramp starts from a settled level no path meets the shift at ss. `ramp4` met it only through its unsettled clamp: the settling check fails it at ss by 71 to 127 mV, and at tt and ff it passes. With the start settled (`ramp7`), the ramp from `clkb` to `dlb` gives only +0.03 to +0.06 ps/mV at ss, against about -0.38 ps/mV from the fixed stages: -0.17 in the buffer's first stage, -0.10 to -0.11 in the restoring gate and -0.10 in the pull-down (a breakdown of `ramp7`'s own bench waveforms at ss, made in scratch runs that are not in the repository). We choose `ramp7b` as the best. It meets the step, D at code 3 and the release at every sign-off corner and with 10 fF on its ramp node, meets the shift at tt and ff (-0.20 to -0.23 and -0.11 to -0.13 ps/mV), settles, keeps its source saturated, and misses the shift at ss by 0.05 to 0.10 ps/mV (-0.30 to -0.35). It draws 327 to 348 uA, about 45 uA more than `ramp4`, most of it the larger source. Its D at code 3 predicts 41.7 / 39.9 / 40.6 % at tt / ss / ff against the 40 % of `duty_reach`. `ramp7` and `ramp7b` were run at the resistor crossings only in part (`ramp7` at typ, wcs and bcs, where ss misses the step at 0.72 to 0.92 points and the saturation margin at ss with bcs is 27 mV), and `ramp7b` not at all.

The analysis of what remains:

- The current cannot fit. The block's other lines take about 560 uA at 1.2 V. Any path that drives the two 16 um pull-down gates at 1 GHz also spends part of its current on that load; an estimate of about 150 uA for it was not measured.
- With a settled start the ramp cannot carry the ss shift. A source current with a set vdd coefficient that does not follow the rppd corner, and less shift in the fixed stages (the buffer, the restoring gate and the pull-down), are the next steps. A capacitor from `clkb` to the ramp would give a controlled term, but about 10 fF is needed for +0.1 ps/mV, which adds about 120 ps to D (reasoned, not run).
- These are schematic figures. The placed block adds capacitance on the ramp node and on `pd`, and S3 and P1 found the path sensitive to a few fF there.

## The chain alone

`benches/chain.sp` drives the tap path's chain (`chain`: an inverter from `clkb` to `t0`, then three units of two 2/4 um inverters with a tap after each, and a dummy on `t3`) from the clock buffer's inverted node, with each tap loaded by one selector branch's gates. It measures D from the chain's input falling to each tap rising, at vdd/2, and equation (1)'s duty for each code, code k taking tap k. After extraction (`signoff sim signoff/clkgen.toml chain` on commit 4da319c):

| corner | D at t0 / t1 / t2 / t3 (ps) | predicted duty per code (%) | least step (points) |
|---|---|---|---|
| tt | 44.0 / 105.3 / 166.3 / 227.2 | 27.2 / 30.3 / 33.3 / 36.4 | 3.05 |
| ss | 62.6 / 158.9 / 255.4 / 351.9 | 28.1 / 32.9 / 37.8 / 42.6 | 4.81 |
| ff | 31.3 / 72.2 / 112.4 / 152.7 | 26.6 / 28.6 / 30.6 / 32.6 | 2.01 |

One unit adds 40 ps at ff, twice the 20 ps that a 1 point step needs, and D at the last tap is 352 ps at ss. The chain alone meets equation (1)'s steps, but the rest of the tap path adds about 260 ps at ss before `pd` on the schematic (its D at code 0 was 321 ps, of which the schematic chain's first inverter takes 63 ps in `studies/tap_chain.py`), which is why the whole path misses. The schematic gives 8 to 10 % more D at the last tap than the extracted chain (`signoff sim signoff/clkgen.toml chain --schematic`: 167.8 ps at ff and 378.9 ps at ss), because the schematic's devices carry unshared diffusion.

## The tap path as a cell

The specification's tap path is drawn as its own cell, `delay_path_taps`, with the ports of `delay_path` (`clkb sel0 sel1 pd vdd vss`). Its circuit is the study `studies/paths/taps_plain.sp`, device for device, and `tests/test_netlist.py` holds the written netlist to it.

| cell | what it does |
|---|---|
| `decoder_onehot` | input inverters, four NAND2 gates for `eb0` to `eb3` and four inverters for `e0` to `e3`, 0.3 to 0.6 um |
| `tap_select` | a tri-state inverter on each tap (PMOS 4/4 um, NMOS 3/3 um), so each tap carries the same load whether it is selected or not; `y` is the selected tap inverted |
| `chain`, `starved_stage`, `restore`, `source_mirror`, `bias` | the library's cells, unchanged; `y` drives the starved stage, and its node `s` carries no bank |
| `delay_path_taps` | the above, placed in four rows: `BIAS`, then `MIR`, then `SEL DEC`, then `CHAIN ST RES` |

Two changes to the placement came with it. The starved node reaches only the starved stage here, so a net on one output or inout pin of a subcell is accepted and takes no wire. In the first layout `sp` was shorted to `eb1`: their columns met one channel at one x from opposite sides, on neighbouring tracks, and each column runs 250 nm past its own track. Such tracks now keep an empty track row between them. At the time, `delay_path` and `clkgen` were drawn as before, by KLayout's `LayoutDiff` against a build of 15772d8.

`signoff run signoff/clkgen.toml --only drc,lvs,pex,lef` on commit 4f5756b passed DRC, LVS, PEX and LEF on all 22 cells. The placed cell is 44.83 x 60.77 um (2724 um2 by signoff's area figure, against 2361 um2 for `delay_path`) and carries 290 fF of wiring capacitance (204 fF in `delay_path`). Its GDS is 67.2 KB, over the 50 KB of `tests/test_views.py`.

The `path_taps` bench is the `path` bench with `delay_path_taps` in place of `delay_path`. It gates nothing and the block does not use it, so it runs outside CI from `signoff/study.toml` (`make study`). `make study JOBS=3` on commit 2010c35 gave the same shift at tt (-0.94 to -0.61 ps/mV) and ff (-0.51 to -0.37 ps/mV) as the run below, and at ss the measurement again refused the corner, so the target ends with an error there. The figures below come from `signoff sim signoff/clkgen.toml path_taps --corner tt -j 1` (and `ss`, `ff`, and `--schematic` at tt) on commit 4f5756b. At ss the bench's measurement refuses the corner as a whole, so its per-code figures were read from the same run's waveforms with the functions of `prairie.measure`, in a scratch script that is not in the repository.

| corner | netlist | D per code (ps) | shift at the phase per code (ps/mV) | least step (points) | duty at code 3 (%) | release (gates) | current at 1.2 V (uA) |
|---|---|---|---|---|---|---|---|
| tt | extracted | 219 / 277 / 330 / 383 | -0.61 / -0.72 / -0.81 / -0.94 | 2.63 | 44.1 | 0.19 | 504 to 537 |
| ss | extracted | 323 at code 0 only | -0.89 at code 0 | none | none | 0.08 at code 0 | 533 at code 0 |
| ff | extracted | 152 / 189 / 224 / 258 | -0.37 / -0.42 / -0.46 / -0.51 | 1.70 | 37.9 | 0.22 | 532 to 549 |
| tt | schematic | 225 / 285 / 343 / 398 | -0.59 / -0.69 / -0.79 / -0.98 | 2.77 | 44.9 | 0.19 | 493 to 537 |

At ss the drawn path fails as the schematic did:

- At code 1 `pd` rises 438 ps after `ck` and falls 49 ps before `ck` falls, which is too short a pulse to pull the phase down, so the phase never falls.
- At code 2 `pd` never rises.
- At code 3 `pd` rises 21 ps after `ck` in every cycle, so it follows the clock and carries no delay.

After extraction D at tt is 5 to 15 ps shorter than on the schematic, and the shift moves by at most 0.04 ps/mV. The shift misses 0.25 ps/mV at every code and corner, and grows more negative with the code as before. The predicted duty at code 3 misses 40 % at ff. The row stays open as `open:study:tap_path` in `signoff/pending`.

## Layout

The subcells are drawn by the row-cell generator in `prairie.rowcell` and placed by `prairie.place` in two rows (`doc/layout.md`). `ramp_stage` takes two tiers, the ramp source with its reference in the middle in the upper one. The placed path covers 1617 um2 by signoff's figure at 8a99c7b (2274 um2 with the two-row cells at cb11200), most of the block's budget of 2000 um2, and its GDS is 48.0 KB.

The picture is `doc/delay_path.png`, made by `doc/picture.py` from `build/gds/delay_path.gds` as `doc/layout.md` gives for the block.

![delay_path](delay_path.png)

## Not done

- No mismatch run of either drawn path was made. The fresh review of the drawn ramp (R13-5) found D spread by the bias's mismatch, with two of 30 samples at tt stalling when 14 fF stood in for the wiring.
- Of the crossing corners, only the resistor corners against tt, ss and ff were run, for `ramp4`, `ramp5`, `ramp6`, `ramp7` and the tap path, at schematic level. No temperature or supply crossing was run by us. The review's run at ss, 1.08 V and -40 C stalled the block at codes 2 and 3 (R13-4).
- The capacitors that stand in for the block on `ck`, `ckb` and `pd` on the path bench are sums of the extracted block's gate and wiring capacitance at af8a900, not the block itself.
- D on the path bench is taken from `ck`. The plan takes it from `clk`, which adds the buffer's delay (`open:case:d_from_sharpened_node`).
- The saturation voltage in `studies/ramp_probe.py` is the PSP model's vdss. It was compared once, in scratch runs that are not in the repository, with a DC sweep of the 24/0.5 um source at ss at the bench's gate voltage: the drain current was 94 % of its saturated value at vdss and 96 % at vdss plus 50 mV, and vdss (0.227 V) was above |Vgs - Vth| (0.193 V). The probe checks saturation only until the detector's output crosses half supply (R13-7).
