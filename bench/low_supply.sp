HANTO held at a low node level: header, enable and current
.include bench/fixture.inc
.param strap=16

* NODE
* Up to the corner's level at 1 V/ms and held there for 20 ms.
VSRC src 0 PWL(0 0 {vdd*1m} {vdd} 21m {vdd})

.control
save v(vrail) v(en) v(vsto) i(viq)
tran 5u 21m 0 5u
meas tran rail_max max v(vrail) from=0 to=21m
meas tran enable_max_v max v(en) from=0 to=21m
meas tran supply avg i(viq) from=16m to=21m
let rail_max_mv = 1000*rail_max
let current_na = 1e9*supply
print rail_max_mv current_na
.endc
.end
