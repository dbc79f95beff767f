.subckt hanto vsto vss vrail en trim_mode trim4 trim3 trim2 trim1 trim0 clk code4 code3 code2 code1 code0 done
XANA vsto vss vrail en above trim_mode te4 te3 te2 te1 te0 hanto_analog
XLOGIC vsto vss clk trim_mode above trim4 trim3 trim2 trim1 trim0 te4 te3 te2 te1 te0 code4 code3 code2 code1 code0 done trim_sar

* WIRE LOADS (estimates, logic to analog)
CWA above vss 5f
CWT4 te4 vss 5f
CWT3 te3 vss 5f
CWT2 te2 vss 5f
CWT1 te1 vss 5f
CWT0 te0 vss 5f
.ends hanto
