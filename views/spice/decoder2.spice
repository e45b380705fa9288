* decoder2, written by prairie.netlist from its description

.subckt decoder2 sel0 sel1 thb1 thb2 thb3 vdd vss
XMNAa thb1 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNAb thb1 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAa thb1 sel0 pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPAb pa sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNB thb2 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB thb2 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNCa thb3 sel0 nc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNCb nc sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPCa thb3 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPCb thb3 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends decoder2
