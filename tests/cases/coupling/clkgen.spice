* clkgen, extracted-style case for the coupling study. By hand, in fF:
* s (xpath_xst_s): ckb 0.5 (two lines, 0.3 + 0.2), xpath_dlb 0.4, pd 0.1, xpath_ibias 2, xpath_xst_b1 0.3,
*   xpath_thb1 0.15, phi1 0.2, vdd 4, vss 2; clock nets 1.0, aggressors 3.65, every net 9.65
* dlb (xpath_dlb): ckb 1, xpath_xst_s 0.4, pd 0.4, xpath_xres_pm 0.2, vss 1; clock nets 1.6,
*   aggressors 2.0, every net 3.0
* Cbank is no wiring capacitor, so s measures 9.65 + 30 = 39.65 fF. Every net has a resistor to vss,
* so that ngspice finds it a DC path and it holds still under the AC source.
.subckt clkgen clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss
X0 ckb clk vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
+ ad=0.38p as=0.38p
Cw0 ckb xpath_xst_s 0.3f
Cw1 xpath_xst_s ckb 2e-16
Cw2 xpath_dlb xpath_xst_s 0.4f
Cw3 pd xpath_xst_s 1e-16
Cw4 xpath_ibias xpath_xst_s 2f
Cw5 xpath_xst_b1 xpath_xst_s 0.3f
Cw6 xpath_thb1 xpath_xst_s 0.15f
Cw7 phi1 xpath_xst_s 0.2f
Cw8 vdd xpath_xst_s 4f
Cw9 xpath_xst_s vss 2f
Cw10 ckb xpath_dlb 1f
Cw11 pd xpath_dlb 0.4f
Cw12 xpath_xres_pm xpath_dlb 0.2f
Cw13 xpath_dlb vss 1f
Cw14 clk vss 1f
Cw15 ck vss 1f
Cw16 xsync_ckf vss 1f
Cbank xpath_xst_s vss 30f
R0 ckb vss 1
R1 xpath_dlb vss 1
R2 pd vss 1
R3 xpath_ibias vss 1
R4 xpath_xst_b1 vss 1
R5 xpath_thb1 vss 1
R6 phi1 vss 1
R7 xpath_xres_pm vss 1
R8 ck vss 1
R9 xsync_ckf vss 1
R10 phi2 vss 1
R11 clk2 vss 1
R12 clk2_b vss 1
R13 rst vss 1
R14 sel0 vss 1
R15 sel1 vss 1
.ends clkgen
