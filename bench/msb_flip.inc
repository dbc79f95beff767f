* MSB FLIP
* The straps hold code 15 until above first rises after the settling hold, and then code 16, with
* 1 ms edges. The node's source drops 30 mV at the same moment, so that code 16's trip is
* approached from below at the same rate however short the MSB step is. The node source is the
* ramp at v(ramp) less that drop; the deck gives the ramp.
BSRC src 0 V = v(ramp) - 0.03*v(msb)
BGATE above_gated 0 V = v(above)*(time > 50m ? 1 : 0)
VONE one 0 1
aone [one] [one_d] to_logic
aabove [above_gated] [above_d] to_logic
.model to_logic adc_bridge(in_low=0.35 in_high=0.65)
aflip one_d above_d null null msb_d msb_db flip
.model flip d_dff(ic=0)
amsb [msb_d] [msb] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1m t_fall=1m)
BS4 s4 0 V = v(vsto)*v(msb)
BS3 s3 0 V = v(vsto)*(1 - v(msb))
BS2 s2 0 V = v(vsto)*(1 - v(msb))
BS1 s1 0 V = v(vsto)*(1 - v(msb))
BS0 s0 0 V = v(vsto)*(1 - v(msb))
RS4 s4 trim4 1k
RS3 s3 trim3 1k
RS2 s2 trim2 1k
RS1 s1 trim1 1k
RS0 s0 trim0 1k
