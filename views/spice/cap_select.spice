* cap_select, written by prairie.netlist from its description

.subckt cap_select s th1 th2 th3 thb1 thb2 thb3 vdd vss
XMC1 vdd c1 vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3
XMC2 vdd c2 vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3
XMC3 vdd c3 vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3
XMNT1 c1 th1 s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPT1 c1 thb1 s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNT2 c2 th2 s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPT2 c2 thb2 s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNT3 c3 th3 s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPT3 c3 thb3 s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cap_select
