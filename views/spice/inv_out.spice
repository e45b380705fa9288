* inv_out, written by prairie.netlist from its description

.subckt inv_out a y vdd vss
XMN0 y a vss vss sg13_lv_nmos w=14u l=0.13u ng=8
XMP0 y a vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8
.ends inv_out
