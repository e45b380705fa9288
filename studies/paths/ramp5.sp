* ramp5: ramp4 with a reference current that falls as vdd rises, a resistor's current taken off the bias
.subckt ramp5 clkb sel0 sel1 pd vdd vss
* BIAS AND SOURCE
XBIAS ibias vdd vss bias
XMREF ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMSRC s ibias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12

* FALLING REFERENCE
* half of (vdd - vsg) / R is fed into ibias, so the reference takes less as vdd rises
XMRD rp rp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XR rp vss vss rppd w=0.5u l=8u b=20
XMINJ ibias rp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* the gate would follow s through the source's overlap capacitance
XMDEC vdd ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* CLAMP
* While clkb is high the clamp sinks the source current and holds s low; the ramp starts as it lets go
XMCLAMP s clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* RAMP CAPACITANCE
XDEC sel0 sel1 th1 th2 th3 thb1 thb2 thb3 vdd vss decoder2
* banks switched at their ground side, where the switch sees the full gate drive
XMC1 b1 s b1 vss sg13_lv_nmos w=1u l=0.5u ng=1
XMS1 b1 th1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMC2 b2 s b2 vss sg13_lv_nmos w=1u l=0.5u ng=1
XMS2 b2 th2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMC3 b3 s b3 vss sg13_lv_nmos w=1u l=0.5u ng=1
XMS3 b3 th3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* DETECTOR AND RESTORE
XMNDET dlb s vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPDET dlb s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XRES dlb clkb pd vdd vss restore
.ends ramp5
