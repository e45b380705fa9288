* dcvs_ff_out, written by prairie.netlist from its description

.subckt dcvs_ff_out ck ckb pd rs phi1 phi2 clk2 clk2_b vdd vss
XMPMA m mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPMB mb m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNMA m phi1 t vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNMB mb phi2 t vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNT t ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNKA m mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNKB mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNRS mb rs vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNE1a e1 phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE1b e1 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE1c e1 mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPE1a e1 phi2 pe1a vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPE1b pe1a rs pe1b vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPE1c pe1b mb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMNS1a s1b ckb ns1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNS1b ns1 e1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPS1a s1b ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPS1b s1b e1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPO1 phi1 s1b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMNP1 phi1 pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMNR1 phi1 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNC1a phi1 ckb c1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNC1b c1 mb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNE2a e2 phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE2b e2 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE2c e2 m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPE2a e2 phi1 pe2a vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPE2b pe2a rs pe2b vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPE2c pe2b m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMNS2a s2b ckb ns2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNS2b ns2 e2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPS2a s2b ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPS2b s2b e2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPO2 phi2 s2b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMNP2 phi2 pd vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMNR2 phi2 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNC2a phi2 ckb c2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNC2b c2 m vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNO2a clk2 mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNO2b clk2 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPO2a clk2 mb po2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPO2b po2 rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNO2N clk2_b clk2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPO2N clk2_b clk2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dcvs_ff_out
