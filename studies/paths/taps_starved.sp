* tap path: one-hot decoder, four-tap chain of PMOS-starved units on the path's bias, tri-state tap selector, starved stage, NOR restore

* DECODER
* one-hot: e0 to e3 high for codes 0 to 3, with their complements
.subckt decoder_onehot sel0 sel1 e0 e1 e2 e3 eb0 eb1 eb2 eb3 vdd vss
XMNI0 s0b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI0 s0b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNI1 s1b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI1 s1b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN0a eb0 s0b n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN0b n0 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP0a eb0 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP0b eb0 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1a eb1 sel0 n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN1b n1 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1a eb1 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP1b eb1 s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2a eb2 s0b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2b n2 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2a eb2 s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2b eb2 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN3a eb3 sel0 n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN3b n3 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP3a eb3 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP3b eb3 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE0 e0 eb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE0 e0 eb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE1 e1 eb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE1 e1 eb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE2 e2 eb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE2 e2 eb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE3 e3 eb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPE3 e3 eb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends decoder_onehot

* SELECTOR
* A tri-state inverter for each tap, so a tap carries the same gate load whether it is selected
* or not. y is the inverse of the selected tap. The PMOS stack is wide because y's rise resets
* the starved stage, and at ss a late reset let pd pulse as the clock rose.
.subckt tap_select t0 t1 t2 t3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 y vdd vss
XMPE0 p0 eb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPT0 y t0 p0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT0 y t0 n0 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNE0 n0 e0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE1 p1 eb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPT1 y t1 p1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT1 y t1 n1 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNE1 n1 e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE2 p2 eb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPT2 y t2 p2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT2 y t2 n2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNE2 n2 e2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPE3 p3 eb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPT3 y t3 p3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNT3 y t3 n3 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNE3 n3 e3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends tap_select

* CHAIN
* An inverter gives t0 the taps' polarity, then three units. Each unit is a plain inverter and a
* PMOS-starved inverter whose source copies the mirror's reference on g; the taps rise through
* the sources. A dummy inverter loads t3 as the next unit loads t0 to t2.
.subckt tap_chain_starved a t0 t1 t2 t3 g vdd vss
XMNF t0 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPF t0 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNA1 m1 t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA1 m1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS1 y1 g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
XMPB1 t1 m1 y1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNB1 t1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNA2 m2 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA2 m2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS2 y2 g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
XMPB2 t2 m2 y2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNB2 t2 m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNA3 m3 t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA3 m3 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS3 y3 g vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8
XMPB3 t3 m3 y3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNB3 t3 m3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNDUM m4 t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPDUM m4 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends tap_chain_starved

* PATH
.subckt taps_starved clkb sel0 sel1 pd vdd vss
XDEC sel0 sel1 e0 e1 e2 e3 eb0 eb1 eb2 eb3 vdd vss decoder_onehot
XCHAIN clkb t0 t1 t2 t3 ibias vdd vss tap_chain_starved
XSEL t0 t1 t2 t3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 y vdd vss tap_select
XST y sp s dlb vdd vss starved_stage
XRES dlb clkb pd vdd vss restore
XMIR sp ibias vdd vdd source_mirror
XBIAS ibias vdd vss bias
.ends taps_starved
