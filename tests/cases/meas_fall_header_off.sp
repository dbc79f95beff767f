gate delay, header off before the fall
* The node falls at -1 V/ms from 1.2 V at 110 ms and crosses 0.900 V at 110.3 ms. The gate sits at
* the node for the whole run, so the header was never on and there is nothing to time.
VSTO vsto 0 PWL(0 1.2 110m 1.2 110.6m 0.6 111.5m 0.6)
BG g 0 V = v(vsto)
.control
let fall_trip_v = 0.9
let fast_start = 110m
let hold_start = 92m
tran 1u 111.5m 0 1u
let gate = v(g)
.include bench/fall_delay.inc
.endc
.end
