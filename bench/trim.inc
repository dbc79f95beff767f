* TRIM
* Bisection on the straps in five trials at 27 C, as a part is trimmed in production, each a ramp
* that approaches vtest from below at 2 mV/ms and holds there. A bit is kept when en has risen by
* the end of the trial, so the code ends as the highest one whose rising trip at 27 C lies at or
* below vtest. The bench's own transients then run at the corner's temperature.
let trim_temp = 27
* The hold is the settling of the tap difference to 0.1 mV after a rise to vtest at ss, 27 C
* (5.4 ms; 1.0 ms at tt), with margin.
let trial_hold = 6m
let trial_end = 11m + trial_hold
let corner_temp = 0
let code = 0
let bit = 16
let trial = 0
let en_end = 0
let node_end = 0
save v(en) v(vsto) v(probe_vtest) v(probe_vdd) v(probe_temp)

* CORNER TEMPERATURE
tran 1u 2u
meas tran temp_read find v(probe_temp) at=1u
let corner_temp = temp_read

* TRIALS
* The source reaches vtest at 11 ms and keeps its last value, so the hold needs no new source.
* A reset restores the corner's .temp, so option temp follows every reset.
while bit ge 1
  let trial = code + bit
  alterparam strap = $&trial
  reset
  option temp=$&trim_temp
  tran 5u $&trial_end 0 5u
  let en_end = -1
  meas tran en_end find v(en) at=$&trial_end
  meas tran node_end find v(vsto) at=$&trial_end
  if en_end gt 0.5*node_end
    let code = trial
  end
  let bit = bit/2
end
meas tran vtest_level find v(probe_vtest) at=$&trial_end
meas tran vdd_level find v(probe_vdd) at=$&trial_end
meas tran trial_temp find v(probe_temp) at=$&trial_end

* BACK TO THE CORNER
alterparam strap = $&code
reset
option temp=$&corner_temp
echo "trim_code = $&code"
echo "trimmed at $&trial_temp C, measured at $&corner_temp C"
