step statistics, MSB transition unlike its neighbours
* Trips rise by 8 mV a code, except 11 mV from code 14 to 15 and 5 mV from code 15 to 16.
V1 a 0 1
R1 a 0 1k
.control
op
let trips = vector(32)*0.008 + 0.9
let code = 15
while code lt 32
  let trips[code] = trips[code] + 0.003
  let code = code + 1
end
let code = 16
while code lt 32
  let trips[code] = trips[code] - 0.003
  let code = code + 1
end
.include bench/step_stats.inc
.endc
.end
