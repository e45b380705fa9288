* clkgen reset: phase order and pulse width after releases of rst at twelve clock phases
.param code=3
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n 333p 333p 167p 1n)
VSEL0 sel0 0 {vdd*bit0}
VSEL1 sel1 0 {vdd*bit1}

* rst falls (50 ps edge) at 2 + 10 i ns plus, in turn: mid clk low, mid clk high, clk rising at
* vdd/2 -20, 0, +20, +60, +100, +140 and +180 ps, clk falling -20, 0 and +20 ps. The later points
* after the rising edge cover the retiming clock, which lags clk by the buffer. Each release runs
* for 6 ns before rst is asserted again. Then two short pulses of rst, 100 ps and 130 ps, start
* 300 ps after clk falls and end before clk rises. A phase still high at the retiming edge would
* start the divider on the wrong phase. At ss the phase is still rising 300 ps after clk falls.
VRST rst 0 PWL(0 {vdd} 2.3915n {vdd} 2.4415n 0 8.3915n 0
+ 8.4415n {vdd} 12.8915n {vdd} 12.9415n 0 18.8915n 0
+ 18.9415n {vdd} 22.6215n {vdd} 22.6715n 0 28.6215n 0
+ 28.6715n {vdd} 32.6415n {vdd} 32.6915n 0 38.6415n 0
+ 38.6915n {vdd} 42.6615n {vdd} 42.7115n 0 48.6615n 0
+ 48.7115n {vdd} 52.7015n {vdd} 52.7515n 0 58.7015n 0
+ 58.7515n {vdd} 62.7415n {vdd} 62.7915n 0 68.7415n 0
+ 68.7915n {vdd} 72.7815n {vdd} 72.8315n 0 78.7815n 0
+ 78.8315n {vdd} 82.8215n {vdd} 82.8715n 0 88.8215n 0
+ 88.8715n {vdd} 93.1215n {vdd} 93.1715n 0 99.1215n 0
+ 99.1715n {vdd} 103.1415n {vdd} 103.1915n 0 109.1415n 0
+ 109.1915n {vdd} 113.1615n {vdd} 113.2115n 0 119.1615n 0
+ 119.2115n {vdd} 122.3915n {vdd} 122.4415n 0 127.46n 0
+ 127.48n {vdd} 127.56n {vdd} 127.58n 0 134.46n 0
+ 134.48n {vdd} 134.59n {vdd} 134.61n 0)

XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen
CPHI1 phi1 0 50f
CPHI2 phi2 0 50f
CCLK2 clk2 0 10f
CCLK2B clk2_b 0 10f

.tran 10p 141n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata reset.txt v(clk) v(rst) v(phi1) v(phi2) v(clk2)
echo "reset_runs = 1"
.endc
.end
