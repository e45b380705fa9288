# Delay path

The delay path sets the duty cycle. It turns the output pull-downs on D after the sharpened clock rises, and releases them as the clock falls. Equation (1) of the Karlsson paper (section 4) then predicts the duty of each phase as 25 + D / Tphi x 100 %, with Tphi = 2 ns. `prairie.duty` holds the equation, and the `path` bench prints the duty that it predicts from D at each code.

## Design

The path takes `clkb`, the inverted clock between the two stages of `clkbuf`. D is measured from `ck`, the sharpened clock after the second stage, as the second review of the plan asked (case 4). The supply shift is measured from the `clk` port, as the phases' falling edges will be.

| cell | what it does |
|---|---|
| `decoder2` | thermometer decoder: `th1`, `th2` and `th3` are high for codes of at least 1, 2 and 3, with their complements |
| `cap_select` | three equal transmission gates, each of which adds one equal PMOS capacitor bank (3 x 1/0.5 um) to the starved node `s` |
| `starved_stage` | `s` is held low while `clkb` is high; when `clkb` falls, a PMOS switch lets the mirrored source current charge `s`, and a detector inverter gives `dlb` |
| `source_mirror` | PMOS mirror of one reference finger and 16 output fingers (1/0.5 um each), one dummy at each end, with the reference in the middle of equal one-finger units |
| `bias` | cascoded beta multiplier on rppd with a three-transistor start-up; `ibias` sinks about 11 uA from the mirror's reference |
| `restore` | `pd = NOR(dlb, clkb)`, driving the two 14 um output pull-down gates |
| `delay_path` | the above, placed in four rows, ports `clkb sel0 sel1 pd vdd vss` |

The code adds capacitance to the starved node, so each step is one bank charged at a constant current. This gives equal steps, and the thermometer code makes D rise with the code by construction. The release comes from `clkb` through one NMOS of the NOR, so `pd` falls within a few picoseconds of `ck` crossing vdd/2 falling, at every code (R1). Only the edge that turns the pull-downs on is starved.

The bias draws about 28 uA and starts from a 100 ns supply ramp at every corner (bench `bias_start`). Its output current changes by under 0.03 %/mV across the supply step, in the schematic study of the bias.

## Departures from the plan

The plan builds the delay path from an inverter chain with four taps, a one-hot decoder and a four-way tap selector. The recorded attempts below show why the built path departs from that:

- A chain of two-inverter units steps by 90 to 120 ps at ss. D then runs past the half period at the higher codes, and `pd` never rises there.
- The code is therefore capacitance on the starved node. The one-hot decoder became a thermometer decoder, and the tap selector became `cap_select`, with three transmission gates.
- The chain stays in the library as the delay-unit chain primitive and the cell `chain`, but the path does not use it.
- The path's clock input is `clkb`, the buffer's inverted node, rather than `clk`. The restoring gate is a NOR, so the release comes one gate after `clkb` rises.

The fresh review of these changes is in `doc/design_review.rst` (N1 to N9).

## Results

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

## Layout

The subcells are drawn by the two-row generator in `prairie.draw` and placed by `prairie.place` in four rows (`doc/layout.md`). The placed path covers 2361 um2 by signoff's figure, and its GDS is 56.9 KB (doc/layout.md). Both are over the block's budgets and are listed in `signoff/pending`.

## Not done

- The reach row asks for 40 % at code 3. The path predicts 37.5 % at tt and 35.3 % at ff, so it is listed; at ss it predicts 40.7 %, and the block measures 37.7 to 38.0 % there.
- The capacitors that stand in for the block on `ck`, `ckb` and `pd` are sums of the extracted block's gate and wiring capacitance, not the block itself.
- No mismatch run of the path was made.
- The crossing corners were not run.
- The path was not checked against a 5 ps step, because it keeps the 1 ps step that sub-picosecond shifts need.
