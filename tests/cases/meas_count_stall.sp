code-count sweep over a stand-in whose code 5 trips below code 4
* The stand-in's above follows the node once the node passes the trip of the code on the strap
* pins, with no lag.
* Trips: 0.9 V plus 8 mV a code, but code 5 and above 20 mV lower, so above stays high after the
* fifth edge, the counter stalls and the sweep must end with an error.
RSRC src vsto 1
.include bench/code_counter.inc
BCODE code 0 V = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/(v(vsto) + 1u)
BABOVE above 0 V = v(vsto)*0.5*(1 + tanh((v(vsto) - (0.9 + 0.008*v(code) - 0.020*(v(code) > 4.5 ? 1 : 0)))/0.2m))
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
tran 5u 480m 0 5u
.include bench/count_read.inc
let trip4 = trips[4]
let trip20 = trips[20]
print trip4 trip20
.endc
.end
