* tap_select, written by prairie.netlist from its description

.subckt tap_select t0 t1 t2 t3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 y vdd vss
XMPE0 p0 eb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNE0 n0 e0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPT0 y t0 p0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT0 y t0 n0 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE1 p1 eb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNE1 n1 e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPT1 y t1 p1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT1 y t1 n1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE2 p2 eb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNE2 n2 e2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPT2 y t2 p2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT2 y t2 n2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE3 p3 eb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNE3 n3 e3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPT3 y t3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT3 y t3 n3 vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends tap_select
