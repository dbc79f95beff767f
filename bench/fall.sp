HANTO header-gate response to a falling node, trimmed
.include bench/fixture_analog.inc

* NODE
VSRC src 0 PWL(0 0.6 1m {vtest-0.02} 11m {vtest} 14m {vtest})

* TEMPERATURE
BTEMP probe_temp 0 V=temper
RTEMP probe_temp 0 1meg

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
let hold = 0
let sweep_end = 0
let top_start = 0
let sweep_start = 0
let fall_end = 0
let run_end = 0
let bottom_end = 0

save v(xdut.gate)
.include bench/trim.inc

* STATIC FALLING THRESHOLD, HOLD AND FAST FALL
* The node rises through the trip and waits above the falling threshold, then falls at 2 mV/ms
* through it, returns to the top level and is held there again. Each hold is five tap time
* constants. Below 10 C the divider carries only 30 to 50 pA (ss, 0 C) and the taps settle with
* time constants of up to 37 ms, so the holds are 200 ms; elsewhere the divider carries 0.2 nA or
* more and 40 ms are enough. With 20 ms holds at ss, 0 C the taps were still 3.6 mV away from their
* static difference, and the delay read 33 us long. The -1 V/ms ramp then starts from the top.
let hold = 40m
if corner_temp lt 10
  let hold = 200m
end
let v0 = vtest_level
let top = vdd_level
let low = v0 - 0.03
let high = v0 + 0.02
let start = v0 - 0.05
let bottom = v0 - 0.17
let sweep_start = 28m + hold
let sweep_end = sweep_start + 60m
let bottom_end = sweep_end + 1m
let top_start = sweep_end + 2m
let fast_start = top_start + hold
let fall_end = fast_start + 0.6m
let run_end = fast_start + 1.5m
alter @VSRC[pwl] = [ 0 0.6 1m $&low 26m $&high 28m $&start $&sweep_start $&start $&sweep_end $&bottom $&bottom_end $&bottom $&top_start $&top $&fast_start $&top $&fall_end 0.6 $&run_end 0.6 ]
tran 5u $&run_end 0 5u
let en_margin = v(en) - 0.5*v(vsto)
meas tran fall_trip_v find v(vsto) when en_margin=0 fall=1

let hold_start = top_start + 2m
let gate = v(xdut.gate)
.include bench/fall_delay.inc
.endc
.end
