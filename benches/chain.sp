* delay chain alone: D at each tap from its input at vdd/2, and the duty that equation (1) predicts per code
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n 333p 333p 167p 1n)

* the chain takes the buffer's inverted node, as the tap path does, with the path bench's
* stand-ins for the rest of clkgen on ck and ckb
XBUF clk a ck vdd vss clkbuf
CCK ck 0 15f
CCKB a 0 55f
XDUT a t0 t1 t2 t3 vdd vss chain

* each tap drives one branch of the tap selector: the inner gates of a tri-state inverter
XLP0 vdd t0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XLN0 vss t0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLP1 vdd t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XLN1 vss t1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLP2 vdd t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XLN2 vss t2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLP3 vdd t3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XLN3 vss t3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

.tran 1p 6n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata chain.txt v(a) v(t0) v(t1) v(t2) v(t3)
echo "chain_runs = 1"
.endc
.end
