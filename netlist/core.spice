.subckt core vsto vss cmp en trim_mode te4 te3 te2 te1 te0
XDIV vsto vss tap_hi tap_lo casc hys en divider
XBIAS vsto vss nbias pbias bias
XPAIR vsto vss tap_hi tap_lo casc nbias sa sb cmp pair
XTRIM vsto vss pbias sa sb te4 te3 te2 te1 te0 trim_mode trim_array
XHYS vsto vss hys en hysteresis

* WIRE LOADS (estimates, between blocks)
CWN nbias vss 6f
CWP pbias vss 10f
CWA sa vss 10f
CWB sb vss 10f
CWT tap_lo vss 5f
CWH tap_hi vss 5f
.ends core
