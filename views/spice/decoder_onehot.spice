* decoder_onehot, written by prairie.netlist from its description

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
