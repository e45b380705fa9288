* ramp_stage, written by prairie.netlist from its description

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
