* xpair_p, written by prairie.netlist from its description

.subckt xpair_p a b vdd
XMA a b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends xpair_p
