* restore, written by prairie.netlist from its description

.subckt restore dlb clkb pd vdd vss
XMNCK pd clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNDL pd dlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCK pm clkb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMPDL pd dlb pm vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends restore
