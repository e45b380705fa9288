* rsync, written by prairie.netlist from its description

.subckt rsync rst ckb rs vdd vss
XMNF ckf ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPF ckf ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPX1 x1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPX2 x ckf x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNXC x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNX xb x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX xb x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPXK x xb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMNXK x xb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMPR1 r1 xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPR2 rn ckb r1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNRC rn rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNS rs rn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPS rs rn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMPRK rn rs vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMNRK rn rs vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends rsync
