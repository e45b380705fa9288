* bias start-up from a supply ramp of 100 ns, loaded as the starved stage's mirror loads it
VDD vdd 0 PWL(0 0 100n {vdd})
VSS vss 0 0
XBIAS ibias vdd vss bias
VSENSE ref ibias 0
XREF ref ref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

.tran 0.1n 400n
.control
run
meas tran final_a avg i(vsense) from=350n to=400n
let target = 0.9 * final_a
meas tran reach_s when i(vsense)=target rise=1
let ua = final_a * 1e6
let ns = reach_s * 1e9
echo "start_ua = $&ua"
echo "start_ns = $&ns"
.endc
.end
