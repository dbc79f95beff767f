* CODE COUNT READS
* Reads trips from one transient of a deck that includes code_counter.inc: the n-th rising edge of
* above_gated is code n-1's trip, and the code just before each edge must be n-1. The deck makes
* trips, codes, edge, trip, code_before, sweep_failed, above_hold and node_hold before its
* analysis. A missing edge, an edge at the wrong code, an edge right at the end of the counter's
* pause or above high at the end of the hold sets sweep_failed, prints an error and leaves the
* step figures out. So does an edge at which above was already high: above then stayed high
* through the code step, and the edge is the end of the counter's pause, not a trip.
* above must be low when the counter starts, and every code must give one rising edge.
meas tran above_hold find v(above) at=49m
meas tran node_hold find v(vsto) at=49m
if above_hold gt 0.5*node_hold
  echo "error: above was high at the end of the settling hold, so the count would start off by one"
  let sweep_failed = 1
end
let above_margin = v(above_gated) - 0.5*v(vsto)
let above_raw = v(above) - 0.5*v(vsto)
let above_before = 0
let code_now = 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let edge = 0
while (edge lt 32) and (sweep_failed eq 0)
  let rises = edge + 1
  let trip = -1
  meas tran trip find v(vsto) when above_margin=0 rise=$&rises
  if trip lt 0
    echo "error: above rose only $&edge times, so the sweep ended at code $&edge"
    let sweep_failed = 1
  else
    meas tran edge_time when above_margin=0 rise=$&rises
    let before = edge_time - 10u
    meas tran code_before find code_now at=$&before
    let codes[edge] = code_before
    let trips[edge] = trip
    echo "code $&code_before trip $&trip"
    if abs(code_before - edge) gt 0.1
      echo "error: edge $&rises came at code $&code_before"
      let sweep_failed = 1
    end
    * The node stands still while the counter pauses after each step, so an edge within 4 mV of
    * the one before is above still high when that pause ended, not a trip.
    if edge gt 0
      let previous = trips[edge - 1]
      if trip lt previous + 0.004
        echo "error: above was still high after the pause that followed code $&edge's step"
        let sweep_failed = 1
      end
      meas tran above_before find above_raw at=$&before
      if above_before gt 0
        echo "error: above was already high when the pause after code $&edge's step ended, so edge $&rises is not a trip"
        let sweep_failed = 1
      end
    end
  end
  let edge = edge + 1
end

if sweep_failed eq 0
.include bench/step_stats.inc
end
