* clkgen, written by prairie.netlist from its description

.subckt clkbuf a yb y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP1 yb a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMN2 y yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 y yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends clkbuf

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

.subckt clkgen clk rst sel0 sel1 phi1 phi2 clk2 clk2_b vdd vss
XIN clk ckb ck vdd vss clkbuf
XSYNC rst ckb rs vdd vss rsync
XPATH ckb sel0 sel1 pd vdd vss delay_path
XFF ck ckb pd rs phi1 phi2 clk2 clk2_b vdd vss dcvs_ff_out
.ends clkgen
