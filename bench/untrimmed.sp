HANTO untrimmed rising trip at code 16, and its shift with gmin
.include bench/fixture_analog.inc
.param strap=16

* NODE
* A quick ramp finds the trip roughly; the reads are then made at 2 mV/ms around it.
VSRC src 0 PWL(0 0.6 1m 0.7 31m 1.3 32m 1.3)

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let low = 0
let high = 0
let first_read = 0

save v(en) v(vsto)

* STEP LIMIT
* 2 us here, where other benches use 5 us: with 5 us about one trip read in twenty stopped with
* 'timestep too small' as the Schmitt stage snapped (design notes, timestep stops).
tran 2u 32m 0 2u
let en_margin = v(en) - 0.5*v(vsto)
meas tran rough find v(vsto) when en_margin=0 rise=1

* READ AT GMIN 1E-15
let low = rough - 0.03
let high = rough + 0.01
alter @VSRC[pwl] = [ 0 0.6 1m $&low 21m $&high 22m $&high ]
tran 2u 22m 0 2u
let en_margin = v(en) - 0.5*v(vsto)
meas tran rise_v find v(vsto) when en_margin=0 rise=1
let first_read = rise_v

* READ AT GMIN 1E-17
option gmin=1e-17
tran 2u 22m 0 2u
let en_margin = v(en) - 0.5*v(vsto)
meas tran rise_low_gmin find v(vsto) when en_margin=0 rise=1
let gmin_shift_mv = 1000*abs(first_read - rise_low_gmin)
print gmin_shift_mv
.endc
.end
