* bias, written by prairie.netlist from its description

.subckt bias ibias vdd vss
XM1 vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XM2 nd vbn ns vss sg13_lv_nmos w=12u l=0.5u ng=12
XM6 vbp vc nd vss sg13_lv_nmos w=24u l=0.5u ng=4
XM3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XM4 vc vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=4
XM5 nd vbp vdd vdd sg13_lv_pmos w=1.2u l=0.15u ng=1
XM7 ibias vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XR1 ns vss vss rppd w=0.5u l=1.205u b=3
XR2 vc vbn vss rppd w=0.5u l=1.865u b=7
XS1 x vbn vdd vdd sg13_lv_pmos w=0.15u l=6u ng=1
XS2 vbp x vc vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XS3 x vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends bias
