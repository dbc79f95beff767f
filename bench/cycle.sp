HANTO power-good cycle with the radio load
.include bench/fixture.inc

* RADIO
* Stands for the transmitter once the rail is connected.
RRADIO vrail 0 10k

* NODE
* The trim transients approach vtest from below; the cycle then rises through the trip at
* 2 mV/ms, holds, and falls through the falling trip at 2 mV/ms.
VSRC src 0 PWL(0 0.6 1m 0.98 11m 1.0 21m 1.0)

.control
save v(vsto) v(en) v(vrail)

* TRIM
* Bisection on the straps: keep a bit when en has risen at vtest.
let code = 0
let bit = 16
while bit >= 1
  let trial = code + bit
  alterparam strap = $&trial
  reset
  tran 20u 21m
  meas tran en_end find v(en) at=21m
  if en_end > 0.5
    let code = trial
  end
  let bit = bit/2
end
alterparam strap = $&code
reset
echo "trim_code = $&code"

* CYCLE
alter @VSRC[pwl] = [ 0 0 1m 0 2m 0.9 3m 0.95 53m 1.05 63m 1.05 163m 0.85 173m 0.85 ]
tran 50u 173m
let high = v(en) > 0.5*v(vsto)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = mean(after > before)*(points-1)
let falls = mean(after < before)*(points-1)
meas tran rise_v find v(vsto) when v(en)=0.5 rise=1
meas tran fall_v find v(vsto) when v(en)=0.5 fall=1
meas tran rise_t when v(en)=0.5 rise=1
meas tran fall_t when v(en)=0.5 fall=1
meas tran rail_off max v(vrail) from=0 to=2.5m
meas tran rail_on find v(vrail) at=58m
meas tran node_on find v(vsto) at=58m
meas tran rail_cut find v(vrail) at=168m
let ok = (rises = 1) & (falls = 1) & (rise_v >= 0.94) & (rise_v <= 1.06) & (fall_v >= 0.85) & (fall_v <= 0.95)
let ok = ok & (rail_off < 0.05) & (node_on - rail_on < 0.05) & (rail_cut < 0.05)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "ok = $&ok"
echo "enable_edges = $&{rises+falls}"
.endc
.end
