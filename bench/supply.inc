* STORAGE NODE
* The node's source is VSRC, given by each deck. VIQ meters the macro's own supply pin.
RSRC src vsto 100
CSTO vsto 0 100n
VIQ vsto vsto_pin 0

* RAIL LOAD
VRAIL vrail_pin vrail 0
RRAIL vrail 0 100k
CRAIL vrail 0 1n

* PARAMETER PROBES
* Control scripts read the corner's levels from these nodes once a transient has run.
.param vtest=1.0 vdd=1.2
VPVDD probe_vdd 0 {vdd}
VPVTEST probe_vtest 0 {vtest}
