HANTO cascode buffer: offset, closed-loop response and loop gain at one process corner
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

* CORE IN TRIM MODE AT CODE 16
* The core is written out, so that the test source can sit between the divider and the buffer.
.param node=1.0
VSRC vsto 0 DC {node}
XBIAS vsto 0 nbias pbias bias
XHYS vsto 0 hys en kick nbias hysteresis
XDIV vsto 0 tap_hi tap_lo casc_div hys kick divider
VIN casc_div casc_tap DC 0 AC 1
XCASC vsto 0 casc_tap nbias casc cascode_buffer
XPAIR vsto 0 tap_hi tap_lo casc nbias sa sb cmp pair
XTRIM vsto 0 pbias sa sb te4 te3 te2 te1 te0 trim_mode trim_array
RT4 vsto te4 1k
RT3 te3 0 1k
RT2 te2 0 1k
RT1 te1 0 1k
RT0 te0 0 1k
RMODE vsto trim_mode 1k
REN en 0 1k
CCMP cmp 0 5f

.control
* CONTROL VARIABLES
let offset_mv = 0
let tap_level = 0
let crossing = 0
let margin = 0
let peak_db = 0

foreach level 0.75 1.0
  alterparam node=$level
  reset
  op
  let tap_level = v(casc_tap)
  let offset_mv = 1000*(v(casc) - v(casc_tap))
  echo "node $level casc_tap $&tap_level offset_mv $&offset_mv"

  * LOOP GAIN
  * The output feeds the inverting input directly, so the loop gain is H/(1 - H) for the
  * closed-loop response H from the buffer's input to casc.
  ac dec 50 1 100meg
  let response = v(casc)/v(casc_tap)
  let loop = response/(1 - response)
  let loop_db = db(loop)
  let response_db = db(response)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_at find loop_phase at=$&crossing
  meas ac peak_db max response_db
  let margin = 180 + phase_at
  echo "node $level unity_hz $&crossing phase_margin_deg $&margin closed_loop_peak_db $&peak_db"
end
.endc
.end
