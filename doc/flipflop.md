# Flip-flop and block

The divider is the negative-edge DCVS flip-flop of the Karlsson paper (section 3, Figure 5), wired as a divide-by-two (section 3.1, Figure 6). Its N-type master evaluates while the sharpened clock `ck` is high, from the two phases fed back to its inputs, and its P-type slave pulls one phase up while the clock is low. The pull-down gate `pd` of the delay path turns both output pull-downs on D after `ck` rises, which gives the third state and sets the duty cycle (section 4, Figure 7). `clkgen` joins four subcells:

| instance | cell | what it does |
|---|---|---|
| `IN` | `clkbuf` | two inverters from `clk`: `ckb` (4/8 um) drives the delay path, the slave and the retiming, and `ck` (1/2 um) drives the master |
| `SYNC` | `rsync` | retimes the release of `rst` to a rising edge of the clock, and gives `run` and `rs` |
| `PATH` | `delay_path` | the switched-capacitance delay path of `doc/delay_path.md`, giving `pd` |
| `FF` | `dcvs_ff_out` | master, slave, output stages and the `clk2` and `clk2_b` gates |

## Circuit

The master's loads are cross-coupled inverters, the paper's semi-static form, so `m` and `mb` stay driven while `ck` is low. Our first layouts had `phi2` running beside `m` with about 9 fF of coupling. The dynamic master then flipped when a phase rose, and the phases stopped alternating.

The slave of `dcvs_ff_out` is a NAND of `ckb` and an enable `e1 = NOR(mb, rs)` for `phi1`, and `e2 = NOR(m, rs)` for `phi2`. Each NAND drives one 16 um output PMOS, and each phase has a 14 um NMOS pull-down on `pd`. Only the NANDs' inputs are clocked, so the clock load is small. The phase's rising edge takes one gate and one device, and its falling edge still comes from `pd` through the pull-down alone.

`dcvs_ff` is the paper's slave as drawn in Figure 6: a 32 um clocked PMOS in series with a 32 um PMOS on the master's node for each phase. It needs a clock that stops in reset, so it is built with `clkin`, whose second stage is a NAND of `ckb` and `run`. Both variants are in the library and are compared below.

`clk2` is `NOR(mb, rs)` and `clk2_b` is `NAND(m, run)`, so `clk2` is low and `clk2_b` high while `rst` is held.

## Reset

`rst` is asserted asynchronously, and its release is retimed:

- While `rst` is high, `rs` holds the master with `m` high, both enables low and `clk2` low. The phases lose their pull-ups, and the next `pd` pulse pulls them low.
- `rsync` sets `x` while the clock is low and passes it to `run` while the clock is high. `run` can therefore change only just after a rising edge of the clock, when `ckb` is low and the slave's NANDs are held off.
- With `m` already high, the first falling edge after the release raises `phi1`, and `phi2` follows one input period later. A release close to the retiming edge only delays the start by one input period.

The `reset` bench releases `rst` twelve times at code 3. The releases fall in the middle of each half cycle, at -20, 0 and +20 ps about each edge of `clk`, and at +60, +100, +140 and +180 ps after the rising edge, where the buffered retiming clock falls at the three corners. After each release, `python3 -m prairie.measure reset` counts a window as misaligned if `phi2` rises first, if no phase rises, or if a pulse is shorter than 0.9 of the median pulse of the run. It also counts a hold window in which `phi1`, `phi2` or `clk2` is above vdd/2 later than 1.5 ns after `rst` rises. That is one input period plus the latest `pd`, which is when a phase high at the assertion is pulled low.

## Choice of slave

We ran the two variants on the same `phases` bench at schematic level, with the kit's corner models, at codes 0 and 3. The command is `JOBS=6 python3 studies/flipflop.py`. Both variants meet the gaps, the fall time and the 25 ps budget of t_r against t_f (design review R2) at every corner. `dcvs_ff_out` draws 111 to 154 uA less and falls slightly faster, so the block uses it. `supply_current` is the row that both miss.

STUDY_TABLE

## Results after extraction

RESULTS_TABLE
