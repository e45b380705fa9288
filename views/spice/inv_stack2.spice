* inv_stack2, written by prairie.netlist from its description

.subckt inv_stack2 a y vdd vss
XMN0 y a mn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN1 mn1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP0 y a mp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP1 mp1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends inv_stack2
