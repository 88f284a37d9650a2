* ==============================================================================
* transparent.sp  supply current of crt_tnul_x1 while transparent
* ==============================================================================

xdut  d gate1 gate2 q vdd vss crt_tnul_x1
vvdd  vdd   0 {vdd}
vvss  vss   0 0
cq    q     0 2f

* both rails held high
vg1   gate1 0 {vdd}
vg2   gate2 0 {vdd}

* D at 50 MHz with linear edges of 150 ps end to end (90 ps from 20% to 80%),
* near the 0.0966 ns slew index of the kit's Liberty tables
vd    d     0 pulse(0 {vdd} 1n 150p 150p 9.85n 20n)

* The average leaves out the first two periods (1 to 41 ns), so that the
* start-up from the operating point does not count, and spans the next ten.
.control
tran 10p 241n
let supply_ua = -i(vvdd) * 1e6
meas tran current_ua avg supply_ua from=41n to=241n
.endc
.end
