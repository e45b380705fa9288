* stand-in block for the current budget study: the instance names of clkgen, small cells

.subckt clkbuf a yb y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP1 yb a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMN2 y yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 y yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends clkbuf

.subckt rsync rst ckb rs vdd vss
XMNS rs rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPS rs rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends rsync

.subckt bias ibias vdd vss
XM7 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XR1 ibias vdd vss rppd w=0.5u l=1.205u b=3
.ends bias

.subckt delay_path clkb sel0 sel1 pd vdd vss
XRES clkb pd vdd vss restore_stand_in
XBIAS ibias vdd vss bias
.ends delay_path

.subckt restore_stand_in clkb pd vdd vss
XMNCK pd clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMPCK pd clkb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
.ends restore_stand_in

.subckt dcvs_ff_out ck ckb pd rs phi1 phi2 clk2 clk2_b vdd vss
XMPMA m mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNMA m phi1 t vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPO1 phi1 s1b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMNP1 phi1 pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMPO2 phi2 s2b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMNP2 phi2 pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends dcvs_ff_out

.subckt clkgen clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss
XIN clk ckb ck vdd vss clkbuf
XSYNC rst ckb rs vdd vss rsync
XPATH ckb sel0 sel1 pd vdd vss delay_path
XFF ck ckb pd rs phi1 phi2 clk2 clk2_b vdd vss dcvs_ff_out
.ends clkgen
