* ramp_stage, extracted-style case for the coupling study. By hand, in fF:
* s: clkb 0.2, dlb 0.6, ibias 2, b1 0.25, thb1 0.1, vdd 3.5, vss 2.2; clock nets 0.8, aggressors 3.15,
*   every net 8.85
* dlb: clkb 1.5, s 0.6, vss 0.5; clock nets 1.5, aggressors 2.1, every net 2.6
.subckt ramp_stage clkb thb1 thb2 thb3 ibias dlb vdd vss
X0 s clkb vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X1 dlb s vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 b1 s b1 vdd sg13_lv_pmos w=1.2u l=0.5u pre_layout=0
Cw0 clkb s 0.2f
Cw1 dlb s 0.6f
Cw2 ibias s 2f
Cw3 b1 s 0.25f
Cw4 s thb1 0.1f
Cw5 s vdd 3.5f
Cw6 s vss 2.2f
Cw7 clkb dlb 1.5f
Cw8 dlb vss 0.5f
.ends ramp_stage
