* clkgen supply step: shift of the phases' falling edges for a 50 mV step of vdd inside one run
.param code=0 held=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}
.param vlow={vdd-0.025} vhigh={vdd+0.025}

* the step lands between clock edges, 16 input cycles after the ramp's bias has settled
VDD vdd 0 PWL(0 {vlow} 40.1n {vlow} 40.2n {vhigh})
VSS vss 0 0

* the clock swings 0 to the stepped vdd, or to the corner's vdd with held=1; rst and the code
* follow vdd
VUNIT unit 0 PULSE(0 1 0.5n 333p 333p 167p 1n)
BCLK clk 0 V=v(unit)*(v(vdd)*(1-{held})+{vdd}*{held})
VRST rst 0 PWL(0 {vlow} 2.37n {vlow} 2.47n 0)
BSEL0 sel0 0 V=v(vdd)*{bit0}
BSEL1 sel1 0 V=v(vdd)*{bit1}

XDUT clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss clkgen
CPHI1 phi1 0 50f
CPHI2 phi2 0 50f
CCLK2 clk2 0 10f
CCLK2B clk2_b 0 10f

.tran 10p 65n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach hold 0 1
  alterparam held=$hold
  reset
  run
  wrdata supply_{$hold}.txt v(clk) v(phi1) v(phi2)
  destroy all
end
echo "supply_runs = 2"
.endc
.end
