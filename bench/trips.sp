HANTO rising and falling trips, trimmed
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
let low = 0
let high = 0
let bottom = 0

.include bench/trim.inc

* TRIPS
* Up through the rising trip and down through the falling one, both at 2 mV/ms.
let v0 = vtest_level
let low = v0 - 0.03
let high = v0 + 0.02
let bottom = v0 - 0.17
alter @VSRC[pwl] = [ 0 0.6 1m $&low 26m $&high 28m $&high 123m $&bottom 125m $&bottom ]
tran 5u 125m 0 5u
.include bench/trip_read.inc
.endc
.end
