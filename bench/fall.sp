HANTO header-gate response to a falling node, trimmed
.include bench/fixture_analog.inc

* NODE
VSRC src 0 PWL(0 0.6 1m {vtest-0.02} 11m {vtest} 14m {vtest})

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let v0 = 0
let top = 0
let low = 0
let high = 0
let start = 0
let bottom = 0
let fast_start = 0
let hold_start = 0

save v(xdut.gate)
.include bench/trim.inc

* STATIC FALLING THRESHOLD, HOLD AND FAST FALL
* The node rises through the trip and waits 200 ms above the falling threshold, then falls at
* 2 mV/ms through it, returns to the top level and is held there for another 200 ms. The taps
* settle with time constants of up to 37 ms at ss, 0 C, where the divider carries 30 to 50 pA, so
* each hold is five of them. With 20 ms holds the taps were still 3.6 mV apart from their static
* difference, and the delay read 33 us long. The -1 V/ms ramp then starts from the top level.
let v0 = vtest_level
let top = vdd_level
let low = v0 - 0.03
let high = v0 + 0.02
let start = v0 - 0.05
let bottom = v0 - 0.17
alter @VSRC[pwl] = [ 0 0.6 1m $&low 26m $&high 28m $&start 228m $&start 288m $&bottom 289m $&bottom 290m $&top 490m $&top 490.6m 0.6 491.5m 0.6 ]
tran 5u 491.5m 0 5u
let en_margin = v(en) - 0.5*v(vsto)
meas tran fall_trip_v find v(vsto) when en_margin=0 fall=1

let fast_start = 490m
let hold_start = 292m
let gate = v(xdut.gate)
.include bench/fall_delay.inc
.endc
.end
