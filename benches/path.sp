* delay path alone: D per code from the sharpened clock, release, supply shift
.param code=0 dv=0
.param vs={vdd+dv}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}

VDD vdd 0 {vs}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vs} 0.5n 333p 333p 167p 1n)
VSEL0 sel0 0 {vs*bit0}
VSEL1 sel1 0 {vs*bit1}

* the buffer drives the path from its inverted node. The capacitors stand in for the rest of
* clkgen, from its extracted netlist: the master's clock device and its wire on ck, the slave's and
* the retiming's inputs with the routed wire on ckb, and the routed wire on pd
XBUF clk ckb ck vdd vss clkbuf
CCK ck 0 15f
CCKB ckb 0 55f
CPD pd 0 25f
XDUT ckb sel0 sel1 pd vdd vss delay_path

* pd drives the two 16 um output pull-downs
XPD1 vss pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XPD2 vss pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.tran 1p 6n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach step 0 1 2 3
  alterparam code=$step
  foreach delta -0.025 0 0.025
    alterparam dv=$delta
    reset
    run
    wrdata path_c{$step}_{$delta}.txt v(clk) v(ckb) v(ck) v(pd)
    destroy all
  end
end
echo "path_runs = 12"
.endc
.end
