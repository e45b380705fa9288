* clkbuf, written by prairie.netlist from its description

.subckt clkbuf a yb y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1 yb a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMN2 y yb vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XMP2 y yb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
.ends clkbuf
