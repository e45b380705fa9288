* inv_min, hand-written case for the LEF-order check
* ports in the order that inv.lef lists its pins

.subckt inv_min a y vdd vss
XMN0 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP0 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends inv_min
