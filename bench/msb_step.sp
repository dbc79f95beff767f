HANTO rising-trip step across the MSB transition, code 15 to code 16
.include netlist/core.spice
.include netlist/hanto_analog.spice

XDUT vsto_pin 0 vrail_pin en above trim_mode trim4 trim3 trim2 trim1 trim0 hanto_analog
.include bench/supply.inc
CABOVE above 0 5f

* METHOD
* Trim mode, as in the code sweep: the node powers up to 0.78 V, holds for 59 ms while the taps
* settle, and rises at 1 mV/ms. The code sweep is not used here: its counter ignores above for
* about 5 mV of node after a step of all five straps, so an MSB step shorter than that would read
* as the pause.
VRAMP ramp 0 PWL(0 0 1m 0.78 60m 0.78 500m 1.22)
.include bench/msb_flip.inc

* TRIM MODE
EMODE sm 0 vsto 0 1
RMODE sm trim_mode 1k

.control
* CONTROL VARIABLES
* Made before the analysis, so that they outlive its plot.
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
