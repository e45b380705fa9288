# prairie-phase

prairie-phase is a Python library of typed layout primitives for the IHP SG13G2 process. One description of a cell gives its SPICE subcircuit, its GDS and its LEF. The first block in work is a non-overlapping two-phase clock generator with adjustable duty cycle for switched-capacitor front ends, rebuilt from the Karlsson, Vesterbacka and Kulesza paper (A Non-Overlapping Two-Phase Clock Generator with Adjustable Duty Cycle) with `sg13_lv_nmos` and `sg13_lv_pmos` only. At power-up, `rst` must be held high for at least 124 ns from the start of the supply ramp, until the delay path's bias has started (`doc/flipflop.md`, Reset).

## Use

Two commands, each of which installs what it needs (numpy, pytest, klayout) where missing:

```
make          # every view of every cell, under build/
make test     # the tests
```

`make checks` runs the project's own checks on every built cell, and `make signoff` runs the sign-off. Two more targets run outside CI: `make crossings` runs the `phases` bench at codes 0 and 3 at the crossings of the operating conditions, and at codes 2 and 3 at slow-cold 1.14 V and 1.26 V (`signoff/crossings.toml`, `doc/crossings.md`), and `make study` runs the delay path's bench and the tap path's (`signoff/study.toml`). Both take `JOBS=N` for the cores to use.

| view | file | written by |
|---|---|---|
| SPICE subcircuit | `build/spice/CELL.spice` | `prairie.netlist`, from the description |
| layout | `build/gds/CELL.gds` | `prairie.draw` in `klayout -zz -r prairie/views.py`, transistors drawn by the library, narrow fingers and resistors from SG13_dev PCells |
| abstract | `build/lef/CELL.lef` | the same KLayout run |

The merged files are `build/prairie.spice`, `build/prairie.gds` and `build/prairie.lef`. The SPICE and LEF of each cell are also committed under `views/`, and sign-off holds them equal to what was just built, so copy them from `build/` after a change to a cell.

## Tools the project needs

- Python 3.11 with numpy, pytest and the `klayout` package (for the guard-ring check)
- KLayout with the `ihp-sg13g2` kit under `PDK_ROOT` (the Makefile sets `KLAYOUT_PATH` to the kit's klayout folder)
- ngspice, Magic and Netgen, which sign-off runs
- `signoff`, the sign-off command of this machine

`signoff run signoff/clkgen.toml` judges the block. Only a run whose last line is `SIGNOFF PASS` is signed off. Items not met yet are listed in `signoff/pending`, and a run whose failures are all listed there ends `SIGNOFF OPEN`.

## Cells

| cell | what it is |
|---|---|
| `inv_min` | minimum inverter, NMOS 0.15/0.13 um and PMOS 0.3/0.13 um |
| `inv_out` | output-sized inverter, NMOS 14 um and PMOS 28 um in 8 fingers |
| `inv_stack2` | inverter with two devices in series on each side |
| `pair_n` | matched NMOS pair, 4 x 1/0.5 um each, common-centroid (A B B A A B B A) |
| `xpair_p` | cross-coupled PMOS pair, 2 x 2/0.13 um each, interdigitated |
| `chain` | delay-unit chain of three units of two inverters, a tap after each unit |
| `clkbuf` | clock buffer of two inverters, with the inverted clock between them as a port |
| `decoder2` | 2-bit thermometer decoder with active-low outputs |
| `source_mirror` | PMOS current mirror, 1 : 16, with dummies, the tap path's source |
| `starved_stage` | current-starved stage and its detector inverter, for the tap path |
| `bias` | cascoded beta multiplier on rppd with a start-up |
| `restore` | restoring gate, `pd = NOR(dlb, clkb)` |
| `decoder_onehot` | 2-bit one-hot decoder, `e0` to `e3` with their complements |
| `tap_select` | a tri-state inverter on each of four taps, enabled by the one-hot code |
| `delay_path_taps` | the specification's tap path, placed from its subcells, with the ports of `delay_path` (see `doc/delay_path.md`) |
| `ramp_stage` | the steered ramp: its always-on source mirrored 1 : 10 from `ibias`, the clamp, three PMOS capacitor banks whose plates inverters drive from the decoder, and the detector skewed low |
| `delay_path` | the delay path, a steered ramp placed from its subcells (see `doc/delay_path.md` and `doc/layout.md`) |
| `clkin` | clock input whose second stage stops the clock in reset, for `dcvs_ff` |
| `rsync` | retiming of the release of `rst` to a rising edge of the clock |
| `dcvs_ff` | negative-edge DCVS flip-flop as a divide-by-two, the paper's slave with clocked stacks |
| `dcvs_ff_out` | the same flip-flop with a small slave driving one output PMOS a phase, the block's choice (see `doc/flipflop.md`) |
| `clkgen` | the block: clock buffer, retiming, delay path and flip-flop, placed inside a P+ guard ring on `vss` |

Every leaf cell is drawn by the row-cell generator (`prairie/rowcell.py`) in tiers of one row height, 7.0 um, with the `vss` rail and its substrate tie on the bottom edge and the `vdd` rail and its N-well tie on the top edge, so cells abut and a flipped tier shares a rail. Devices share diffusion where their nets allow, the NMOS and PMOS of one input stand in one column, and the wiring runs on Metal1 and Metal2 over the devices, with the pins on Metal2. A cell with a floorplan, such as `delay_path` or `clkgen`, is drawn from its leaf cells in rows of one width, odd rows mirrored onto shared rails, with the nets between cells routed over the rows on Metal3 and Metal4 and the supplies brought down from Metal5 straps (`prairie/place.py`, `doc/layout.md`). `make checks` runs the LEF-order check, the wide-metal measurement and the LU.b measurement on every cell and the guard-ring check on every cell that declares a ring. `python3 studies/density.py` prints each leaf cell's area a um of gate width against the plan's figure, and `python3 studies/wiring.py` the wiring capacitance of nets in an extracted netlist.

## Benches and studies

Benches are ngspice decks in `benches/`, run by sign-off on the extracted netlists at tt, ss and ff. `phases` runs `clkgen` for 64 input cycles after a reset at each code, and `reset` releases `rst` at twelve clock phases and after two short pulses. `python3 -m prairie.measure phases` and `reset` turn their waveforms into figures. `supply` steps the supply by 50 mV inside a run at each code, and `glitch` changes the code live at several clock phases. `codes` runs the four codes one after the other and sets the duty of both phases against equation (1), with D taken from a lone copy of the block's delay path. `prairie.benches` writes that deck from `clkgen`'s description, so the copy is always the path that the block places, driven by a copy of its clock buffer and loaded by copies of its other subcells (`make views` writes `build/benches/codes.sp`, and sign-off holds the committed `benches/codes.sp` equal to it). `gaps_mc` takes the gaps and the peak of the lower phase over every input cycle after the release in a 24.5 ns run, one mismatch sample a run, 30 samples a corner, and `phases` prints the same peak at each code. `path` measures the delay path on its own and `path_taps` runs the same deck on `delay_path_taps`, both outside CI (`make study`), since neither gates a row, `chain` measures the tap path's chain, and `bias_start` starts the bias from a supply ramp.

Studies in `studies/` are not run by CI; each runs from the command line that its first line gives: `path_attempts.py` (the schematic attempts at the path's supply shift in `doc/delay_path.md`), `flipflop.py` (the two slaves on the `phases` bench, `doc/flipflop.md`), `missing_pd.py` (the phases when one pulse of `pd` is held off, review finding F2), `late_pd.py` (the clamps against a late or missing `pd`, `doc/flipflop.md`), `step_check.py` (a signoff run's decks at a 1 ps step against the step that CI uses, or with a longer settling time), `duty_check.py` (the duty of the `codes` bench against ngspice `meas` on the same waveform), `path_bench.py` and `ramp_probe.py` (a path on the settled path bench, and the saturation and settling of a ramp's source), `supply_check.py` (the supply step against two static runs) `current_budget.py` (each part of the block on a supply of its own, and with `wiring` each switched net's wiring and its share of the current on an extraction, `doc/current_budget.md`), `coupling.py` (the extracted coupling onto the ramp node and the detector output, `doc/layout.md`) and `ir_drop.py` (the supply drop on an extraction with wire resistance from `signoff/ir.toml`, design review F13). `studies/ngspice.py` holds what the studies share: the corners, the model header and one ngspice run with the kit's init and one thread. `doc/picture.py` draws `doc/clkgen.png` from the built GDS.
