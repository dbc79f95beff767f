* STEP AND RANGE
let steps = trips[1,31] - trips[0,30]
let step_max_mv = 1000*vecmax(abs(steps))
let step_min_mv = 1000*vecmin(steps)
let range_down_mv = 1000*(trips[16] - trips[0])
let range_up_mv = 1000*(trips[31] - trips[16])
let msb_step_mv = 1000*(trips[16] - trips[15])
print step_max_mv step_min_mv range_down_mv range_up_mv msb_step_mv
