* pair_n with a parameter after its ports

.subckt pair_n ga gb da db
+ s vss params: ng=4
XMA da ga s vss sg13_lv_nmos w=4u l=0.5u ng={ng}
XMB db gb s vss sg13_lv_nmos w=4u l=0.5u ng={ng}
.ends pair_n
