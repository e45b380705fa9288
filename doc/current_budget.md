# Current budget

The `supply_current` row holds the block's mean vdd current at 1.2 V, over the last 32 input cycles of the `phases` bench, to at most 400 uA. The plan's "Budgets" section split that current into six lines that came to about 350 uA. The block now draws about twice as much, so we measured what each part of it draws and re-based the table on those figures.

## Method

`studies/current_budget.py` runs the `phases` bench on the schematic of `clkgen` from `build/prairie.spice`, with the bench's stimulus and loads (50 fF on each phase, 10 fF on `clk2` and `clk2_b`, 5 ps step, 67.5 ns). vdd is 1.2 V at every corner, as in the row, while the models and temperature are the corner's own. A copy of `clkgen` is written in which each part draws from its own source at the same voltage. The cells themselves are left as built, and a part is moved by renaming `vdd` on its instance or device line in a copy of the cell above it. Each source's mean current is taken over the last 32 ns, the window of `phases.idd_ua`.

The unsplit block is run at the same corner and code, and the study fails unless the parts add up to its current within 1 %. On every run below they agreed within 0.005 %. A run that stops early, a missing trace, an unreadable waveform or phases that do not alternate also fail the study.

| part | devices | line of the plan |
|---|---|---|
| buffer, first stage | `XIN` less `XMP2`, drives `ckb` | clock buffer, flip-flop core |
| buffer, second stage | `XIN.XMP2`, drives `ck` | clock buffer, flip-flop core |
| retiming | `XSYNC` | clock buffer, flip-flop core |
| master | `XFF` less the parts below (`XMPMA`, `XMPMB`) | clock buffer, flip-flop core |
| enables | `XFF.XMPE1a` to `XMPE2c` | clock buffer, flip-flop core |
| slave | `XFF.XMPS1a` to `XMPS2b`, the NANDs that drive the output PMOS | clock buffer, flip-flop core |
| output stages | `XFF.XMPO1`, `XMPO2`, with the 50 fF loads | output stages |
| clk2 stage | `XFF.XMPO2a`, `XMPO2b`, `XMPO2N`, with the 10 fF loads | clk2, clk2_b |
| restoring gate | `XPATH.XRES`, which drives `pd` into both pull-downs | pull-down gates, restoring gates |
| decoder | `XPATH.XDEC` | delay chain, selector |
| bank drivers | `XPATH.XST.XMPB1` to `XMPB3` | delay chain, selector |
| detector | `XPATH.XST` less source and banks (`XMPDET`, `XMPDEC`) | delay chain, selector |
| ramp source | `XPATH.XST.XMPREF`, `XMPSRC` | bias, starved stage |
| bias | `XPATH.XBIAS` | bias, starved stage |

The output pull-downs and every other NMOS return to `vss`, so they draw nothing from vdd. The charge on the pull-down gates is drawn by the restoring gate, and the charge on `ckb` by the buffer's first stage.

## Re-based budget

Schematic, 1.2 V, codes 0 / 3, in uA:

| line | plan | tt | ss | ff |
|---|---|---|---|---|
| output stages | 150 | 108.9 / 108.8 | 108.3 / 108.2 | 110.2 / 110.1 |
| pull-down gates, restoring gates | 45 | 115.6 / 115.2 | 112.5 / 112.3 | 120.1 / 119.7 |
| clk2, clk2_b | 12 | 20.6 / 20.6 | 20.6 / 20.6 | 20.8 / 20.8 |
| delay chain, selector | 60 | 32.9 / 34.6 | 30.6 / 31.4 | 34.5 / 36.5 |
| clock buffer, flip-flop core | 50 | 338.8 / 337.9 | 329.0 / 328.0 | 358.5 / 358.5 |
| bias, starved stage | 30 | 161.0 / 163.2 | 168.0 / 172.1 | 176.2 / 179.2 |
| total, against 400 | about 350 | 777.8 / 780.4 | 769.0 / 772.6 | 820.3 / 824.7 |

The parts, in the same run:

| part | tt | ss | ff |
|---|---|---|---|
| buffer, first stage | 144.8 / 143.5 | 139.6 / 138.5 | 155.2 / 154.8 |
| buffer, second stage | 23.7 / 23.7 | 23.2 / 23.2 | 24.8 / 24.8 |
| retiming | 3.6 / 3.6 | 3.6 / 3.6 | 3.7 / 3.7 |
| master | 68.5 / 68.5 | 66.9 / 66.9 | 72.8 / 72.9 |
| enables | 52.4 / 52.7 | 51.1 / 51.1 | 54.5 / 54.8 |
| slave | 45.8 / 45.8 | 44.7 / 44.8 | 47.5 / 47.5 |
| output stages | 108.9 / 108.8 | 108.3 / 108.2 | 110.2 / 110.1 |
| clk2 stage | 20.6 / 20.6 | 20.6 / 20.6 | 20.8 / 20.8 |
| restoring gate | 115.6 / 115.2 | 112.5 / 112.3 | 120.1 / 119.7 |
| decoder | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| bank drivers | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| detector | 32.9 / 34.6 | 30.6 / 31.4 | 34.5 / 36.5 |
| ramp source | 132.8 / 135.0 | 136.2 / 140.2 | 147.0 / 150.0 |
| bias | 28.2 / 28.2 | 31.9 / 31.9 | 29.2 / 29.2 |

The loads account for a fixed share. Counting the rises of each loaded node in the window, C x V x f gives 60.0 uA for the two 50 fF phases and 12.0 uA for `clk2` and `clk2_b`, at every corner and code. Each node rises at 500 MHz.

## Where the plan is exceeded

- Clock buffer and flip-flop core, 328 to 359 uA against 50. The buffer's first stage alone takes 139 to 155 uA. It drives `ckb` at 1 GHz, which carries the restoring gate's clocked pair (8 um NMOS, 24 um PMOS), the slave's clocked devices (4 um of each type on each side), the ramp's 4 um clamp, the retiming and the second stage. Its input is the 333 ps edge of `clk`, so both of its devices conduct for part of each edge. We have not separated that short-circuit current from the charge into `ckb`. The flip-flop core takes 163 to 175 uA more, as the master (67 to 73), the interlocked enables (51 to 55) and the slave NANDs that drive the 16 um output PMOS gates (45 to 48). The plan's line predates the enables and the slave that drives an output PMOS, and the plan's own estimate of the clocked node was already twice the line.
- Bias and starved stage, 161 to 179 uA against 30. The ramp's source mirrors `ibias` ten to one (4 um reference, 40 um output) and is never off. While `clkb` is high the clamp takes its current, and the reference and the bias add the rest. This is the path's standing current, and it does not fall with the code. The path in the block draws 306 to 336 uA in all (restoring gate, detector, source and bias). The delay path note gives 327 to 348 uA for `ramp7b`, with its 36 um source, on the path bench.
- Pull-down gates and restoring gates, 112 to 120 uA against 45. The restoring gate drives `pd` into two 16 um pull-downs (14 um in the plan) once a clock cycle, together with the drains of its own 16 um PMOS and 8 um NMOS on `pd`. We have not separated its short-circuit current from the charge into `pd` either.
- clk2 and clk2_b, 21 uA against 12. The loads give the 12 uA of the plan, and the stage's own drains the rest.

Two lines are under the plan. The output stages take 108 to 110 uA against 150, of which 60 uA charges the loads, because the 16 um output PMOS is smaller than the 2 x 32 um stack of the review. The delay chain and selector take 31 to 37 uA against 60, because the ramp has no chain and the decoder and bank drivers are static at a fixed code. Only the detector switches.

At 769 to 825 uA the schematic block alone is about twice the row's limit before any wiring. The clock buffer with the flip-flop core and the path's standing current together make up 64 to 66 % of it.

## Schematic against extracted

The extracted figure comes from `signoff run signoff/clkgen.toml` (`phases.idd_ua` at 1.2 V, codes 0 to 3). To see what the wiring adds, we also ran this study on the previous block, the netlist of commit 15772d8 with its previous path (starved stage, mirror and switched banks), whose layout was extracted in the layout note (`doc/layout.md`, Transistors drawn as whole units).

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| present path, schematic | codes 0 / 3 | 777.8 / 780.4 | 769.0 / 772.6 | 820.3 / 824.7 |
| present path, extracted at cb11200 | codes 0 to 3 | 916 to 925 | 918 to 925 | 959 to 963 |
| previous path, schematic | codes 0 / 3 | 686.7 / 734.8 | 675.9 / 718.6 | 716.6 / 770.6 |
| previous path, extracted at the previous layout | codes 0 to 3 | 819 to 864 | 817 to 854 | 841 to 893 |

On the previous layout the routed wires add about 120 to 140 uA, comparing the lowest and the highest figure at each corner. The layout note gives 441 fF of wiring on the nets between subcells at an earlier placement, 42 fF of it on `ckb` and 31 fF on `pd`, and both nets toggle at 1 GHz. The previous block's lines are within 9 uA of the present ones except for bias and starved stage, where its mirror and bias took 64 to 68 uA at code 0 and 110 to 123 uA at code 3, in place of the ramp's 161 to 179 uA. On the present layout the wires add 135 to 156 uA, about as much as before.

The extracted figures of the present path come from `signoff run signoff/clkgen.toml` on commit cb11200 (`phases` at 1.2 V, all four codes).

## Wiring of the switched nets

The plan gives every switched net of the extracted block a wiring target, and `python3 studies/current_budget.py wiring` reports them on any extraction of `clkgen`. It runs the `phases` bench on `build/extracted/clkgen.spice` at 1.2 V (tt, codes 0 and 3 unless told otherwise) and writes every net of the extraction. A net is switched when it passes below 5 % of vdd (0.06 V) and then above 95 % (1.14 V), and each such rise in the last 32 ns counts once. Supplies, bias nodes and static decoder outputs never do, so they drop out by measurement and not by a list. A net's wiring is the sum of every extracted wiring capacitor (`Cw`) with the net on either terminal, as `studies/wiring.py` sums it, and its share of the supply current is C x 1.2 V x its rises per second.

| target | limit |
|---|---|
| `ckb` | 15 fF |
| pull-down gate nodes, every net whose whole name matches `pd\w*` (`pd` today, `pd1` and `pd2` later) | 10 fF together |
| the other switched nets | 25 uA together |
| all switched nets | 60 uA |

- A coupling capacitor between two switched nets counts on both.
- Ports that the bench drives from its own sources (`clk`, `rst`, `sel0`, `sel1`) are listed but left out of the sums, because vdd does not charge them. Only `clk` switches.
- Nets that move by more than 0.12 V without a full swing are listed apart with their range and wiring, and are not counted. The levels sit at 5 % and 95 % because the ramp node `xpath_xst_s` peaks at 1.080 V at code 0, 0.3 mV under a 90 % level. Its charge comes from the ramp's source, whose current flows in any case. The report also names any net that comes within 20 mV of counting or not.
- The report fails on a missing or unreadable netlist or waveform, a netlist line that it cannot read, no `ckb` or no net matching the pattern, a target net that does not swing, a run that stops early and phases that do not alternate. A missed target is printed as "over", and the report still exits 0.

### Before the redraw

We ran the report on the views built at commit 28099d2, whose layout is that of 8a99c7b (leaf cells in 7.0 um rows, placed as before):

```
make views
signoff extract signoff/clkgen.toml clkgen
python3 studies/current_budget.py wiring build/extracted/clkgen.spice --corners tt --codes 0,3
```

The extraction had 55 nets (sha256 e93330673f58). The two ngspice runs, one thread each, took 50 s. They drew 860.9 uA at code 0 and 861.2 uA at code 3, against the 861 to 862 uA that the `supply_current` row gives at tt. Codes 0 and 3 gave the same rates and currents on every switched net:

| net | wiring (fF) | rises per ns | current (uA) |
|---|---:|---:|---:|
| `ckb` | 32.12 | 1.000 | 38.5 |
| `pd` | 13.92 | 1.000 | 16.7 |
| `xff_mb` | 16.08 | 0.500 | 9.6 |
| `phi1` | 15.86 | 0.500 | 9.5 |
| `xpath_dlb` | 7.68 | 1.000 | 9.2 |
| `phi2` | 14.29 | 0.500 | 8.6 |
| `ck` | 5.09 | 1.000 | 6.1 |
| `xff_m` | 6.84 | 0.500 | 4.1 |
| `xff_e2` | 6.37 | 0.500 | 3.8 |
| `xff_e1` | 5.32 | 0.500 | 3.2 |
| `xff_s1b` | 5.21 | 0.500 | 3.1 |
| `xff_s2b` | 4.70 | 0.500 | 2.8 |
| `xsync_ckf` | 1.86 | 1.000 | 2.2 |
| `clk2` | 3.58 | 0.500 | 2.1 |
| `clk2_b` | 2.02 | 0.500 | 1.2 |
| `clk`, driven by the bench | 2.81 | 1.000 | not counted |

| target | limit | code 0 | code 3 | margin |
|---|---:|---:|---:|---:|
| `ckb` | 15 fF | 32.12 | 32.12 | 17.12 fF over |
| pull-down gate nodes (`pd`) | 10 fF | 13.92 | 13.92 | 3.92 fF over |
| the other switched nets | 25 uA | 65.72 | 65.72 | 40.72 uA over |
| all switched nets | 60 uA | 120.96 | 120.96 | 60.96 uA over |

Every target is missed. `ckb` and `pd` take 55.2 uA of the 121 uA, and their wiring agrees with the layout note. The rest is spread over thirteen nets, led by the master's node `xff_mb`, the wiring of the two phases beside their 50 fF loads, and the path's `xpath_dlb` at 1 GHz.

The nets left out carry 59.3 fF at code 0 and 62.7 fF at code 3. The largest are the ramp node `xpath_xst_s` (10.8 fF, 0.03 to 1.08 V at code 0 and 0.02 to 0.92 V at code 3), the restoring gate's inner node `xpath_xres_pm` (7.4 fF, from 0.42 or 0.44 V to 1.22 V), the four stack nodes of the enables `xff_pe1a` to `xff_pe2b` (16.6 fF, from about 0.5 V to 1.23 V) and one static decoder output at each code (`xpath_thb1`, 11.8 fF, at code 0 and `xpath_thb3`, 10.1 fF, at code 3), which coupling moves by 0.26 to 0.29 V about its rail.

### After the placement in flipped rows

The same commands on the views of 3d7a7f2 (leaf cells in flipped rows, nets over the rows, cells turned by the placer). The extraction had 55 nets (sha256 6c99400733e3), and the two runs drew 861.1 uA at code 0 and 861.5 uA at code 3. Codes 0 and 3 again gave the same rates and currents:

| net | wiring before (fF) | wiring after (fF) | rises per ns | current after (uA) |
|---|---:|---:|---:|---:|
| `ckb` | 32.12 | 29.81 | 1.000 | 35.8 |
| `pd` | 13.92 | 13.21 | 1.000 | 15.9 |
| `xpath_dlb` | 7.68 | 8.81 | 1.000 | 10.6 |
| `xff_mb` | 16.08 | 16.43 | 0.500 | 9.9 |
| `phi1` | 15.86 | 16.40 | 0.500 | 9.8 |
| `phi2` | 14.29 | 14.90 | 0.500 | 8.9 |
| `ck` | 5.09 | 4.33 | 1.000 | 5.2 |
| `xff_m` | 6.84 | 7.23 | 0.500 | 4.3 |
| `xff_e2` | 6.37 | 6.55 | 0.500 | 3.9 |
| `xff_e1` | 5.32 | 5.60 | 0.500 | 3.4 |
| `xff_s1b` | 5.21 | 5.37 | 0.500 | 3.2 |
| `xff_s2b` | 4.70 | 4.85 | 0.500 | 2.9 |
| `clk2` | 3.58 | 3.80 | 0.500 | 2.3 |
| `xsync_ckf` | 1.86 | 1.90 | 1.000 | 2.3 |
| `clk2_b` | 2.02 | 2.17 | 0.500 | 1.3 |
| `clk`, driven by the bench | 2.81 | 9.92 | 1.000 | not counted |

| target | limit | before | after | margin after |
|---|---:|---:|---:|---:|
| `ckb` | 15 fF | 32.12 | 29.81 | 14.81 fF over |
| pull-down gate nodes (`pd`) | 10 fF | 13.92 | 13.21 | 3.21 fF over |
| the other switched nets | 25 uA | 65.72 | 68.04 | 43.04 uA over |
| all switched nets | 60 uA | 120.96 | 119.66 | 59.66 uA over |

The placement took 2.3 fF off `ckb` and 0.7 fF off `pd`, and every target is still missed. Most of the wiring of these nets lies inside the leaf cells that they drive and not between them: `ckb` reaches the clamp and the restoring gate in the path and the flip-flop's clocked devices, and the routes over the rows add only a part of its 29.8 fF. `clk` grew from 2.8 to 9.9 fF because its pin now sits on the left edge and its route crosses the block to the clock buffer; the bench drives it, so it is not counted. The targets wait for the path's rework (issue 18) and the clock node's (issue 19), and stand as `open:review:t3_wiring` in `signoff/pending`.

## Runs

- Present path: `python3 studies/current_budget.py` (corners tt, ss and ff, codes 0 and 3) on `build/prairie.spice` as built from the cells of commit cb11200 (the ramp in the one cell `ramp_stage`, a 40 um source, 1.2 um banks and an 8 um detector NMOS). The study printed the netlist's sha256 as c8e691b78e66. An earlier run on the same tree with a 4 um detector NMOS gave every line within 5 uA of these. Twelve ngspice runs, three at a time with one thread each, took 80 s.
- Previous path: the same study on `views/spice/clkgen.spice` of 15772d8, with the path's parts renamed for that path's instances (`XSEL`, `XST`, `XMIR`), in a scratch run that is not in the repository.
- The extracted figures of the previous path are those of the layout note.

## Not run

- A split of the extracted block, so each part's share of the wires is not known. The extracted netlist has one `vdd` net, so that split would need the wiring's share assigned to each part by other means.
- Codes 1 and 2, the corners' own supplies (1.08 V at ss, 1.32 V at ff) and the resistor and capacitor corners crossed with the MOS corners.
- A 1 ps step against the 5 ps step of these runs.
- The short-circuit current of the buffer's first stage and of the restoring gate, apart from the charge that they deliver.
- The wiring report at ss and ff, and at codes 1 and 2.
