* CODE COUNTER
* A ripple counter of toggle flip-flops, clocked by above once the settling hold is over. Its
* outputs drive the straps at the node's level through 1 kOhm, with 1 ms edges. For 5 to 7.5 ms
* from each step (longer when more bits change) the node stands still and the counter ignores
* above, so every code is held at a still node until the strap edge and the comparator's swing
* have settled, and is then read on a 2 mV/ms rise. The pause is a node charged while any strap
* moves and let down through 1.5 ms. A sweep whose node kept rising through each step read the
* codes with bit 0 set early while strap edges left charge on the divider through casc (design
* notes, trim sweep readings).
BHOLD 0 hold I = 1e-9*(abs(ddt(v(c4))) + abs(ddt(v(c3))) + abs(ddt(v(c2))) + abs(ddt(v(c1))) + abs(ddt(v(c0))))
CHOLD hold 0 1n
RHOLD hold 0 1.5meg
BGATE above_gated 0 V = v(above)*(time > 50m ? 1 : 0)*(v(hold) < 0.05 ? 1 : 0)
aabove [above_gated] [above_d] to_logic
.model to_logic adc_bridge(in_low=0.35 in_high=0.65)
.model toggle d_dff(ic=0)
aq0 q0b above_d null null q0 q0b toggle
aq1 q1b q0b null null q1 q1b toggle
aq2 q2b q1b null null q2 q2b toggle
aq3 q3b q2b null null q3 q3b toggle
aq4 q4b q3b null null q4 q4b toggle
acode [q4 q3 q2 q1 q0] [c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1m t_fall=1m)
BS4 s4 0 V = v(vsto)*v(c4)
BS3 s3 0 V = v(vsto)*v(c3)
BS2 s2 0 V = v(vsto)*v(c2)
BS1 s1 0 V = v(vsto)*v(c1)
BS0 s0 0 V = v(vsto)*v(c0)
RS4 s4 trim4 1k
RS3 s3 trim3 1k
RS2 s2 trim2 1k
RS1 s1 trim1 1k
RS0 s0 trim0 1k

* NODE SOURCE
* src reaches 0.78 V in 1 ms and holds there until 60 ms while the taps settle. From then on ramp
* integrates 2 mV/ms while the counter is not paused, up to 0.52 V, so the node stops at 1.3 V.
* The ramp starts over 1 ms and its gates are smooth, because a current that stepped at 60 ms
* stopped the slow corner with 'timestep too small'.
VBASE base 0 PWL(0 0 1m 0.78)
VRUN run 0 PWL(0 0 60m 0 61m 1)
BRAMP 0 ramp I = 2*v(run)*0.5*(1 - tanh((v(hold) - 0.05)/5m))*0.5*(1 - tanh((v(ramp) - 0.52)/2m))
CRAMP ramp 0 1
RRAMP ramp 0 1T
BNODE src 0 V = v(base) + v(ramp)
