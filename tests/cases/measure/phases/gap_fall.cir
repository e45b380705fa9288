One pulse on each phase for the measure tests
* The two phases rise and fall at different rates, so a swapped edge or a wrong level shows.
vphi1 phi1 0 pwl(0 0 3.2n 0 3.23n 1.2 3.9n 1.2 3.96n 0)
vphi2 phi2 0 pwl(0 0 4.1n 0 4.12n 1.2 4.8n 1.2 4.845n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 5.5n 0 1p
meas tran gap12 trig v(phi1) val=0.6 fall=1 targ v(phi2) val=0.6 rise=1
meas tran fall1 trig v(phi1) val=0.96 fall=1 targ v(phi1) val=0.24 fall=1
wrdata gap_fall.txt v(phi1) v(phi2)
.endc

.end
