* chain, written by prairie.netlist from its description

.subckt chain a t0 t1 t2 t3 vdd vss
XMN0 t0 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP0 t0 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1a m1 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1a m1 t0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1b t1 m1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1b t1 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2a m2 t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2a m2 t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2b t2 m2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2b t2 m2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN3a m3 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3a m3 t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN3b t3 m3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3b t3 m3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMND md t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPD md t3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends chain
