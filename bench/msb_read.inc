* MSB STEP READ
* Reads code 15's and code 16's trips from one transient of a deck that includes msb_flip.inc:
* the first rising edge of above_gated is code 15's trip and the second code 16's. The deck makes
* above_hold, node_hold, trip15_v, trip16_v, edge15, edge16, code15, code16, above_low and
* msb_failed before its analysis. A missing edge, an edge at the wrong code, above high at the
* end of the hold or above not falling between the two edges sets msb_failed, prints an error
* and leaves msb_step_mv out.
meas tran above_hold find v(above) at=49m
meas tran node_hold find v(vsto) at=49m
if above_hold gt 0.5*node_hold
  echo "error: above was high at the end of the settling hold"
  let msb_failed = 1
end
let above_margin = v(above_gated) - 0.5*v(vsto)
let edge15 = -1
let edge16 = -1
meas tran edge15 when above_margin=0 rise=1
meas tran edge16 when above_margin=0 rise=2
if (edge15 lt 0) or (edge16 lt 0)
  echo "error: above did not rise at both codes"
  let msb_failed = 1
end

if msb_failed eq 0
  meas tran trip15_v find v(vsto) at=edge15
  meas tran trip16_v find v(vsto) at=edge16
  let before15 = edge15 - 10u
  let before16 = edge16 - 10u
  meas tran code15 find v(msb) at=before15
  meas tran code16 find v(msb) at=before16
  if (code15 gt 0.1) or (code16 lt 0.9)
    echo "error: the edges came at the wrong codes ($&code15 and $&code16 of the MSB)"
    let msb_failed = 1
  end
  meas tran above_low min above_margin from=edge15 to=edge16
  if above_low gt 0
    echo "error: above did not fall after code 15's trip, so the second edge is not code 16's trip"
    let msb_failed = 1
  end
end

if msb_failed eq 0
  let msb_step_mv = 1000*(trip16_v - trip15_v)
  print msb_step_mv
end
