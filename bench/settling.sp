HANTO tap settling after power-up and after the tester raises trim_mode, one process corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option gmin=1e-15 abstol=1e-15 chgtol=1e-18 method=gear reltol=1e-4 itl4=100

* BLOCKS
.include ../netlist/divider.spice
.include ../netlist/bias.spice
.include ../netlist/pair.spice
.include ../netlist/cascode_buffer.spice
.include ../netlist/trim_array.spice
.include ../netlist/hysteresis.spice
.include ../netlist/schmitt.spice
.include ../netlist/header.spice

* MACRO
* The core and hanto_analog are written out here, so that a strap can be coupled onto casc.
XBIAS vsto 0 nbias pbias bias
XHYS vsto 0 hys connect kick nbias hysteresis
XDIV vsto 0 tap_hi tap_lo casc_tap hys kick divider
XCASC vsto 0 casc_tap nbias casc cascode_buffer
XPAIR vsto 0 tap_hi tap_lo casc nbias sa sb cmp pair
XTRIM vsto 0 pbias sa sb te4 te3 te2 te1 te0 trim_mode trim_array
XOUT vsto 0 cmp trim_mode gate en above connect nbias schmitt
XHDR vsto vrail gate header
CWN nbias 0 6f
CWP pbias 0 10f
CWC cmp 0 5f
CWG gate 0 20f
CWE en 0 10f
CWK connect 0 5f
CWQ kick 0 3f

* STRAP COUPLING
* te0 onto casc, 0.6 fF as in an earlier drawn core, where a te0 edge stepped the tap difference.
.param kick_cap=1e-18
CKICK te0 casc {kick_cap}

* NODE AND RAIL
.param vtest=1.0
VSRC src 0 PWL(0 0 1m {vtest})
RSRC src vsto 100
CSTO vsto 0 100n
RRAIL vrail 0 100k
CRAIL vrail 0 1n

* TESTER
* trim_mode rises 20 ms after the node reaches vtest. The clock's first rising edge comes 250 ms
* later, long after the taps have settled, and the next four follow at 20 ms.
.param strap=0 mode_level=1 clock_level=1
VMODE mode_source 0 PWL(0 0 21m 0 21.00001m {mode_level*vtest})
RMODE mode_source trim_mode 1k
VCLK clock_source 0 PWL(0 0 271m 0 271.00001m {clock_level*vtest} 281m {clock_level*vtest} 281.00001m 0
+ 291m 0 291.00001m {clock_level*vtest} 301m {clock_level*vtest} 301.00001m 0
+ 311m 0 311.00001m {clock_level*vtest} 321m {clock_level*vtest} 321.00001m 0
+ 331m 0 331.00001m {clock_level*vtest} 341m {clock_level*vtest} 341.00001m 0
+ 351m 0 351.00001m {clock_level*vtest} 361m {clock_level*vtest} 361.00001m 0)
RCLK clock_source clk 1k
ES4 s4 0 vsto 0 {floor(strap/16)}
ES3 s3 0 vsto 0 {floor(strap/8)-2*floor(strap/16)}
ES2 s2 0 vsto 0 {floor(strap/4)-2*floor(strap/8)}
ES1 s1 0 vsto 0 {floor(strap/2)-2*floor(strap/4)}
ES0 s0 0 vsto 0 {strap-2*floor(strap/2)}
RS4 s4 trim4 1k
RS3 s3 trim3 1k
RS2 s2 trim2 1k
RS1 s1 trim1 1k
RS0 s0 trim0 1k

* TRIM LOGIC
ain [clk trim_mode above trim4 trim3 trim2 trim1 trim0]
+ [clk_d trim_mode_d above_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_logic
.model to_logic adc_bridge(in_low=0.35 in_high=0.65 rise_delay=1n fall_delay=1n)
asar [clk_d trim_mode_d above_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [te4_d te3_d te2_d te1_d te0_d code4_d code3_d code2_d code1_d code0_d done_d] trim_sar
.model trim_sar d_cosim simulation="../build/logic/trim_sar_cosim.so"
aout [te4_d te3_d te2_d te1_d te0_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [te4_unit te3_unit te2_unit te1_unit te0_unit code4 code3 code2 code1 code0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
BTE4 te4 0 v = v(vsto)*v(te4_unit)
BTE3 te3 0 v = v(vsto)*v(te3_unit)
BTE2 te2 0 v = v(vsto)*v(te2_unit)
BTE1 te1 0 v = v(vsto)*v(te1_unit)
BTE0 te0 0 v = v(vsto)*v(te0_unit)
CWA above 0 5f
CWT4 te4 0 5f
CWT3 te3 0 5f
CWT2 te2 0 5f
CWT1 te1 0 5f
CWT0 te0 0 5f

.control
* CONTROL VARIABLES
* Made before the first analysis, so that they outlive each transient's own plot.
let final = 0
let drift = 0
let settle = 0
let slow_time = 0
let fast_time = 0
let tau = 0
let peak = 0
let edge = 0
let index = 0
let decision = 0
let low_side = 0
let high_side = 0
let after_1ms = 0
let after_5ms = 0
let before_next = 0
let code = 0
let run = 0

save v(vsto) v(tap_hi) v(tap_lo) v(above) v(trim_mode) v(code4) v(code3) v(code2) v(code1) v(code0)

* POWER-UP
* Code 31 in normal mode, so the node stays below the trip and en low, as in a trip read's hold.
* The time constant is read from the last fall of the error from 0.4 to 0.1 mV.
alterparam strap=31
alterparam mode_level=0
alterparam clock_level=0
reset
tran 50u 151m
let difference = v(tap_hi) - v(tap_lo)
meas tran final find difference at=150m
meas tran drift_from find difference at=100m
let drift = final - drift_from
let deviation = abs(difference - final)
meas tran slow_time when deviation=4e-4 fall=last
meas tran fast_time when deviation=1e-4 fall=last
let settle = fast_time - 1m
let tau = (fast_time - slow_time)/ln(4)
echo "powerup final $&final drift_50ms $&drift settle_0.1mV $&settle tau $&tau"

* TRIM-MODE ENTRY
* Ties at code 0 put the trip near 0.87 V, so en is high at vtest until trim_mode releases the
* hysteresis, and the SAR's first trial (code 16) steps te4 at the same moment. The final value is
* the one just before the first clock edge. The search then runs on a 20 ms clock, and for each
* decision the bench prints when above last crossed half the node before the next edge (0 where
* it did not move) and how far the tap difference was from its final value 1 ms and 5 ms after
* the edge and just before the next one.
foreach cap 1e-18 0.6e-15
  let run = run + 1
  alterparam strap=0
  alterparam mode_level=1
  alterparam clock_level=1
  alterparam kick_cap=$cap
  reset
  tran 50u 371m
  let difference = v(tap_hi) - v(tap_lo)
  meas tran final find difference at=270.9m
  meas tran drift_from find difference at=220.9m
  let drift = final - drift_from
  let deviation = abs(difference - final)
  if run eq 1
    meas tran slow_time when deviation=4e-4 fall=last to=270.9m
    meas tran fast_time when deviation=1e-4 fall=last to=270.9m
    let settle = fast_time - 21m
    let tau = (fast_time - slow_time)/ln(4)
    echo "entry final $&final drift_50ms $&drift settle_0.1mV $&settle tau $&tau"
  end
  let signed = difference - final
  meas tran peak max deviation from=271m to=370.9m
  let above_excess = v(above) - 0.5*v(vsto)
  let index = 0
  while index lt 5
    let edge = 271m + 20m*index
    let to_time = edge + 19.9m
    meas tran low_side min above_excess from=$&edge to=$&to_time
    meas tran high_side max above_excess from=$&edge to=$&to_time
    let decision = 0
    if (low_side lt 0) and (high_side gt 0)
      meas tran decision when above_excess=0 cross=last from=$&edge to=$&to_time
      let decision = decision - edge
    end
    let at_time = edge + 1m
    meas tran after_1ms find signed at=$&at_time
    let at_time = edge + 5m
    meas tran after_5ms find signed at=$&at_time
    meas tran before_next find signed at=$&to_time
    echo "edge $&index decision $&decision after_1ms $&after_1ms after_5ms $&after_5ms before_next $&before_next"
    let index = index + 1
  end
  meas tran bit4 find v(code4) at=370.9m
  meas tran bit3 find v(code3) at=370.9m
  meas tran bit2 find v(code2) at=370.9m
  meas tran bit1 find v(code1) at=370.9m
  meas tran bit0 find v(code0) at=370.9m
  let code = 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
  echo "search coupling $cap code $&code final $&final drift_50ms $&drift peak_after_edges $&peak"
end
.endc
.end
