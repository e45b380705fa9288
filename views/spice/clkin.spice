* clkin, written by prairie.netlist from its description

.subckt clkin a rs yb y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMP1 yb a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMNR run rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPR run rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2a y yb n2 vss sg13_lv_nmos w=12u l=0.13u ng=4
XMN2b n2 run vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XMP2a y yb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMP2b y run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends clkin
