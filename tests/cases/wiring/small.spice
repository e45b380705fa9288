* hand case: ckb carries 1.5f + 0.25f + 2f = 3.75 fF, pd 0.25f + 1f = 1.25 fF
.subckt small ckb pd vss
X0 pd ckb vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 ckb vss 1.5f
Cw1 ckb pd 2.5e-16
Cw2 vss ckb 2e-15
Cw3 pd vss 1e-15
.ends small
