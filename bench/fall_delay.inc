* CROSSING AND GATE
* The crossing is where the fast ramp passes the static falling threshold. A gate that has moved
* before it gives a negative delay, which fails the row. The header must be on when the ramp
* starts, or there is nothing to time, and then no delay is printed.
meas tran gate_at_start find gate at=$&fast_start
meas tran node_at_start find v(vsto) at=$&fast_start
meas tran t_cross when v(vsto)=$&fall_trip_v fall=1 from=$&fast_start
let gate_margin = gate - v(vsto)
meas tran t_gate when gate_margin=-0.1 rise=1 from=$&hold_start
if gate_at_start lt 0.5*node_at_start
  let gate_delay_us = 1e6*(t_gate - t_cross)
  print gate_delay_us
else
  echo "error: the header was off when the fast fall started, so no delay is read"
end
