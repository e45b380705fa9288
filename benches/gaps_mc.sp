* clkgen gaps_mc: least gaps and the lower phase over every input cycle after the release, one mismatch sample a run
.param code=3
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n 333p 333p 167p 1n)
VRST rst 0 PWL(0 {vdd} 2.37n {vdd} 2.47n 0)
VSEL0 sel0 0 {vdd*bit0}
VSEL1 sel1 0 {vdd*bit1}

XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen
CPHI1 phi1 0 50f
CPHI2 phi2 0 50f
CCLK2 clk2 0 10f
CCLK2B clk2_b 0 10f

* the bias starts from its operating point, and the figures are taken from 3 ns, after rst falls at 2.42 ns
.tran 10p 24.5n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata gaps_mc.txt v(clk) v(xdut.ckb) v(xdut.pd) v(phi1) v(phi2)
echo "gaps_mc_runs = 1"
.endc
.end
