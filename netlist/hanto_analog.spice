.subckt hanto_analog vsto vss vrail en above trim_mode te4 te3 te2 te1 te0
XCORE vsto vss cmp en trim_mode te4 te3 te2 te1 te0 core
XOUT vsto vss cmp trim_mode gate en above schmitt
XHDR vsto vrail gate header

* WIRE LOADS (estimates, between blocks)
CWC cmp vss 5f
CWG gate vss 20f
CWE en vss 10f
.ends hanto_analog
