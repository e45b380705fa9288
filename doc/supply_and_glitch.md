# Supply step and glitch scan

Two benches judge the placed block against the supply and against live code changes: `supply` for `fall_shift` and `glitch` for `overlap`. Both run on the extracted `clkgen` with the 50 fF phases and the 10 fF `clk2` loads of the `phases` bench. The block still carries its present delay path; the chosen path (`doc/delay_path.md`) is not drawn yet.

## Supply step

`benches/supply.sp` runs once for each code. The supply sits at vdd - 25 mV until 40.1 ns and steps to vdd + 25 mV by 40.2 ns, between two clock edges, and the clock swings 0 to the stepped supply. For each phase, `prairie.measure supply` takes the mean time from a clock rise to the phase's next fall over the 16 input cycles (8 falls of that phase) before the step, and over the 16 cycles that follow 8 cycles of settling. Both are read at half the clock's own amplitude and half the phase's. Their difference over 50 mV is the phase's shift, and `fall_shift_ps_per_mv` is the larger magnitude of the two phases. The first window starts 22 ns after reset, past the 20 ns that a ramp's bias needs to settle (review P2). A second run of the same deck holds the clock at the corner's vdd and prints `held_shift_ps_per_mv`, which gates nothing.

Results after extraction (`signoff sim signoff/clkgen.toml supply` on the tree of the commit that adds this note):

| corner | code | phi1 (ps/mV) | phi2 (ps/mV) | held clock, phi1 / phi2 (ps/mV) |
|---|---|---|---|---|
| tt | 0 | -0.449 | -0.453 | -0.261 / -0.264 |
| tt | 1 | -0.464 | -0.469 | -0.276 / -0.281 |
| tt | 2 | -0.459 | -0.466 | -0.274 / -0.281 |
| tt | 3 | -0.444 | -0.453 | -0.262 / -0.271 |
| ss | 0 | -0.742 | -0.749 | -0.506 / -0.513 |
| ss | 1 | -0.768 | -0.777 | -0.529 / -0.536 |
| ss | 2 | -0.771 | -0.786 | -0.529 / -0.541 |
| ss | 3 | -0.785 | -0.794 | -0.536 / -0.534 |
| ff | 0 | -0.268 | -0.269 | -0.107 / -0.110 |
| ff | 1 | -0.267 | -0.272 | -0.109 / -0.112 |
| ff | 2 | -0.251 | -0.257 | -0.095 / -0.100 |
| ff | 3 | -0.230 | -0.236 | -0.077 / -0.084 |

`fall_shift` (at most 0.3 ps/mV) is met at ff and missed at tt and ss, and stays listed in `signoff/pending`. The block reads within 0.03 ps/mV of the path bench's shift at the phase edge (`doc/delay_path.md`: -0.45 / -0.76 / -0.27 at worst), which is what review finding S1 asked of that bench.

We checked the in-run step once against two static runs of the same extracted deck at tt, code 0, with the supply held at vdd - 25 mV and at vdd + 25 mV (`python3 studies/supply_check.py build/signoff/clkgen.sim.supply/spec/supply/tt_code_0 --step 1p`). The static runs gave -0.443 and -0.446 ps/mV for phi1 and phi2, against -0.449 and -0.453 from the step, within 0.007 ps/mV. The same study reran the stepped deck at a 1 ps step: -0.4489 and -0.4533 ps/mV against -0.4492 and -0.4528 at 5 ps, and the held figures within 0.0005 ps/mV as well.

## Glitch scan

`benches/glitch.sp` runs 64 input cycles. After reset, the code walks 0 1 0 2 0 3 1 2 1 3 2 3 0, which takes each of the 12 transitions between codes once, one change every 3 cycles from cycle 20. The changes land 15 ps before, 10 ps after and 250 ps after a clock rise, then 10 ps before, 15 ps after and 250 ps after a clock fall, twice over. A reset pulse of 400 ps follows at 58.4 ns. `overlap_pct` is the peak over the whole run of the lower of the two phases, in percent of vdd.

| corner | overlap (% of vdd) |
|---|---|
| tt | 3.16 |
| ss | 3.11 |
| ff | 3.10 |

Run: `signoff sim signoff/clkgen.toml glitch` on the same tree. The peak is where one phase's fall crosses the other's rise, 31 to 41 mV, and no code change gave a larger one. `overlap` (at most 10 %) is met at every corner. The 5 ps step was checked once against 1 ps at tt with `JOBS=2 python3 studies/step_check.py build/signoff/clkgen.sim.glitch/spec/glitch/tt`: 3.16 against 3.20 % of vdd, within the 0.5 % asked.

## Not done

- Both benches measure the block's present path. They are to be rerun when the chosen path is drawn.
- The issue asks for a 1 ps step on the supply bench. The bench runs at 5 ps, like `phases`, to keep CI within its time on 2 cores. The 1 ps run above agreed within 0.0005 ps/mV at tt, code 0, and no other code or corner was compared.
