cycle verdict on a clean power-good cycle, at a point count where the edge count is inexact
* en rises at 28 ms with the node at 1.000 V and falls at 138 ms with the node at 0.900 V.
* The 10.8 us step gives 16062 points; one edge over 16061 intervals, times 16061, is not exactly 1
* in floating point, and the verdict must still count it as one edge.
VSTO vsto 0 PWL(0 0 2m 0.9 3m 0.95 53m 1.05 63m 1.05 163m 0.85 173m 0.85)
VEN en 0 PWL(0 0 28m 0 28.001m 1.0 138m 1.0 138.001m 0)
BRAIL vrail 0 V = v(vsto) * ((time > 28.01m) && (time < 138.01m) ? 1 : 0)
.control
let v0 = 1.0
let on_time = 58m
let end_time = 172m
tran 10.8u 173m
.include bench/cycle_verdict.inc
.endc
.end
