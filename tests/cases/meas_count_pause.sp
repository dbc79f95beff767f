code-count sweep over a stand-in whose MSB step is shorter than the counter's pause
* The stand-in's above follows the node once the node passes the trip of the code on the strap
* pins, with no lag.
* Trips: 0.9 V plus 8 mV a code, but code 16 and above 6 mV lower, so code 16 trips 2 mV above
* code 15 and above stays high through the step of all five straps. The sweep must end with an
* error rather than read the end of the pause as code 16's trip.
VSRC vsto 0 PWL(0 0 1m 0.78 60m 0.78 500m 1.22)
.include bench/code_counter.inc
BCODE code 0 V = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/(v(vsto) + 1u)
BABOVE above 0 V = v(vsto)*0.5*(1 + tanh((v(vsto) - (0.9 + 0.008*v(code) - 0.006*(v(code) > 15.5 ? 1 : 0)))/0.2m))
.control
let trips = vector(32)
let codes = vector(32)
let edge = 0
let trip = 0
let code_before = 0
let sweep_failed = 0
let above_hold = 0
let node_hold = 0
save v(vsto) v(above) v(above_gated) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5u 500m 0 5u
.include bench/count_read.inc
let trip4 = trips[4]
let trip20 = trips[20]
print trip4 trip20
.endc
.end
