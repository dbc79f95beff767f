HANTO rising trip against trim code
.include netlist/core.spice
.include netlist/hanto_analog.spice

XDUT vsto_pin 0 vrail_pin en above trim_mode trim4 trim3 trim2 trim1 trim0 hanto_analog
.include bench/supply.inc
CABOVE above 0 5f

* METHOD
* Every code is read in one slow transient, in trim mode, where the hysteresis is held in its
* rising-trip state and above shows the comparator. The node powers up to 0.78 V, below every
* code's trip, and holds there for 59 ms while the taps settle. It then rises at 2 mV/ms, and a
* counter steps the code each time above rises, so the next code's trip lies ahead of the node and
* above falls again. At each step the node stands still for 5 to 7.5 ms, at least three of the
* taps' slowest time constants at ss, 27 C (bench/settling.sp), so every trip is read from a
* settled code. The n-th rising edge of above is code n-1's trip. In trim mode the half unit sits
* on the 27x side, so every trip here lies half a step below the rising trip of en in normal mode;
* the steps and ranges, which are differences, are the same.
* The earlier sweeps read each code in a transient of its own, entered from 0.6 V, whose failed
* operating point left the node at 0.4 V with 2 mA flowing (design notes, trim sweep readings),
* and then stepped the code while the node rose. Once the cascode buffer was in, separate
* transients from 0 V for every code, each with a 10 ms hold and a 1 mV/ms read, gave the steps and
* ranges of that rising sweep within 0.02 mV at typical, took 10% longer, and twice stopped with
* 'timestep too small' at the reference's node pa, which voids the run.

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
tran 5u 480m 0 5u

.include bench/count_read.inc
.endc
.end
