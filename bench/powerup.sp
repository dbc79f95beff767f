HANTO power-up of the node to 0.90 V, trimmed
.include bench/fixture.inc
.param ramp_v_per_ms=10

* NODE
VSRC src 0 PWL(0 0.6 1m {vtest-0.02} 11m {vtest} 14m {vtest})
VPRAMP probe_ramp 0 {ramp_v_per_ms}

* TEMPERATURE
BTEMP probe_temp 0 V=temper
RTEMP probe_temp 0 1meg

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let t_top = 0
let t_end = 0
let t_late = 0
let t_last = 0

save v(vrail) v(probe_ramp) v(xdut.xana.nbias) v(xdut.xana.xbias.su)
.include bench/trim.inc

* RAMP AND HOLD
* From 0 V to 0.90 V at the row's rate, then held for 20 ms so that a comparator that starts late
* has settled before the run ends.
meas tran ramp_rate find v(probe_ramp) at=$&trial_end
let t_top = 0.9m/ramp_rate
let t_end = t_top + 20m
alter @VSRC[pwl] = [ 0 0 $&t_top 0.9 $&t_end 0.9 ]
tran 5u $&t_end 0 5u
meas tran rail_max max v(vrail) from=0 to=$&t_end
meas tran enable_max_v max v(en) from=0 to=$&t_end
let rail_max_mv = 1000*rail_max

* REFERENCE STARTED
* The start-up device has handed over once su is within 20 mV of the node, and the reference has
* settled once nbias moves less than 1 mV over the last 0.5 ms of the hold.
let t_late = t_end - 0.5m
let t_last = t_end - 1u
meas tran node_last find v(vsto) at=$&t_last
meas tran su_last find v(xdut.xana.xbias.su) at=$&t_last
meas tran nbias_late find v(xdut.xana.nbias) at=$&t_late
meas tran nbias_last find v(xdut.xana.nbias) at=$&t_last
let bias_started = (node_last - su_last lt 0.02) and (abs(nbias_last - nbias_late) lt 1m)
print rail_max_mv bias_started
.endc
.end
