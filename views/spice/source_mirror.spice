* source_mirror, written by prairie.netlist from its description

.subckt source_mirror d g s vdd
XMREF g g s vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMOUT d g s vdd sg13_lv_pmos w=16u l=0.5u ng=16
XMDUML vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMDUMR vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends source_mirror
