MSB step read over a stand-in that is above during the hold
* The stand-in's above follows the node once the node passes the trip of the code on the strap
* pins, with no lag.
* Code 15 trips at 0.75 V, below the hold level, so the read must fail.
VRAMP ramp 0 PWL(0 0 1m 0.78 60m 0.78 500m 1.22)
.include bench/supply.inc
.include bench/msb_flip.inc
BCODE code 0 V = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/(v(vsto) + 1u)
BABOVE above 0 V = v(vsto)*0.5*(1 + tanh((v(vsto) - (0.75 + 0.008*(v(code) - 15)))/0.2m))
.control
let above_hold = 0
let node_hold = 0
let trip15_v = 0
let trip16_v = 0
let edge15 = 0
let edge16 = 0
let code15 = 0
let code16 = 0
let above_low = 0
let msb_failed = 0
save v(vsto) v(above) v(above_gated) v(msb)
tran 5u 500m 0 5u
.include bench/msb_read.inc
.endc
.end
