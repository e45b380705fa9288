RC ladder for the measure tests
* Unequal rise and fall times make the rising and falling delays differ, so a swapped edge shows.
vin in 0 pulse(0 1 100p 100p 300p 1n 3n)
r1 in a 1k
c1 a 0 100f
r2 a b 1k
c2 b 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 1p
meas tran delay_rise trig v(a) val=0.5 rise=2 targ v(b) val=0.5 rise=2
meas tran delay_fall trig v(a) val=0.5 fall=2 targ v(b) val=0.5 fall=2
wrdata rc_delay.txt v(a) v(b)
.endc

.end
