* starved_stage, written by prairie.netlist from its description

.subckt starved_stage a sp s yb vdd vss
XMPSW s a sp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNPRE s a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNDET yb s vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPDET yb s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends starved_stage
