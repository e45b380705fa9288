Three pulses of unequal width through an RC, for the duty of the codes bench
* Unequal rise and fall times make the widths at half level differ from the source's.
vin in 0 pwl(0 0 1n 0 1.1n 1 1.8n 1 1.85n 0 3n 0 3.1n 1 3.9n 1 3.95n 0 5n 0 5.1n 1 5.7n 1 5.75n 0)
r1 in a 1k
c1 a 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 1p 6.5n 0 1p
meas tran width1 trig v(a) val=0.5 rise=1 targ v(a) val=0.5 fall=1
meas tran width2 trig v(a) val=0.5 rise=2 targ v(a) val=0.5 fall=2
meas tran width3 trig v(a) val=0.5 rise=3 targ v(a) val=0.5 fall=3
wrdata duty.txt v(a)
.endc

.end
