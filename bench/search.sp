HANTO production trim search through d_cosim, then the rising trip at the result and its neighbours
.include @HEADER@
.include @NETLIST@
@BLOCKS@
* The default chgtol of 1e-14 C exceeds the charge on most nodes of this circuit, which left their
* truncation error unchecked: trips moved by up to 3 mV with the step limit, and Schmitt transitions
* stopped with 'timestep too small'.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-18 method=gear reltol=1e-4 itl4=100

* STORAGE NODE
* Rises to node_start in 1 ms, holds, then ramps by node_span over ramp_time.
.param node_start={vtest} node_span=0 ramp_time=1m
VSRC src 0 PWL(0 0 @RISE@ {node_start} @RAMP_START@ {node_start} {@RAMP_START@+ramp_time} {node_start+node_span})
RSRC src vsto 100
CSTO vsto 0 100n

* MACRO
XDUT vsto 0 vrail en above trim_mode te4 te3 te2 te1 te0 hanto_analog

* RAIL LOAD
RRAIL vrail 0 100k
CRAIL vrail 0 1n

* TESTER
* trim_mode and clk are driven at vtest, the node level while they move. The straps follow the node.
.param strap=0 mode_level=1 clock_level=1
VMODE mode_source 0 PWL(0 0 @MODE_TIME@ 0 {@MODE_TIME@+10n} {mode_level*vtest})
RMODE mode_source trim_mode 1k
VCLK clock_source 0 PWL(@CLOCK_PWL@)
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
* The SAR runs in Verilator. Its trim outputs are scaled to the node, as cells powered from vsto would be.
ain [clk trim_mode above trim4 trim3 trim2 trim1 trim0]
+ [clk_d trim_mode_d above_d trim4_d trim3_d trim2_d trim1_d trim0_d] to_logic
.model to_logic adc_bridge(in_low=0.35 in_high=0.65 rise_delay=1n fall_delay=1n)
asar [clk_d trim_mode_d above_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [te4_d te3_d te2_d te1_d te0_d code4_d code3_d code2_d code1_d code0_d done_d] trim_sar
.model trim_sar d_cosim simulation="@COSIM@"
aout [te4_d te3_d te2_d te1_d te0_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [te4_unit te3_unit te2_unit te1_unit te0_unit code4 code3 code2 code1 code0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
BTE4 te4 0 v = v(vsto)*v(te4_unit)
BTE3 te3 0 v = v(vsto)*v(te3_unit)
BTE2 te2 0 v = v(vsto)*v(te2_unit)
BTE1 te1 0 v = v(vsto)*v(te1_unit)
BTE0 te0 0 v = v(vsto)*v(te0_unit)

* WIRE LOADS (estimates, logic to analog)
CWA above 0 5f
CWT4 te4 0 5f
CWT3 te3 0 5f
CWT2 te2 0 5f
CWT1 te1 0 5f
CWT0 te0 0 5f

.control
set num_threads=1

* STATE
let held = @HELD@
let target = @TARGET@
let search_temp = @SEARCH_TEMP@
let row_temp = @ROW_TEMP@
let read_temp = search_temp
let search_code = -1
let search_done = -1
let entry_high = -1
let read_code = 0
let expect = target
let coarse = 0
let located = 0
let below = @FINE_BELOW@
let span = @FINE_SPAN@
let trip_now = -1
let first_trip = -1
let direction = 0
let index = 0
let attempt = 0
let start = 0
let window = 0
let ramp = 0
let stop = 0
let stop_before = 0
let tap_settled = 0
let tap_drift = 0
let low_start = 0
let high_end = 0

save v(vsto) v(en) v(above) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(te4) v(te3) v(te2) v(te1) v(te0) v(xdut.xcore.tap_hi) v(xdut.xcore.tap_lo)

* SEARCH
option temp=$&search_temp
tran @STEP@ @SEARCH_STOP@
meas tran search_end find time at=@SEARCH_END@
meas tran entry_en find v(en) at=@ENTRY_TIME@
meas tran entry_node find v(vsto) at=@ENTRY_TIME@
meas tran bit4 find v(code4) at=@SEARCH_END@
meas tran bit3 find v(code3) at=@SEARCH_END@
meas tran bit2 find v(code2) at=@SEARCH_END@
meas tran bit1 find v(code1) at=@SEARCH_END@
meas tran bit0 find v(code0) at=@SEARCH_END@
meas tran done_end find v(done) at=@SEARCH_END@
meas tran done_early find v(done) at=@LAST_EDGE_BEFORE@
meas tran hi_settling find v(xdut.xcore.tap_hi) at=@SETTLE_FROM@
meas tran lo_settling find v(xdut.xcore.tap_lo) at=@SETTLE_FROM@
meas tran hi_first find v(xdut.xcore.tap_hi) at=@FIRST_EDGE_BEFORE@
meas tran lo_first find v(xdut.xcore.tap_lo) at=@FIRST_EDGE_BEFORE@
let search_code = 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let search_done = (done_end gt 0.5) & (done_early lt 0.5)
let entry_high = entry_en gt 0.5*entry_node
let tap_settled = hi_first - lo_first
let tap_drift = tap_settled - (hi_settling - lo_settling)
echo "search code $&search_code done $&search_done entry $&entry_high tap $&tap_settled drift $&tap_drift end $&search_end"

* DECISIONS
* Trial code and above just before each rising clock edge, for the log.
@DECISION_MEASURES@

* TRIP READS
* The first read is at the search result. In normal mode the next codes step towards the target
* until the rising trips bracket it. In held mode the second read repeats the first code at the
* row's temperature, located first by a fast ramp because the trip has drifted. A slow ramp that
* misses the trip is followed by a fast one, and once located, a miss moves the slow ramp by most
* of its span.
let read_code = search_code
while index lt @MAX_READS@
  let trip_now = -1
  let attempt = 0
  let located = 0
  while attempt lt @MAX_ATTEMPTS@
    let attempt = attempt + 1
    if coarse eq 1
      let start = @COARSE_START@
      let window = @COARSE_SPAN@
      let ramp = @COARSE_RAMP@
    else
      let start = expect - below
      let window = span
      let ramp = window/@FINE_RATE@
    end
    let stop = @RAMP_START@ + ramp
    alterparam strap=$&read_code
    alterparam mode_level=0
    alterparam clock_level=0
    alterparam node_start=$&start
    alterparam node_span=$&window
    alterparam ramp_time=$&ramp
    reset
    option temp=$&read_temp
    tran @STEP@ $&stop
    let reached = time[length(time) - 1]
    * An attempt that stops with 'timestep too small' is run once more with the step limited, and
    * the log marks it so that the bench can match the rerun to the failure.
    if reached lt stop - 1u
      echo "attempt aborted code $&read_code at $&reached"
      reset
      option temp=$&read_temp
      tran @STEP@ $&stop 0 @RERUN_STEP@
      let reached = time[length(time) - 1]
      if reached lt stop - 1u
        echo "rerun aborted code $&read_code at $&reached"
        break
      end
    end
    let stop_before = stop - 1u
    meas tran read_end find time at=$&stop_before
    let en_excess = v(en) - 0.5*v(vsto)
    meas tran excess_start find en_excess at=@RAMP_START@
    meas tran excess_end find en_excess at=$&stop_before
    let low_start = excess_start lt 0
    let high_end = excess_end gt 0
    echo "attempt code $&read_code coarse $&coarse start $&start span $&window low_start $&low_start high_end $&high_end end $&read_end"
    if low_start & high_end
      meas tran crossing find v(vsto) when en_excess=0 rise=1 from=@RAMP_START@
      if coarse eq 1
        * The fast ramp reads late, by tens of mV at ss and 0 C where the taps lag the node,
        * so the slow ramp starts well below it.
        let expect = crossing
        let below = @LOCATED_BELOW@
        let span = @LOCATED_SPAN@
        let coarse = 0
        let located = 1
      else
        let trip_now = crossing
        break
      end
    else
      if coarse eq 1
        break
      end
      if located eq 0
        let coarse = 1
      else
        if low_start
          let expect = expect + 0.8*span
        else
          let expect = expect - 0.8*span
        end
      end
    end
  end
  if trip_now lt 0
    echo "read failed code $&read_code temp $&read_temp"
    break
  end
  echo "read code $&read_code trip $&trip_now temp $&read_temp"

  if held eq 1
    if index eq 0
      let read_temp = row_temp
      let coarse = 1
    else
      break
    end
  else
    if index eq 0
      let first_trip = trip_now
      let direction = 1 - 2*(trip_now ge target)
    else
      if (trip_now ge target) ne (first_trip ge target)
        break
      end
    end
    let read_code = read_code + direction
    if (read_code lt 0) | (read_code gt 31)
      echo "sweep left the code range"
      break
    end
    let expect = trip_now + direction*@STEP_GUESS@
    let below = @FINE_BELOW@
    let span = @FINE_SPAN@
  end
  let index = index + 1
end
echo "reads finished"
.endc

.end
