.include bench/supply.inc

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
