HANTO rising trip against trim code
.include netlist/core.spice
.include netlist/hanto_analog.spice

XDUT vsto_pin 0 vrail_pin en above trim_mode trim4 trim3 trim2 trim1 trim0 hanto_analog
.include bench/supply.inc
CABOVE above 0 5f

* METHOD
* Every code is read in one slow transient, in trim mode, where the hysteresis is held in its
* rising-trip state and above shows the comparator. The node powers up to 0.78 V, below every
* code's trip, holds there for 59 ms while the taps settle, and then rises at 1 mV/ms. A counter
* steps the code each time above rises, so the next code's trip lies ahead of the node and above
* falls again. The n-th rising edge of above is code n-1's trip. In trim mode the half unit sits on
* the 27x side, so every trip here lies half a step below the rising trip of en in normal mode; the
* steps and ranges, which are differences, are the same.
* The earlier sweep read each code in a transient of its own, entered from 0.6 V. The operating
* point there failed at tt and ss and its stand-in left the node at 0.4 V with 2 mA flowing, and
* the taps took 10 to 40 ms at ss, 27 C, to settle from each entry, so trips read up to 11 mV off,
* by a different amount at each code (design notes, trim sweep readings). Here the taps settle
* once, a code step moves the pair's currents, and the counter pauses after each step.
VSRC src 0 PWL(0 0 1m 0.78 60m 0.78 500m 1.22)

* TRIM MODE
EMODE sm 0 vsto 0 1
RMODE sm trim_mode 1k

.include bench/code_counter.inc

.control
* CONTROL VARIABLES
* Made before the analysis, so that they outlive its plot.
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
.endc
.end
