* dcvs_ff, written by prairie.netlist from its description

.subckt dcvs_ff ck pd rs phi1 phi2 clk2 clk2_b vdd vss
XMPMA m mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPMB mb m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNMA m phi1 t vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNMB mb phi2 t vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNT t ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNKA m mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNKB mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNRS mb rs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNG1 g1 m vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPG1 g1 m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNG2 g2 mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPG2 g2 mb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPD1 u1 g1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMPC1 phi1 ck u1 vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMPD2 u2 g2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMPC2 phi2 ck u2 vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMNP1 phi1 pd vss vss sg13_lv_nmos w=14u l=0.13u ng=8
XMNP2 phi2 pd vss vss sg13_lv_nmos w=14u l=0.13u ng=8
XMNR1 phi1 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNR2 phi2 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNO2a clk2 mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNO2b clk2 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPO2a clk2 mb po2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPO2b po2 rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNO2N clk2_b clk2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPO2N clk2_b clk2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dcvs_ff
