HANTO header drop at 100 uA and off-leakage, trimmed
.include bench/fixture_analog.inc

* NODE AND LOAD
* ILOAD tops the 100 kOhm load up to 100 uA through the header.
VSRC src 0 PWL(0 0.6 1m {vtest-0.02} 11m {vtest} 14m {vtest})
ILOAD vrail 0 PWL(0 0 1 0)

* TEMPERATURE
BTEMP probe_temp 0 V=temper
RTEMP probe_temp 0 1meg

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let v0 = 0
let level = 0
let low = 0
let high = 0
let held = 0
let sink = 0

save v(vrail) i(vrail)
.include bench/trim.inc
let v0 = vtest_level
let level = vdd_level

* DROP
* Up through the trip to close the header and held there for 20 ms, which the slow corner's taps
* need to follow, then down to the row's level with 10 mV more at the source for the 100 uA
* through its 100 Ohm.
let low = v0 - 0.02
let high = v0 + 0.03
let held = level + 0.01
let sink = 100u - level/100k
alter @VSRC[pwl] = [ 0 0.6 1m $&low 6m $&high 26m $&high 27m $&held 32m $&held ]
alter @ILOAD[pwl] = [ 0 0 28m 0 28.1m $&sink 32m $&sink ]
tran 5u 32m 0 5u
meas tran node avg v(vsto) from=31m to=32m
meas tran rail avg v(vrail) from=31m to=32m
meas tran current avg i(vrail) from=31m to=32m
meas tran en_on find v(en) at=31.9m
if en_on gt 0.5*level
  let drop_mv = 1000*(node - rail)*100u/current
  print drop_mv
else
  echo "the header did not close, so no drop is read"
end

* OFF-LEAKAGE
* Trim mode holds the header off with the node at the row's level.
alterparam mode = 1
reset
alter @VSRC[pwl] = [ 0 $&level 10m $&level ]
alter @ILOAD[pwl] = [ 0 0 10m 0 ]
tran 5u 10m 0 5u
meas tran leak avg i(vrail) from=8m to=10m
let off_leak_na = 1e9*leak
print off_leak_na
.endc
.end
