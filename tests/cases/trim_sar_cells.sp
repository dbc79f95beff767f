trim_sar kit cells at transistor level, typical, 27 C

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/trim_sar.spice
.temp 27
.option gmin=1e-15 method=gear reltol=1e-4

.param vsup=1.0
.param search_start=0.5m
.param clock_start=1m
.param reset_again=6.6m

* SUPPLY
vsup vsto 0 {vsup}

* TESTER
* Rising clock edges every 1 ms from clock_start, the sixth one after done.
vclk clk_source 0 pulse(0 {vsup} {clock_start} 10n 10n 0.5m 1m)
vmode mode_source 0 pwl(0 0 {search_start} 0 {search_start+10n} {vsup}
+ {reset_again} {vsup} {reset_again+10n} 0)
* Comparator answers 1, 0, 1, 1, 0 for the five decisions, then 1.
.param lead=0.25m
vabove above_source 0 pwl(0 0
+ {clock_start-lead} 0 {clock_start-lead+10n} {vsup}
+ {clock_start+1m-lead} {vsup} {clock_start+1m-lead+10n} 0
+ {clock_start+2m-lead} 0 {clock_start+2m-lead+10n} {vsup}
+ {clock_start+4m-lead} {vsup} {clock_start+4m-lead+10n} 0
+ {clock_start+5m-lead} 0 {clock_start+5m-lead+10n} {vsup})
rclk clk_source clk 1k
rmode mode_source trim_mode 1k
rabove above_source above 1k

* Straps at code 9
rtrim4 0 trim4 1k
rtrim3 vsto trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 vsto trim0 1k

* DEVICE UNDER TEST
xsar vsto 0 clk trim_mode above trim4 trim3 trim2 trim1 trim0 te4 te3 te2 te1 te0
+ code4 code3 code2 code1 code0 done trim_sar

* LOADS
* About 10 fF on every output, for the trim switches and the tester pins.
xload_te4 te4 0 cap_cmim w=2.6u l=2.6u
xload_te3 te3 0 cap_cmim w=2.6u l=2.6u
xload_te2 te2 0 cap_cmim w=2.6u l=2.6u
xload_te1 te1 0 cap_cmim w=2.6u l=2.6u
xload_te0 te0 0 cap_cmim w=2.6u l=2.6u
xload_code4 code4 0 cap_cmim w=2.6u l=2.6u
xload_code3 code3 0 cap_cmim w=2.6u l=2.6u
xload_code2 code2 0 cap_cmim w=2.6u l=2.6u
xload_code1 code1 0 cap_cmim w=2.6u l=2.6u
xload_code0 code0 0 cap_cmim w=2.6u l=2.6u
xload_done done 0 cap_cmim w=2.6u l=2.6u

.control
save v(te4) v(te3) v(te2) v(te1) v(te0) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) i(vsup)

* SEARCH AT 1.0 V
tran 1u 7.2m 0 5u
let half = 0.5
let trial = 16*(v(te4) gt half) + 8*(v(te3) gt half) + 4*(v(te2) gt half) + 2*(v(te1) gt half) + (v(te0) gt half)
let result = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let finished = v(done) gt half

* Smallest distance of any output from mid-supply
let margin = abs(v(done) - half)
foreach node te4 te3 te2 te1 te0 code4 code3 code2 code1 code0
  let distance = abs(v($node) - half)
  let margin = (distance lt margin) * distance + (distance ge margin) * margin
end

foreach moment 0.4m 0.9m 1.3m 2.3m 3.3m 4.3m 5.3m 6.3m 7.1m
  let sample_te = -1
  let sample_code = -1
  let sample_done = -1
  let sample_margin = -1
  meas tran sample_te find trial at=$moment
  meas tran sample_code find result at=$moment
  meas tran sample_done find finished at=$moment
  meas tran sample_margin find margin at=$moment
  echo SAMPLE $moment te $&sample_te code $&sample_code done $&sample_done margin $&sample_margin
end

* IDLE CURRENT AT 1.1 V
* trim_mode, clk and above stay low for the whole run.
alterparam vsup=1.1
alterparam search_start=10
alterparam clock_start=10
alterparam reset_again=20
reset
tran 1u 3m 0 10u
let supply_na = -1
meas tran supply_current avg i(vsup) from=2m to=3m
let supply_na = -supply_current * 1e9
meas tran supply_early avg i(vsup) from=1m to=1.5m
let early_na = -supply_early * 1e9
echo IDLE supply_na $&supply_na early_na $&early_na
.endc

.end
