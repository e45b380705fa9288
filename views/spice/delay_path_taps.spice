* delay_path_taps, written by prairie.netlist from its description

.subckt decoder_onehot sel0 sel1 e0 e1 e2 e3 eb0 eb1 eb2 eb3 vdd vss
XMNI0 s0b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI0 s0b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNI1 s1b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI1 s1b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN0a eb0 s0b n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN0b n0 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP0a eb0 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP0b eb0 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE0 e0 eb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE0 e0 eb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1a eb1 sel0 n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN1b n1 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1a eb1 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP1b eb1 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE1 e1 eb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE1 e1 eb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2a eb2 s0b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2b n2 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2a eb2 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2b eb2 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE2 e2 eb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE2 e2 eb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN3a eb3 sel0 n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN3b n3 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP3a eb3 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP3b eb3 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE3 e3 eb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE3 e3 eb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends decoder_onehot

.subckt chain a t0 t1 t2 t3 vdd vss
XMN0 t0 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP0 t0 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1a m1 t0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1a m1 t0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN1b t1 m1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1b t1 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2a m2 t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2a m2 t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN2b t2 m2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2b t2 m2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN3a m3 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3a m3 t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN3b t3 m3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP3b t3 m3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMND md t3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPD md t3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends chain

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

.subckt starved_stage a sp s yb vdd vss
XMPSW s a sp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMNPRE s a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNDET yb s vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPDET yb s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends starved_stage

.subckt restore dlb clkb pd vdd vss
XMNCK pd clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNDL pd dlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCK pm clkb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMPDL pd dlb pm vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends restore

.subckt source_mirror d g s vdd
XMREF g g s vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMOUT d g s vdd sg13_lv_pmos w=16u l=0.5u ng=16
XMDUML vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMDUMR vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends source_mirror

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

.subckt delay_path_taps clkb sel0 sel1 pd vdd vss
XDEC sel0 sel1 e0 e1 e2 e3 eb0 eb1 eb2 eb3 vdd vss decoder_onehot
XCHAIN clkb t0 t1 t2 t3 vdd vss chain
XSEL t0 t1 t2 t3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 y vdd vss tap_select
XST y sp s dlb vdd vss starved_stage
XRES dlb clkb pd vdd vss restore
XMIR sp ibias vdd vdd source_mirror
XBIAS ibias vdd vss bias
.ends delay_path_taps
