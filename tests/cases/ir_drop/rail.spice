* One Metal1 rail on each supply carrying a known current
* vdd: 20 um x 0.3 um in four pieces of 5 um, 0.110 ohm/sq x 5 / 0.3 = 1.833333 ohm each
* vss: 10 um x 0.6 um in two pieces of 5 um, 0.110 ohm/sq x 5 / 0.6 = 0.916667 ohm each
* The load draws 0.5 mA, and 2 mA from 20.05 ns to 20.15 ns.
.subckt clkgen clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss
Rw0 vdd vdd__p1 1.833333
Rw1 vdd__p1 vdd__p2 1.833333
Rw2 vdd__p2 vdd__p3 1.833333
Rw3 vdd__p3 vdd__t4 1.833333
Rw4 vss vss__g1 0.916667
Rw5 vss__g1 vss__g2 0.916667
X0 vdd__t4 vss__g2 load
Rclk clk 0 1meg
Rrst rst 0 1meg
Rsel0 sel0 0 1meg
Rsel1 sel1 0 1meg
Rphi1 phi1 0 1meg
Rphi2 phi2 0 1meg
Rclk2 clk2 0 1meg
Rclk2b clk2_b 0 1meg
Rfloat0 net_1 0 1e15
.ends clkgen

.subckt load top bottom
I0 top bottom PULSE(0.5m 2m 20n 50p 50p 100p 1)
.ends load
