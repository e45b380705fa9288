* clkgen, extracted-style case. Wiring by hand: ckb 6 + 2.5 + 1.5 = 10 fF, ck 2.5 fF, pd1 3 fF,
* pd2 6 fF, xff_m 4 fF, phi1 and phi2 2 fF each, clk2 and clk2_b 1 fF each, xpath_s 5 fF
.subckt clkgen clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss
X0 ckb clk vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 ckb clk vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X2 ck ckb vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p
+ ps=2.38u w=2u l=0.13u pre_layout=0
X3 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X4 phi1 pd1 vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 phi2 pd2 vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X6 xff_m ck xpath_s vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X7 xpath_s xpath_vb vdd vdd sg13_lv_pmos w=2u l=0.5u pre_layout=0
X8 vss xpath_vb vss rppd l=1.205u w=0.5u b=3 ps=0.18u
Cw0 ckb vss 6f
Cw1 ck ckb 2.5f
Cw2 vdd ckb 1.5e-15
Cw3 pd1 vss 3f
Cw4 vss pd2 6e-15
Cw5 xff_m vss 4f
Cw6 phi1 phi2 2f
Cw7 xpath_s vss 5f
Cw8 clk vss 1f
Cw9 xpath_vb vdd 2f
Cw10 sel0 sel1 0.5f
Cw11 clk2 clk2_b 1f
Rfloat0 net_1 0 1e15
.ends clkgen
