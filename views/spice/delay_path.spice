* delay_path, written by prairie.netlist from its description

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

.subckt ramp_stage clkb thb1 thb2 thb3 ibias dlb vdd vss
XMPDEC vdd ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMPREF ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPSRC s ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
XMPDET dlb s vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
XMNCLAMP s clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNDET dlb s vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMC1 b1 s b1 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMNB1 b1 thb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB1 b1 thb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMC2 b2 s b2 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMNB2 b2 thb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB2 b2 thb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMC3 b3 s b3 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMNB3 b3 thb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB3 b3 thb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ramp_stage

.subckt restore dlb clkb pd vdd vss
XMNCK pd clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNDL pd dlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCK pm clkb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMPDL pd dlb pm vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends restore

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

.subckt delay_path clkb sel0 sel1 pd vdd vss
XDEC sel0 sel1 thb1 thb2 thb3 vdd vss decoder2
XST clkb thb1 thb2 thb3 ibias dlb vdd vss ramp_stage
XRES dlb clkb pd vdd vss restore
XBIAS ibias vdd vss bias
.ends delay_path
