* ramp7b: ramp7 with banks a quarter larger, for a full point of step at ss
.subckt ramp7b clkb sel0 sel1 pd vdd vss
* BIAS AND SOURCE
XBIAS ibias vdd vss bias
XMREF ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* nine reference widths, 1.5 times ramp4's source, so a fF on s costs less of D
XMSRC s ibias vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9
* the gate would follow s through the source's overlap capacitance
XMDEC vdd ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* CLAMP
* Four times ramp4's clamp. It brings s down from vdd early in the clamp phase, even at ss, so the ramp
* starts from a level that no longer depends on how far the discharge got (review P3)
XMCLAMP s clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* RAMP CAPACITANCE
XDEC sel0 sel1 th1 th2 th3 thb1 thb2 thb3 vdd vss decoder2
* Each bank is a PMOS capacitor from s to a node of its own, which a small inverter holds at vdd while the
* bank is on and at vss while it is off, so no bank node floats (review P6). An enabled bank stays
* inverted over the whole ramp, while s is below vdd less the PMOS threshold
XMC1 b1 s b1 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMP1 b1 thb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 b1 thb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC2 b2 s b2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMP2 b2 thb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 b2 thb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC3 b3 s b3 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMP3 b3 thb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 b3 thb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DETECTOR AND RESTORE
* skewed low, so it switches early on the ramp; its pull-up still restores dlb well before the clamp lets go
XMNDET dlb s vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPDET dlb s vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
XRES dlb clkb pd vdd vss restore
.ends ramp7b
