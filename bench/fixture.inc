* HANTO bench fixture: storage node, macro, rail load and pin drivers

* LEVELS ABOVE THE LEAF BLOCKS
.include netlist/core.spice
.include netlist/hanto_analog.spice
.include netlist/hanto.spice

* STORAGE NODE
RSRC src vsto 100
CSTO vsto 0 100n

* MACRO
XDUT vsto 0 vrail en trim_mode trim4 trim3 trim2 trim1 trim0 clk code4 code3 code2 code1 code0 done hanto

* RAIL LOAD
RRAIL vrail 0 100k
CRAIL vrail 0 1n

* PINS
* Straps and trim_mode follow the node through 1 kOhm, as ties to vsto or vss would.
.param strap=16 mode=0
ES4 s4 0 vsto 0 {floor(strap/16)}
ES3 s3 0 vsto 0 {floor(strap/8)-2*floor(strap/16)}
ES2 s2 0 vsto 0 {floor(strap/4)-2*floor(strap/8)}
ES1 s1 0 vsto 0 {floor(strap/2)-2*floor(strap/4)}
ES0 s0 0 vsto 0 {strap-2*floor(strap/2)}
EMODE sm 0 vsto 0 {mode}
RS4 s4 trim4 1k
RS3 s3 trim3 1k
RS2 s2 trim2 1k
RS1 s1 trim1 1k
RS0 s0 trim0 1k
RMODE sm trim_mode 1k
RCLK clk 0 1k
CC4 code4 0 5f
CC3 code3 0 5f
CC2 code2 0 5f
CC1 code1 0 5f
CC0 code0 0 5f
CDONE done 0 5f
