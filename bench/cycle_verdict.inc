* EDGES
* Counted once the node has passed 0.8 V, since en means nothing at a lower node. An en that is
* already high there shows up as an extra rising edge.
let high = (v(en) gt 0.45) and (time gt 2.5m)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
* Rounded to whole edges: the mean times the count is not exact in floating point (22591 points
* gave 0.9999999999999999, which failed 'eq 1' in a sign-off run at fast).
let rises = floor(mean(after gt before)*(points-1) + 0.5)
let falls = floor(mean(after lt before)*(points-1) + 0.5)

* LEVELS
meas tran rise_v find v(vsto) when v(en)=0.45 rise=1 from=2.5m
meas tran fall_v find v(vsto) when v(en)=0.45 fall=1 from=2.5m
meas tran rail_off max v(vrail) from=0.1m to=2.5m
meas tran rail_on find v(vrail) at=$&on_time
meas tran node_on find v(vsto) at=$&on_time
meas tran rail_cut find v(vrail) at=$&end_time

* VERDICT
* The rail connects once, within the held-trip window around vtest, stays connected above the
* falling trip, and is cut below it; the rail stays off during the first rise.
let ok = (rises eq 1) and (falls eq 1) and (abs(rise_v - v0) le 0.06) and (fall_v lt rise_v) and (fall_v gt v0 - 0.2)
let ok = ok and (rail_off lt 0.05) and (node_on - rail_on lt 0.05) and (rail_cut lt 0.05)
let enable_edges = rises + falls
print ok enable_edges
