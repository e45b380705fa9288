* chain, written by prairie.netlist from its description

.subckt chain a t1 t2 t3 vdd vss
XMN1a m1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1a m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN1b t1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1b t1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2a m2 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2a m2 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2b t2 m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2b t2 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3a m3 t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3a m3 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3b t3 m3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3b t3 m3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends chain
