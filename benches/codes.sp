* clkgen codes: duty of both phases at each code against equation (1), with D from a lone copy of the block's delay path
* Written by prairie.benches from clkgen's description (make views writes build/benches/codes.sp); do not edit.
.param code=0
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
CCLK2_B clk2_b 0 10f

* LONE PATH
* PATH (delay_path) as drawn alone, with a copy of each other subcell around it on its own supply
VDDL vddl 0 {vdd}
XLONE_IN clk lone_ckb lone_ck vddl vss clkbuf
XLONE_SYNC rst lone_ckb lone_rs vddl vss rsync
XLONE_PATH lone_ckb sel0 sel1 lone_pd vddl vss delay_path
XLONE_FF lone_ck lone_ckb lone_pd lone_rs lone_phi1 lone_phi2 lone_clk2 lone_clk2_b vddl vss dcvs_ff_out
CLONE_PHI1 lone_phi1 0 50f
CLONE_PHI2 lone_phi2 0 50f
CLONE_CLK2 lone_clk2 0 10f
CLONE_CLK2_B lone_clk2_b 0 10f

.tran 10p 47n 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach step 0 1 2 3
  alterparam code=$step
  reset
  run
  wrdata codes_c{$step}.txt v(clk) v(xdut.ckb) v(xdut.pd) v(phi1) v(phi2) v(lone_ckb) v(lone_pd)
  destroy all
end
echo "codes_runs = 4"
.endc
.end
