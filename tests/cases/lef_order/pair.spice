* pair_n with its ports continued over three lines

.subckt pair_n ga gb
+ da db s
* a comment line inside the continuation
+ vss
XMA da ga s vss sg13_lv_nmos w=4u l=0.5u ng=4
XMB db gb s vss sg13_lv_nmos w=4u l=0.5u ng=4
.ends pair_n
