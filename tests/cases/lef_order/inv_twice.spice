* inv_min defined twice

.subckt inv_min a y vdd vss
XMN0 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP0 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends inv_min

.subckt inv_min a y vdd vss
XMN0 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends inv_min
