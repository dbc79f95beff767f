.subckt hanto_analog vsto vss vrail en above trim_mode te4 te3 te2 te1 te0
XBIAS vsto vss nbias pbias bias
XHYS vsto vss hys connect kick nbias hysteresis
XCORE vsto vss nbias pbias hys kick cmp trim_mode te4 te3 te2 te1 te0 core
XOUT vsto vss cmp trim_mode gate en above connect nbias schmitt
XHDR vsto vrail gate header

* WIRE LOADS (estimates, between blocks)
CWN nbias vss 6f
CWP pbias vss 10f
CWC cmp vss 5f
CWG gate vss 20f
CWE en vss 10f
CWK connect vss 5f
CWQ kick vss 3f
.ends hanto_analog
