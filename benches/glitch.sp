* clkgen glitch scan: live code changes through all 12 transitions and a reset pulse, 64 input cycles
* codes 0 1 0 2 0 3 1 2 1 3 2 3 0, one change every 3 cycles from cycle 20, each 20 ps long; the
* changes fall 15 ps before, 10 ps after and 250 ps after a clock rise (crossing at n + 0.6665 ns),
* then 10 ps before, 15 ps after and 250 ps after a clock fall, twice over
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n 333p 333p 167p 1n)
VRST rst 0 PWL(0 {vdd} 2.37n {vdd} 2.47n 0 58.40n 0 58.45n {vdd} 58.80n {vdd} 58.85n 0)
VSEL0 sel0 0 PWL(0 0 20.6415n 0 20.6615n {vdd} 23.6665n {vdd} 23.6865n 0 33.1715n 0 33.1915n {vdd}
+ 38.6415n {vdd} 38.6615n 0 41.6665n 0 41.6865n {vdd} 48.1465n {vdd} 48.1665n 0 51.1715n 0 51.1915n {vdd}
+ 54.4065n {vdd} 54.4265n 0)
VSEL1 sel1 0 PWL(0 0 26.9065n 0 26.9265n {vdd} 30.1465n {vdd} 30.1665n 0 33.1715n 0 33.1915n {vdd}
+ 36.4065n {vdd} 36.4265n 0 38.6415n 0 38.6615n {vdd} 41.6665n {vdd} 41.6865n 0 44.9065n 0 44.9265n {vdd}
+ 54.4065n {vdd} 54.4265n 0)

XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen
CPHI1 phi1 0 50f
CPHI2 phi2 0 50f
CCLK2 clk2 0 10f
CCLK2B clk2_b 0 10f

.tran 10p 64.5n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata glitch.txt v(phi1) v(phi2) v(sel0) v(sel1) v(rst)
echo "glitch_runs = 1"
.endc
.end
