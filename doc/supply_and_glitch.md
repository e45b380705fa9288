# Supply step and glitch scan

Two benches judge the placed block against the supply and against live code changes: `supply` for `fall_shift` and `glitch` for `overlap`. Both run on the extracted `clkgen` with the 50 fF phases and the 10 fF `clk2` loads of the `phases` bench. The block carries the steered ramp that the path study chose (`doc/delay_path.md`).

## Supply step

`benches/supply.sp` runs once for each code. The supply sits at vdd - 25 mV until 40.1 ns and steps to vdd + 25 mV by 40.2 ns, between two clock edges, and the clock swings 0 to the stepped supply. For each phase, `prairie.measure supply` takes the mean time from a clock rise to the phase's next fall over the 16 input cycles (8 falls of that phase) before the step, and over the 16 cycles that follow 8 cycles of settling. Both are read at half the clock's own amplitude and half the phase's. Their difference over 50 mV is the phase's shift, and `fall_shift_ps_per_mv` is the larger magnitude of the two phases. The first window starts 22 ns after reset, past the 20 ns that a ramp's bias needs to settle (review P2). A second run of the same deck holds the clock at the corner's vdd and prints `held_shift_ps_per_mv`, which gates nothing.

Results after extraction (`signoff sim signoff/clkgen.toml supply` on the cells of commit cb11200; `signoff run` on that commit gave the same worst figure, 0.410 ps/mV at ss code 3):

| corner | code | phi1 (ps/mV) | phi2 (ps/mV) | held clock, phi1 / phi2 (ps/mV) |
|---|---|---|---|---|
| tt | 0 | -0.331 | -0.347 | -0.130 / -0.145 |
| tt | 1 | -0.331 | -0.352 | -0.131 / -0.151 |
| tt | 2 | -0.331 | -0.360 | -0.131 / -0.158 |
| tt | 3 | -0.386 | -0.373 | -0.179 / -0.165 |
| ss | 0 | -0.364 | -0.384 | -0.103 / -0.121 |
| ss | 1 | -0.373 | -0.384 | -0.106 / -0.117 |
| ss | 2 | -0.399 | -0.387 | -0.127 / -0.113 |
| ss | 3 | -0.410 | -0.398 | -0.127 / -0.110 |
| ff | 0 | -0.200 | -0.212 | -0.025 / -0.036 |
| ff | 1 | -0.204 | -0.216 | -0.029 / -0.041 |
| ff | 2 | -0.208 | -0.220 | -0.034 / -0.047 |
| ff | 3 | -0.211 | -0.225 | -0.038 / -0.052 |

`fall_shift` (at most 0.3 ps/mV) is met at ff and missed at tt (0.35 to 0.39 ps/mV) and ss (0.38 to 0.41 ps/mV), and stays listed in `signoff/pending`. The first built path gave 0.44 to 0.47 at tt, 0.74 to 0.79 at ss and 0.23 to 0.27 at ff on the same bench (commit 8e1af79). The block reads 0.07 to 0.14 ps/mV more than the path bench's shift at the phase edge (`doc/delay_path.md`: -0.25 / -0.27 / -0.14 at worst), so the block adds a part that the path bench does not hold. With the clock held at the corner's vdd the shift is a sixth to a half of it, so most of the shift comes in through the clock's own amplitude.

We checked the in-run step against two static runs of the same extracted deck at tt, code 0, with the supply held at vdd - 25 mV and at vdd + 25 mV (`python3 studies/supply_check.py build/signoff/clkgen.sim.supply/spec/supply/tt_code_0 --step 1p`, on the cells of cb11200, 7 min 42 s). The static runs give -0.240 and -0.242 ps/mV for phi1 and phi2, against -0.331 and -0.347 from the step, so the two methods differ by 0.09 to 0.11 ps/mV and miss the 0.02 ps/mV that the second method must hold. The stepped deck at a 1 ps step gave -0.3307 and -0.3470 ps/mV, within 0.0003 ps/mV of the 5 ps step.

The difference is the ramp's bias. The delay from a clock rise to phi1's fall drops by about 19 ps within two cycles of the step and then recovers with a time constant of about 8 ns, still moving by 0.6 ps a cycle pair at the end of the run (read from the stepped run's waveform at a fixed half-supply level). The bench averages cycles 8 to 24 after the step, as the row defines, so it takes part of that recovery. On the first built path the two methods agreed within 0.007 ps/mV (commit 8e1af79). The miss is listed as `open:case:supply_second_method`.

## Glitch scan

`benches/glitch.sp` runs 64 input cycles. After reset, the code walks 0 1 0 2 0 3 1 2 1 3 2 3 0, which takes each of the 12 transitions between codes once, one change every 3 cycles from cycle 20. The changes land 15 ps before, 10 ps after and 250 ps after a clock rise, then 10 ps before, 15 ps after and 250 ps after a clock fall, twice over. A reset pulse of 400 ps follows at 58.4 ns. `overlap_pct` is the peak over the whole run of the lower of the two phases, in percent of vdd.

| corner | overlap (% of vdd) |
|---|---|
| tt | 3.23 |
| ss | 3.33 |
| ff | 2.92 |

Run: `signoff sim signoff/clkgen.toml glitch` on the cells of cb11200. `overlap` (at most 10 %) is met at every corner. On the first built path the peak was 3.10 to 3.16 %, where one phase's fall crosses the other's rise, and no code change gave a larger one. The 5 ps step was checked once against 1 ps on that path at tt with `JOBS=2 python3 studies/step_check.py build/signoff/clkgen.sim.glitch/spec/glitch/tt` (commit 85a9829): 3.16 against 3.20 % of vdd, within the 0.5 % asked. On the drawn ramp the bench now runs at a 10 ps step, one of the plan's cuts for CI time: `studies/step_check.py` on the tt run of the sign-off run of e2783f2 gave 3.10 % at 10 ps against 3.26 % at 1 ps. The fresh review of the ramp found D outside both codes' values when the code changes while the ramp runs (R13-6), which this bench's peak does not show because the phases rise late.

## Not done

- The supply bench runs at a 10 ps step to keep CI within its time on 2 cores, where a 1 ps step was asked for. At 5 ps the 1 ps runs agreed within 0.0003 ps/mV on the ramp and 0.0005 ps/mV on the first built path, both at tt, code 0. At 10 ps, on the flipped rows, they agreed within 0.0020 ps/mV on `fall_shift_ps_per_mv` and 0.0019 ps/mV on `held_shift_ps_per_mv` at tt codes 0 and 3 and ss code 0 (`doc/ci_budget.md`, Step), under 0.1 ps of edge over the 50 mV step. No other code or corner was compared.
- The glitch bench's step was compared with 1 ps on the first built path only.
