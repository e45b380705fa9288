* clkbuf, written by prairie.netlist from its description

.subckt clkbuf a yb y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP1 yb a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMN2 y yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 y yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends clkbuf
