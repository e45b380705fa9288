* buf over buf_half, whose ports come in another order

.subckt buf_half y a vss vdd
XMN0 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP0 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends buf_half

.subckt buf a y vdd vss
Xfirst a mid vss vdd buf_half
Xsecond mid y vss vdd buf_half
.ends buf
