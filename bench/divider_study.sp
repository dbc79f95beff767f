HANTO divider study: code-16 rising trip over temperature at one process corner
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

* DIVIDER UNDER STUDY
* The divider of netlist/divider.spice: 18 units of three kinds, the tap unit alone between the
* taps. N and k are printed from the two echo lines below and must be edited with the divider.
* XD1 is the bottom unit and XD9 the tap unit.

* NODE
VSRC src 0 DC 0 PWL(0 0 10m 0.94 70m 0.94 130m 1.06 190m 0.94)
RSRC src vsto 100
CSTO vsto 0 100n

* CORE AT CODE 16
* en and trim_mode are held low and te4 follows the node, as straps would.
XBIAS vsto 0 nbias pbias bias
XHYS vsto 0 hys en kick nbias hysteresis
XCORE vsto 0 nbias pbias hys kick cmp trim_mode te4 te3 te2 te1 te0 core
RT4 vsto te4 1k
RT3 te3 0 1k
RT2 te2 0 1k
RT1 te1 0 1k
RT0 te0 0 1k
REN en 0 1k
RMODE trim_mode 0 1k
CCMP cmp 0 5f $ wire to the Schmitt stage

.control
save v(vsto) v(cmp) v(xcore.tap_hi) v(xcore.tap_lo) v(xcore.casc)
+ @n.xcore.xdiv.xd1.nsg13_lv_pmos[ids] @n.xcore.xdiv.xd9.nsg13_lv_pmos[ids]
let failures = 0

foreach t 0 27 70
  option temp=$t

  * CURRENT AND HEADROOM
  * A DC sweep, away from the comparator's switching level. Near that level at ss, 0 C a DC
  * solution can come back with stack currents that disagree by orders of magnitude, so no trip
  * is taken from DC.
  if $t = 27
    dc VSRC 0.7 1.2 5m
    let i_bottom = 0
    let i_tap = 0
    let casc_v = 0
    let tap_hi_v = 0
    meas dc i_bottom find @n.xcore.xdiv.xd1.nsg13_lv_pmos[ids] when v(vsto)=1.1
    meas dc i_tap find @n.xcore.xdiv.xd9.nsg13_lv_pmos[ids] when v(vsto)=1.1
    meas dc casc_v find v(xcore.casc) when v(vsto)=0.75
    meas dc tap_hi_v find v(xcore.tap_hi) when v(vsto)=0.75
    if (i_bottom <= 0) | (abs(i_bottom - i_tap) > 0.02*i_bottom)
      let failures = failures + 1
    end
    let current_na = 1e9*i_bottom
    let casc_mv = 1000*(casc_v - tap_hi_v)
    set current_na = "$&current_na"
    set casc_mv = "$&casc_mv"
  end

  * LOCATE
  * A quick triangle at 20 mV/ms, up and down, after the node has come up from zero.
  alter @VSRC[pwl] = [ 0 0 5m 0.6 15m 0.6 50m 1.3 85m 0.6 ]
  tran 0.1m 85m
  let margin = v(cmp) - 0.5*v(vsto)
  let rough_up = 0
  let rough_down = 0
  meas tran rough_up find v(vsto) when margin=0 fall=1 td=15m
  meas tran rough_down find v(vsto) when margin=0 rise=1 td=50m
  if (rough_up = 0) | (rough_down = 0)
    let failures = failures + 1
    let estimate = 1.0
  else
    let estimate = (rough_up + rough_down)/2
  end

  * READ
  * The node rises from zero and settles, so the run does not start from an operating point near
  * the switching level. Then a triangle at 2 mV/ms passes the trip. The taps lag by about the same
  * amount up and down, so the mean of the two crossings is the static trip.
  let low = estimate - 0.06
  let high = estimate + 0.06
  alter @VSRC[pwl] = [ 0 0 10m $&low 70m $&low 130m $&high 190m $&low ]
  tran 0.1m 190m
  let margin = v(cmp) - 0.5*v(vsto)
  let tapdiff = v(xcore.tap_hi) - v(xcore.tap_lo)
  let up = 0
  let down = 0
  let offset_up = 0
  let offset_down = 0
  let i_start = 0
  let i_start_tap = 0
  meas tran up find v(vsto) when margin=0 fall=1 td=70m
  meas tran down find v(vsto) when margin=0 rise=1 td=70m
  meas tran offset_up find tapdiff when margin=0 fall=1 td=70m
  meas tran offset_down find tapdiff when margin=0 rise=1 td=70m
  meas tran i_start find @n.xcore.xdiv.xd1.nsg13_lv_pmos[ids] at=69m
  meas tran i_start_tap find @n.xcore.xdiv.xd9.nsg13_lv_pmos[ids] at=69m
  if (up = 0) | (down = 0) | (i_start <= 0)
    let failures = failures + 1
  else
    * Junction and gate leakage make a few percent at ss, 0 C. A stuck start is far larger.
    if abs(i_start - i_start_tap) > 0.2*i_start
      let failures = failures + 1
    end
  end
  let trip = (up + down)/2
  let offset = (offset_up + offset_down)/2
  let lag = 1000*(up - down)/2
  set trip_{$t} = "$&trip"
  set offset_{$t} = "$&offset"
  set lag_{$t} = "$&lag"
end

* REPORT
* The drift is judged against what an unmodified stack would show at the same 27 C trip,
* which scales with the pair's own offset read at each temperature.
let trip0 = $trip_0
let trip27 = $trip_27
let trip70 = $trip_70
let drift_mv = 1000*(trip70 - trip0)
let uncompensated_mv = 1000*trip27*($offset_70 - $offset_0)/$offset_27
let cancelled_pct = 100*(1 - drift_mv/uncompensated_mv)
let offset_mv = 1000*$offset_27
echo "N = 18"
echo "k = 1"
echo "trip_0c_v = $&trip0"
echo "trip_27c_v = $&trip27"
echo "trip_70c_v = $&trip70"
echo "drift_mv = $&drift_mv"
echo "uncompensated_drift_mv = $&uncompensated_mv"
echo "drift_cancelled_pct = $&cancelled_pct"
echo "divider_current_na = $current_na"
echo "casc_above_tap_hi_mv = $casc_mv"
echo "offset_27c_mv = $&offset_mv"
echo "read_lag_mv = $lag_0 $lag_27 $lag_70"
echo "failures = $&failures"
.endc
.end
