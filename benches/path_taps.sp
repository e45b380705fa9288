* tap path with the output pull-downs on a precharged 50 fF phase: D, release, shift at the phase edge, current
.param code=0 dv=0 held=0 nominal=0
.param vstep={vdd+dv}
.param vs={nominal > 0 ? 1.2 : vstep}
.param vclock={held > 0 ? vdd : vs}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)}

VDD vdd 0 {vs}
VDDP vddp 0 {vs}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vclock} 0.5n 333p 333p 167p 1n)
VSEL0 sel0 0 {vs*bit0}
VSEL1 sel1 0 {vs*bit1}

* the buffer drives the path from its inverted node. The capacitors stand in for the rest of
* clkgen, from its extracted netlist: the master's clock device and its wire on ck, the slave's and
* the retiming's inputs with the routed wire on ckb, and the routed wire on pd
XBUF clk ckb ck vdd vss clkbuf
CCK ck 0 15f
CCKB ckb 0 55f
CPD pd 0 25f

* the path under test, on a supply of its own so that its current is read alone
XDUT ckb sel0 sel1 pd vddp vss delay_path_taps

* pd drives the two 16 um output pull-downs. One discharges a 50 fF phase, which a PMOS
* precharges to vdd while the clock is low and pd has fallen
XPD1 ph pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XPD2 vss pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
CPH ph 0 50f
XPRE ph preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
VPRE preb 0 PULSE({vs} 0 0.4n 20p 20p 200p 1n)

.tran 5p 26n 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach step 0 1 2 3
  alterparam code=$step
  alterparam held=0
  alterparam nominal=0
  foreach delta -0.025 0 0.025
    alterparam dv=$delta
    reset
    run
    wrdata path_c{$step}_{$delta}.txt v(clk) v(ckb) v(ck) v(pd) v(ph) i(vddp)
    destroy all
  end
  alterparam held=1
  foreach delta -0.025 0.025
    alterparam dv=$delta
    reset
    run
    wrdata path_c{$step}_held_{$delta}.txt v(clk) v(ph)
    destroy all
  end
  alterparam held=0
  alterparam dv=0
  alterparam nominal=1
  reset
  run
  wrdata path_c{$step}_1.2.txt v(clk) i(vddp)
  destroy all
end
echo "path_runs = 24"
.endc
.end
