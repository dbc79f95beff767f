HANTO divider on a 10 V/ms rise against its static trip, one process corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option gmin=1e-15 abstol=1e-15 chgtol=1e-18 method=gear reltol=1e-4

* BLOCKS
.include ../netlist/divider.spice
.include ../netlist/bias.spice
.include ../netlist/pair.spice
.include ../netlist/trim_array.spice
.include ../netlist/cascode_buffer.spice
.include ../netlist/hysteresis.spice
.include ../netlist/core.spice

* NODE
VSRC src 0 PWL(0 0 1m 0.98 21m 1.0)
RSRC src vsto 100
CSTO vsto 0 100n

* CORE WITH STRAPS
* en and trim_mode are held low, so the comparator's own output is read and the hysteresis
* switch stays open.
.param strap=16
XBIAS vsto 0 nbias pbias bias
XHYS vsto 0 hys en kick nbias hysteresis
XCORE vsto 0 nbias pbias hys kick cmp trim_mode te4 te3 te2 te1 te0 core
ES4 te4 0 vsto 0 {floor(strap/16)}
ES3 te3 0 vsto 0 {floor(strap/8)-2*floor(strap/16)}
ES2 te2 0 vsto 0 {floor(strap/4)-2*floor(strap/8)}
ES1 te1 0 vsto 0 {floor(strap/2)-2*floor(strap/4)}
ES0 te0 0 vsto 0 {strap-2*floor(strap/2)}
REN en 0 1k
RMODE trim_mode 0 1k
CCMP cmp 0 5f

.control
let code = 0
let bit = 16
let trial = 0
let cmp_end = 0
let static_v = 0
let static_d = 0
let fast_v = 0
let low = 0
let high = 0
save v(vsto) v(cmp) v(xcore.tap_hi) v(xcore.tap_lo)

* TRIM AT 27 C
* Highest code whose comparator reads above at 1.000 V after a 20 ms hold.
while bit ge 1
  let trial = code + bit
  alterparam strap = $&trial
  reset
  option temp=27
  tran 10u 21m 0 10u
  meas tran cmp_end find v(cmp) at=21m
  if cmp_end lt 0.5
    let code = trial
  end
  let bit = bit/2
end
alterparam strap = $&code
echo "code = $&code"

foreach t 0 27 70
  reset
  option temp=$t

  * STATIC TRIP
  * Up from 0.94 V at 1 mV/ms after a 60 ms hold; the tap difference at the comparator's edge
  * is the static trip's.
  alter @VSRC[pwl] = [ 0 0 1m 0.90 61m 0.90 261m 1.10 ]
  tran 20u 261m 0 20u
  let d = v(xcore.tap_hi) - v(xcore.tap_lo)
  meas tran static_v find v(vsto) when v(cmp)=0.5 fall=1 td=61m
  meas tran static_d find d when v(cmp)=0.5 fall=1 td=61m

  * FAST RISE
  * From 0 V to 1.3 V at 10 V/ms. The node at which the tap difference reaches the static trip's
  * is the divider's own trip on the ramp, with no comparator delay in it.
  reset
  option temp=$t
  alter @VSRC[pwl] = [ 0 0 0.13m 1.3 1m 1.3 ]
  tran 0.1u 1m 0 0.1u
  let d = v(xcore.tap_hi) - v(xcore.tap_lo)
  let margin = d - static_d
  meas tran fast_v find v(vsto) when margin=0 rise=1
  let late_mv = 1000*(fast_v - static_v)
  echo "temp $t: static_v = $&static_v static_d_mv = $&static_d fast_v = $&fast_v late_mv = $&late_mv"
end
.endc
.end
