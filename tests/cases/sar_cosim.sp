trim_sar search through d_cosim against a comparator stand-in

.option gmin=1e-15
.param vlogic=1.0

* TESTER
* The node level can be set from the command line (ngspice -D node_level=0.7).
* Rising clock edges come at 1.5 ms to 5.5 ms, and once more at 6.5 ms after done.
vnode node 0 1.0
vclk clk_source 0 pwl(0 0 1.5m 0 1.50001m {vlogic} 2m {vlogic} 2.00001m 0
+ 2.5m 0 2.50001m {vlogic} 3m {vlogic} 3.00001m 0
+ 3.5m 0 3.50001m {vlogic} 4m {vlogic} 4.00001m 0
+ 4.5m 0 4.50001m {vlogic} 5m {vlogic} 5.00001m 0
+ 5.5m 0 5.50001m {vlogic} 6m {vlogic} 6.00001m 0
+ 6.5m 0 6.50001m {vlogic} 7m {vlogic} 7.00001m 0)
vmode mode_source 0 pwl(0 0 0.5m 0 0.50001m {vlogic})
rclk clk_source clk_pin 1k
rmode mode_source trim_mode_pin 1k

* Straps at code 9
* They rise after time zero because d_cosim warns about an impossible delay
* when an output changes on its very first evaluation.
vstrap strap_high 0 pwl(0 0 20u 0 20.01u {vlogic})
rtrim4 0 trim4_pin 1k
rtrim3 strap_high trim3_pin 1k
rtrim2 0 trim2_pin 1k
rtrim1 0 trim1_pin 1k
rtrim0 strap_high trim0_pin 1k

* COMPARATOR STAND-IN
* Trip of the trial code c is 0.75 V + c * 8.3 mV.
btrip trip 0 v = 0.75 + 8.3m * (16*(v(te4) > 0.5) + 8*(v(te3) > 0.5) + 4*(v(te2) > 0.5)
+ + 2*(v(te1) > 0.5) + (v(te0) > 0.5))
babove above_pin 0 v = v(node) > v(trip) ? {vlogic} : 0

* BRIDGES
ain [clk_pin trim_mode_pin above_pin trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin]
+ [clk trim_mode above trim4 trim3 trim2 trim1 trim0] to_logic
.model to_logic adc_bridge(in_low=0.35 in_high=0.65 rise_delay=1n fall_delay=1n)

asar [clk trim_mode above trim4 trim3 trim2 trim1 trim0]
+ [trial4 trial3 trial2 trial1 trial0 found4 found3 found2 found1 found0 searched]
+ search
.model search d_cosim simulation="../../build/logic/trim_sar_cosim.so"

aout [trial4 trial3 trial2 trial1 trial0 found4 found3 found2 found1 found0 searched]
+ [te4 te3 te2 te1 te0 code4 code3 code2 code1 code0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vlogic} t_rise=10n t_fall=10n)

.control
set level = 1.000
if $?node_level
  set level = $node_level
end
alter vnode dc = $level
tran 2u 7.2m 0 10u

let trial = 16*(v(te4) gt 0.5) + 8*(v(te3) gt 0.5) + 4*(v(te2) gt 0.5) + 2*(v(te1) gt 0.5) + (v(te0) gt 0.5)
let result = 16*(v(code4) gt 0.5) + 8*(v(code3) gt 0.5) + 4*(v(code2) gt 0.5) + 2*(v(code1) gt 0.5) + (v(code0) gt 0.5)
let finished = v(done) gt 0.5
meas tran reset_te find trial at=0.4m
meas tran reset_code find result at=0.4m
meas tran reset_done find finished at=0.4m
meas tran found_code find result at=6.2m
meas tran found_te find trial at=6.2m
meas tran found_done find finished at=6.2m
meas tran held_code find result at=7.1m
meas tran held_te find trial at=7.1m
echo RESULT node $level reset_te $&reset_te reset_code $&reset_code reset_done $&reset_done code $&found_code te $&found_te done $&found_done held_code $&held_code held_te $&held_te
.endc

.end
