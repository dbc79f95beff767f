HANTO power-good cycle with the radio load
.include bench/fixture.inc

* RADIO
* Stands for the transmitter once the rail is connected.
RRADIO vrail 0 10k

* NODE
VSRC src 0 PWL(0 0.6 1m {vtest-0.02} 11m {vtest} 14m {vtest})

* TEMPERATURE
BTEMP probe_temp 0 V=temper
RTEMP probe_temp 0 1meg

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let v0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let t5 = 0
let on_time = 0
let end_time = 0

save v(vrail)
.include bench/trim.inc

* CYCLE
* Up through the rising trip at 2 mV/ms, a hold, a quick step to 50 mV below vtest, which is still
* above the falling trip, and down through the falling trip at 2 mV/ms.
let v0 = vtest_level
let t1 = v0 - 0.1
let t2 = v0 - 0.04
let t3 = v0 + 0.03
let t4 = v0 - 0.05
let t5 = v0 - 0.16
alter @VSRC[pwl] = [ 0 0 1m 0 2m $&t1 3m $&t2 38m $&t3 43m $&t3 44m $&t4 99m $&t5 104m $&t5 ]
tran 5u 104m 0 5u

let on_time = 41m
let end_time = 103m
.include bench/cycle_verdict.inc
wrdata cycle.dat v(vsto) v(en) v(vrail)
.endc
.end
