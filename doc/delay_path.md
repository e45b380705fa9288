# Delay path

The delay path sets the duty cycle. It turns the output pull-downs on D after the sharpened clock rises, and releases them as the clock falls. Equation (1) of the Karlsson paper (section 4) then predicts the duty of each phase as 25 + D / Tphi x 100 %, with Tphi = 2 ns. `prairie.duty` holds the equation, and the `path` bench prints the duty that it predicts from D at each code.

## Design

The path takes `clkb`, the inverted clock between the two stages of `clkbuf`. D is measured from `ck`, the sharpened clock after the second stage, as the second review of the plan asked (case 4). The supply shift is measured from the `clk` port, as the phases' falling edges will be.

| cell | what it does |
|---|---|
| `decoder2` | thermometer decoder: `th1`, `th2` and `th3` are high for codes of at least 1, 2 and 3, with their complements |
| `cap_select` | three equal transmission gates, each of which adds one equal PMOS capacitor bank (3 x 1/0.5 um) to the starved node `s` |
| `starved_stage` | `s` is held low while `clkb` is high; when `clkb` falls, a PMOS switch lets the mirrored source current charge `s`, and a detector inverter gives `dlb` |
| `source_mirror` | PMOS mirror of one reference finger and 16 output fingers (1/0.5 um each), one dummy at each end; its own cell puts the reference in the middle of equal one-finger units, but the flat `delay_path` still draws it in device order (listed) |
| `bias` | cascoded beta multiplier on rppd with a three-transistor start-up; `ibias` sinks about 11 uA from the mirror's reference |
| `restore` | `pd = NOR(dlb, clkb)`, driving the two 14 um output pull-down gates |
| `delay_path` | the above, drawn flat by the row generator, ports `clkb sel0 sel1 pd vdd vss` |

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

Run: `signoff run signoff/clkgen.toml` at commit bf19842, extracted netlists, bench `path` (1 ps step, 6 ns a code and supply level). The sharpened node carries 90 fF as a stand-in for the flip-flop's clocked devices, and `pd` carries two 14 um NMOS gates.

| corner | code | D (ps) | predicted duty (%) | shift from `clk` (ps/mV) | release (ps) |
|---|---|---|---|---|---|
| tt | 0 | 145 | 32.2 | -0.41 | 12 |
| tt | 1 | 182 | 34.1 | -0.42 | 12 |
| tt | 2 | 223 | 36.1 | -0.41 | 12 |
| tt | 3 | 265 | 38.3 | -0.39 | 12 |
| ss | 0 | 209 | 35.4 | -0.68 | 14 |
| ss | 1 | 248 | 37.4 | -0.69 | 11 |
| ss | 2 | 289 | 39.4 | -0.69 | 5 |
| ss | 3 | 330 | 41.5 | -0.70 | -7 |
| ff | 0 | 101 | 30.1 | -0.24 | 10 |
| ff | 1 | 135 | 31.8 | -0.23 | 10 |
| ff | 2 | 175 | 33.8 | -0.21 | 10 |
| ff | 3 | 219 | 36.0 | -0.19 | 10 |

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| least duty step (points) | 1.88 | 1.98 | 1.69 | at least 1 |
| D rises with the code | yes | yes | yes | strictly |
| D at code 3 (ps) | 265 | 330 | 219 | under 400 at ss |
| predicted duty at code 3 (%) | 38.3 | 41.5 | 36.0 | at least 40 (stretch) |
| worst shift magnitude (ps/mV) | 0.42 | 0.70 | 0.24 | at most 0.25 |
| latest release (gate delays) | 0.19 | 0.15 | 0.22 | at most 1 |

The release is the time from `ck` falling to `pd` falling at vdd/2, and it is negative where `pd` falls first. Its yardstick is the buffer's second stage, whose delay is one gate.

D and the release were checked once against ngspice `meas` on the same extracted tt netlist. At code 0, `meas` gave 143.9 ps and 144.5 ps on two edges, against 144.6 ps from `prairie.measure` (the greatest over edges). At code 3 it gave 261.2 ps and 265.3 ps against 265.3 ps, and the release was 12.1 ps both ways. Those runs were on commit 1845f93. The delay path's layout is the same at bf19842, and the sign-off run there gave the same figures to six digits.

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

Best figure: 0.70 ps/mV at ss, 0.42 ps/mV at tt and 0.24 ps/mV at ff (run above). The row stays open as `open:study:path_shift` in `signoff/pending`. The block's own row, `fall_shift`, is not measured yet.

## Layout

Every cell is drawn by the two-row generator in `prairie.draw`. The delay path is drawn flat from its flattened description. NMOS stubs run on Metal2 and PMOS stubs on Metal4, up to shared Metal3 tracks. The NMOS and PMOS of each gate stand in one column.

In the first layouts the starved node carried 41 to 49 fF of wiring, and `pd` never rose on the extracted netlist. We then placed blocks that share fast nets side by side, moved the mirror out of the starved stage, aligned gate columns and let nets share tracks. That brought it to about 24 fF.

The flat layout is too large for the plan. `delay_path` alone covers about 2100 um2 against 2000 um2 for the whole block, and its GDS is about 86 KB against 50 KB. Both are listed in `signoff/pending`. The fix is a placement with local wiring and fewer PCell variants, which belongs with the top cell.

## Not done

- The reach row asks for 40 % at code 3. The path predicts 38.3 % at tt and 36.0 % at ff, so it is listed.
- The 90 fF stand-in on `ck` is an estimate. It is replaced by the real flip-flop when the block is joined.
- No mismatch run of the path was made.
- The crossing corners were not run.
- The path was not checked against a 5 ps step, because it keeps the 1 ps step that sub-picosecond shifts need.
