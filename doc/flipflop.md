# Flip-flop and block

The divider is the negative-edge DCVS flip-flop of the Karlsson paper (section 3, Figure 5), wired as a divide-by-two (section 3.1, Figure 6). Its N-type master evaluates while the sharpened clock `ck` is high, from the two phases fed back to its inputs, and its P-type slave pulls one phase up while the clock is low. The pull-down gate `pd` of the delay path turns both output pull-downs on D after `ck` rises, which gives the third state and sets the duty cycle (section 4, Figure 7). `clkgen` joins four subcells:

| instance | cell | what it does |
|---|---|---|
| `IN` | `clkbuf` | two inverters from `clk`: `ckb` (8/16 um) drives the delay path, the slave and the retiming, and `ck` (2/4 um) drives the master |
| `SYNC` | `rsync` | retimes the release of `rst` to a rising edge of the clock, and gives `rs` |
| `PATH` | `delay_path` | the switched-capacitance delay path of `doc/delay_path.md`, giving `pd` |
| `FF` | `dcvs_ff_out` | master, slave, output stages and the `clk2` and `clk2_b` gates |

## Circuit

The master's loads are cross-coupled inverters, the paper's semi-static form, so `m` and `mb` stay driven while `ck` is low. Our first layouts had `phi2` running beside `m` with about 9 fF of coupling. The dynamic master then flipped when a phase rose, and the phases stopped alternating.

The slave of `dcvs_ff_out` is a NAND of `ckb` and an enable `e1 = NOR3(phi2, rs, mb)` for `phi1`, and `e2 = NOR3(phi1, rs, m)` for `phi2`. A phase is enabled only while the other is low (review finding F2). The NOR3 has the other phase on the PMOS next to its output, where a late input acts fastest. Its 1 um NMOS on the other phase, against 8 um PMOS, reads a phase at about 0.5 V as low, so the enable alone cannot keep the phases apart when `pd` leaves a phase between the rails. Each phase therefore has a clamp, two 4 um NMOS in series to vss, gated by `ckb` and by the master's node that enables the other phase (`mb` for `phi1`, `m` for `phi2`). Once the master has turned, the clamp holds the ending phase at vss through the half cycle in which the other phase's slave is open. A `pd` that comes late, as a runt or not at all, then ends the phase at the clock's fall, and the next phase rises once its NOR3 reads the ended phase low. In normal cycles the phase is already low when the clamp opens, and the clamp never fights the output PMOS, whose enable needs the same master node low. `ckb` gates the device at the phase, so the clamp's inner node shares no charge with a phase that floats high. Each NAND drives one 16 um output PMOS, and each phase has a 16 um NMOS pull-down on `pd` and a 1 um NMOS on `rs` that holds it low in reset. Only the NANDs' inputs and the clamps are clocked, so the clock load is small. The phase's rising edge takes one gate and one device. Its falling edge comes from `pd` through the pull-down, or, where `pd` has not ended it by the clock's fall, from the clamp, which falls more slowly than the `fall_time` row allows (`doc/crossings.md`).

`dcvs_ff` is the paper's slave as drawn in Figure 6: a 32 um clocked PMOS in series with a 32 um PMOS on the master's node for each phase. It needs a clock that stops in reset, so it is built with `clkin`, whose second stage is a NAND of `ckb` and `run`, the inverse of `rs` made inside `clkin`. Both variants are in the library and are compared below.

`clk2` is `NOR(mb, rs)` and `clk2_b` is an inverter of `clk2`, so the two are complements at every edge (F4), and `clk2` is low and `clk2_b` high while `rst` is held.

## Reset

`rst` is asserted asynchronously, and its release is retimed:

- While `rst` is high, `rs` holds the master with `m` high, both enables low and `clk2` low, and pulls both phases low through a 1 um NMOS each, without waiting for a `pd` pulse.
- `rsync` sets `x` while the clock is low and passes it to `rn` while the clock is high, and `rs` is the inverse of `rn`. `rs` can therefore fall only just after a rising edge of the clock, when `ckb` is low and the slave's NANDs are held off.
- With `m` already high, the first falling edge after the release raises `phi1`, and `phi2` follows one input period later. At tt and ff, a release close to the retiming edge only delays the start by one input period. At ss, code 3, a release within 1 ps before the retiming's decision point fails: the first `phi1` is about half the code's width, and one pulse is lost (the runs of issue 27, made before the clamps of b68bd4a and not rerun since). The `reset` bench's releases do not land there (F5).
- At power-up, hold `rst` high for at least 124 ns from the start of the supply ramp, that is until the delay path's bias has started. The `bias_start` bench reaches 90 % of the final `ibias` 91.9 to 123.7 ns after the start of its 100 ns ramp, 123.7 ns at ss (sign-off run of b68bd4a), so 24 ns after the supply is up. An earlier release fails: it starts the divider before `pd` pulses. With the clamps the phases stay apart, but each phase is ended by the clamps at the clock's fall and not by `pd`, so the first `phi1` lasts about one input period and the phases do not carry the code's duty until `pd` starts. In a power-up run of the extracted block of b68bd4a (2 ns ramp, release 18 ns after it, code 3; the deck is not committed), `phi1` rose first and `pd` first rose at 40 ns at tt and 47 ns at ss. Before the clamps the same release failed with the first pulses late, `phi2` first and the phases overlapping (issue 27). Releases 50 ns and 100 ns after the supply was up worked in both, with `phi1` first and the phases apart; at ss the first pulse after the 50 ns release was still 9 % longer than the settled ones, as D settles after the bias starts (P9).

The `reset` bench releases `rst` twelve times at code 3. The releases fall in the middle of each half cycle, at -20, 0 and +20 ps about each edge of `clk`, and at +60, +100, +140 and +180 ps after the rising edge, where the buffered retiming clock falls at the three corners. A thirteenth release, in the middle of the low half of `clk`, leads into two short pulses of `rst`, of 100 ps and 130 ps, each starting 300 ps after `clk` falls and ending before `clk` rises: a phase still high at the retiming edge would start the divider on the wrong phase. At tt and ff a phase has risen by then. At ss, code 3, the phase is still rising, since t_r is 313 ps there, so the pulse also tests an assertion as the slave opens; the extracted block passes both. That makes 15 releases in all. About 100 ps is the shortest pulse that the bench shows to reset the block. A shorter one is not judged, and the plan names no minimum pulse (F6). After each release, `python3 -m prairie.measure reset` counts a window as misaligned if `phi2` rises first, if no phase rises, or if a pulse is shorter than 0.9 of the median pulse of the run. A pulse of `rst` shorter than the grace below gives no hold window, and its release is judged like any other. It also counts a hold window in which `phi1`, `phi2` or `clk2` is above vdd/2 later than 1.5 ns after `rst` rises. That is one input period plus the latest `pd`, which is when a phase high at the assertion is pulled low.

## Choice of slave

We ran the two variants on the same `phases` bench at schematic level, with the kit's corner models, at codes 0 and 3. The command is `JOBS=4 python3 studies/flipflop.py`, on the tree of the commit that adds this table. t_r here is taken from `clk` as the plan defines it (see below). Both variants meet the gaps and the fall time at every corner, and both miss `supply_current` and the 25 ps budget of t_r against t_f (design review R2). `dcvs_ff_out` draws 68 to 84 uA less, falls 0.2 to 1.3 ps faster and rises 13.5 to 18.5 ps sooner, so the block uses it.

| variant | corner | code | gap12 (ps) | gap21 (ps) | fall (ps) | idd (uA) | duty1 (%) | duty2 (%) | t_r (ps) | t_f (ps) | t_r - t_f (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `dcvs_ff` | tt | 0 | 417.3 | 417.3 | 19.8 | 764.9 | 29.1 | 29.1 | 185.9 | 30.6 | 155.4 |
| `dcvs_ff` | tt | 3 | 292.8 | 292.8 | 20.4 | 812.1 | 35.4 | 35.4 | 185.4 | 32.0 | 153.5 |
| `dcvs_ff` | ss | 0 | 385.0 | 385.0 | 30.7 | 674.2 | 30.7 | 30.7 | 254.1 | 48.1 | 206.0 |
| `dcvs_ff` | ss | 3 | 254.6 | 254.6 | 31.1 | 703.4 | 37.3 | 37.3 | 251.8 | 49.6 | 202.2 |
| `dcvs_ff` | ff | 0 | 434.1 | 434.1 | 14.1 | 889.7 | 28.3 | 28.3 | 135.3 | 20.1 | 115.2 |
| `dcvs_ff` | ff | 3 | 315.6 | 315.6 | 15.0 | 951.9 | 34.2 | 34.2 | 134.8 | 21.5 | 113.3 |
| `dcvs_ff_out` | tt | 0 | 414.5 | 414.5 | 19.2 | 686.7 | 29.3 | 29.3 | 169.4 | 27.9 | 141.6 |
| `dcvs_ff_out` | tt | 3 | 290.6 | 290.6 | 19.8 | 734.8 | 35.5 | 35.5 | 169.1 | 28.8 | 140.3 |
| `dcvs_ff_out` | ss | 0 | 384.2 | 384.1 | 29.4 | 604.2 | 30.8 | 30.8 | 235.6 | 43.7 | 191.8 |
| `dcvs_ff_out` | ss | 3 | 257.2 | 257.1 | 30.0 | 635.3 | 37.1 | 37.1 | 235.9 | 44.9 | 191.0 |
| `dcvs_ff_out` | ff | 0 | 432.0 | 432.0 | 13.9 | 805.8 | 28.4 | 28.4 | 121.7 | 18.5 | 103.2 |
| `dcvs_ff_out` | ff | 3 | 313.7 | 313.7 | 14.5 | 868.6 | 34.3 | 34.3 | 121.3 | 19.3 | 102.0 |

## Enables that wait for the other phase

With `e1 = NOR(mb, rs)`, as first built, nothing stops the slave from raising `phi1` while `phi2` is still high. `studies/missing_pd.py` holds `pd` at vss for one pulse (30.5 to 31.5 ns) inside the schematic block at code 3 and prints the peak of the lower phase, the figure of the `overlap` row. Run as `JOBS=3 python3 studies/missing_pd.py`, on the tree of a55a43e and on a copy of it that differs only in the enables, and with `JOBS=1` on the tree of b68bd4a, which adds the clamps:

| slave | tt | ss | ff |
|---|---|---|---|
| `NOR(mb, rs)` enables (a55a43e) | 105.7 | 105.7 | 105.6 |
| `NOR3(phi2, rs, mb)` enables (a55a43e) | 0.5 | 0.5 | 0.6 |
| `NOR3` enables and clamps, the block's (b68bd4a) | 3.5 | 3.4 | 5.2 |

(percent of vdd, over the run from the held pulse; the limit of `overlap` is 10 %.) Without the clamps, a phase that the held pulse leaves high can be ended only by the next `pd`, and the other phase's enable waits for it (reasoning on the circuit). With the clamps the phase ends at the clock's fall and the divider goes on, and the lower phase peaks higher, under the limit.

The interlock has a cost. Where `phi2` falls late, at ss and the higher codes, `e1` rises after `ckb` and delays `phi1`. We ran `signoff run signoff/clkgen.toml --only spec` on copies of the tree of a55a43e that differ only in the enables. The table gives t_r at ss after extraction, and how far the block's duty sits from the duty that the `path` bench predicts (the larger of the two phases):

| enables at ss | t_r code 0 (ps) | t_r code 3 (ps) | off the path's prediction, code 0 / 3 (points) |
|---|---|---|---|
| `NOR(mb, rs)` | 271.9 | 271.1 | 1.50 / 1.27 |
| `NOR3`, 6 um PMOS | 286.9 | 333.8 | 1.38 / 4.16 |
| `NOR3`, 8 um PMOS, the block's | 276.4 | 312.8 | 1.31 / 3.02 |

The interlock stops a full overlap after one missing `pd` pulse. `overlap` is a binding row, and the `glitch` bench that measures it was not built then, so we kept the interlock with the larger PMOS. Its cost at ss, code 3 is listed with `duty_error` for the work on the path.

## Clamps for a late pd

`studies/late_pd.py` runs the schematic block on the `phases` stimulus for 30 ns at ss, -40 °C, wcs passives, code 3, with extra capacitance on the ramp node `s` (0 fF, 10 fF, where `pd` is a runt, and 40 fF, where it never rises) and the clamps at 0 (left out, the flip-flop before them), 1, 2 and 4 um a device. Run as `JOBS=1 python3 studies/late_pd.py --vdd 1.26 1.14 --codes 3 --clamps 0 1 2 4 --extra 0 10 40` on the tree of the commit that adds this section:

| vdd | clamp (um) | lower phase at 0 / 10 / 40 fF (% of vdd) | least gap at 0 / 10 / 40 fF (ps) | rises of phi1 / phi2 at 40 fF |
|---|---|---|---|---|
| 1.26 V | 0 | 3.7 / 52.4 / 11.8 | 136.5 / 102.4 / – | 1 / 0 |
| 1.26 V | 1 | 3.6 / 21.4 / 20.7 | 137.4 / 194.1 / 776.1 | 7 / 7 |
| 1.26 V | 2 | 3.5 / 9.0 / 8.6 | 138.3 / 167.3 / 172.3 | 14 / 13 |
| 1.26 V | 4, the block's | 3.4 / 3.8 / 3.7 | 139.6 / 150.0 / 150.8 | 14 / 13 |
| 1.14 V | 0 | 3.8 / 45.2 / 11.5 | 165.1 / 110.8 / – | 1 / 0 |
| 1.14 V | 1 | 3.8 / 34.7 / 34.9 | 166.0 / 715.3 / 713.0 | 7 / 7 |
| 1.14 V | 2 | 3.9 / 7.6 / 7.4 | 166.9 / 228.3 / 228.6 | 14 / 13 |
| 1.14 V | 4, the block's | 3.9 / 3.5 / 3.2 | 168.2 / 196.3 / 197.7 | 14 / 13 |

(lower phase and gaps after 3 ns; 14 and 13 rises are every phase of the 30 ns run.) Without the clamps a runt `pd` overlaps the phases by half the supply, and with no `pd` `phi1` stays high for good. A 1 um clamp is too weak to take the phase down before the other phase's slave opens, and the divider skips every other cycle. 2 um keeps the phases apart with little margin, and 4 um keeps the lower phase at the level of a normal cycle. After extraction the 4 um clamps cost 2 to 5 ps of t_r through their load on `ckb`, 0.06 to 0.31 point of duty and about 37 uA of supply current at 1.2 V (the sign-off run of b68bd4a against the figures of db01c96 and 3d7a7f2 in `doc/clkgen.md`).

## Rise and fall against equation (1)

The plan first took t_r from `clk` falling at vdd/2 to a phase rising at vdd/2, and t_f from `pd` rising at vdd/2 to the phase falling at vdd/2, and said that the measured duty then differs from equation (1) by (t_f - t_r) / Tphi. The `phases` bench and this study still print t_r, t_f and their difference `skew_ps` with these definitions. The plan now takes both D and t_r from `ckb` (The block after the second review), and the stretch row `rise_fall_skew` (25 ps, design review R2) reads the `codes` bench, which measures them so (`doc/clkgen.md`). Our first benches took t_r from the sharpened clock `ck` instead, which left the input buffer out of t_r (finding F1). That reference read -14 to +23 ps and hid the miss below.

After extraction, t_r is 193.5 to 193.9 ps at tt, 276.4 to 312.8 at ss and 136.9 to 137.1 at ff. t_f is 36.6 to 37.7, 58.4 to 60.6 and 23.6 to 24.6. So t_r - t_f is 156.0 to 157.1 ps at tt, 218.0 to 252.2 at ss and 112.2 to 113.6 at ff, against 25. t_r runs through three stages: the input buffer on the 333 ps edge of `clk`, the slave's NAND and the output PMOS. t_f is one device on `pd`.

How far the duty then sits from equation (1) depends on where D starts. The `codes` bench now settles that with D from `ckb` (`doc/clkgen.md`): the duty lies 1.5 to 1.6 points under equation (1) at ff, 2.6 to 3.6 at tt and 4.5 to 6.8 at ss. The paragraph below keeps the figures of the earlier reference. The `path` bench takes D from `ck`, after the buffer. With that D, equation (1) predicts the block's duty within 0.14 to 0.30 points at ff, 0.48 to 0.71 at tt and 1.31 to 3.02 at ss (table below). The buffer's delays on the two edges of `clk` then cancel. In the block, D from `clk` is 273 to 397 ps at tt, 383 to 508 at ss and 199 to 316 at ff, which is 110 to 194 ps more. With that D, equation (1) would overstate the duty by t_r - t_f at 20 ps a point: about 5.6 points at ff, 7.8 at tt and 11 to 13 at ss. D from `clk` at code 3 at ss is also over the plan's 400 ps.

The budget is listed in `signoff/pending` as `open:case:rise_fall_budget`, and the reference of D as `open:case:d_from_sharpened_node`. Two candidates are not built yet. One passes `pd` through a copy of the slave's NAND and output stage, so that t_f carries the same stages as t_r. The other is a faster input buffer, which shortens t_r but not the other two stages.

## Results after extraction

Run: `signoff run signoff/clkgen.toml` on the tree of the commit that adds this table (11 min 41 s of wall time on the 8-core machine). `phases` runs at the corner's supply, except the current row, which runs the four codes at 1.2 V. `predicted` is the duty that the `path` bench predicts from its D at the same corner.

| corner | code | gap12 (ps) | gap21 (ps) | fall (ps) | duty phi1 / phi2 (%) | predicted (%) | t_r (ps) | t_f (ps) | idd at 1.2 V (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 385.5 | 381.7 | 24.0 | 30.83 / 30.81 | 31.52 | 193.6 | 36.6 | 874 |
| tt | 1 | 349.1 | 345.1 | 23.8 | 32.64 / 32.64 | 33.28 | 193.5 | 37.2 | 893 |
| tt | 2 | 307.4 | 303.2 | 23.8 | 34.73 / 34.73 | 35.29 | 193.6 | 37.6 | 907 |
| tt | 3 | 260.8 | 256.2 | 23.8 | 37.06 / 37.07 | 37.55 | 193.9 | 37.7 | 918 |
| ss | 0 | 336.9 | 329.3 | 37.6 | 33.40 / 33.28 | 34.59 | 276.4 | 58.4 | 873 |
| ss | 1 | 298.3 | 290.4 | 37.4 | 35.33 / 35.23 | 36.52 | 277.5 | 59.1 | 889 |
| ss | 2 | 261.6 | 257.7 | 37.2 | 36.97 / 37.07 | 38.55 | 283.1 | 59.7 | 900 |
| ss | 3 | 242.4 | 244.2 | 37.4 | 37.69 / 38.03 | 40.71 | 312.8 | 60.6 | 908 |
| ff | 0 | 416.1 | 413.5 | 16.6 | 29.26 / 29.26 | 29.56 | 137.1 | 23.6 | 895 |
| ff | 1 | 384.9 | 382.2 | 16.7 | 30.82 / 30.82 | 31.07 | 137.0 | 24.2 | 915 |
| ff | 2 | 344.8 | 341.9 | 16.7 | 32.82 / 32.83 | 33.02 | 136.9 | 24.5 | 933 |
| ff | 3 | 297.6 | 294.6 | 16.8 | 35.18 / 35.20 | 35.32 | 136.9 | 24.6 | 948 |

`reset` counted 0 misaligned in 15 releases at tt, ss and ff. `supply_current` is 873 to 918 uA at 1.2 V at tt, 873 to 908 at ss and 895 to 948 at ff, against 400 uA, listed in `signoff/pending`. The `area` row reads 6430 um2 (doc/layout.md). The three planted faults were caught: `pulldown_shrunk` by `spec:fall_time`, `phi1_short_clk2` by lvs, and `guard_ring_removed` by `make checks`.
