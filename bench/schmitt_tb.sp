Schmitt stage and header gate driver, static current, gate delay, edges and power-up
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.option gmin=1e-15 method=gear reltol=1e-4
.include ../netlist/schmitt.spice
.include ../netlist/header.spice

* NODE
Vsrc source 0 PWL(0 1.1 1.0m 1.1 1.1m 0.9)
Rsrc source vsto 100
Csto vsto 0 100n

* COMPARATOR OUTPUT STAND-IN
* A current-starved inverter with about 1 nA each way, so cmp moves as slowly as the real second stage.
Rpbias pbias 0 500meg
XMPB pbias pbias vsto vsto sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 1 nA at 1.1 V
XMPL pstarve pbias vsto vsto sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of XMPB
XMPS cmp ctl pstarve vsto sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch
XMNS cmp ctl nstarve 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch
XMNL nstarve nbias 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of XMNB
XMNB nbias nbias 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum L, long NMOS leaks nA at ff 70 C
Rnbias vsto nbias 500meg
Cw_cmp cmp 0 3f $ wire estimate

* STIMULUS
* ctl high means the node is above the trip. The last two ramps move cmp slowly through the trigger.
Vctl ctl_source 0 PWL(0 0 0.4m 0 0.40001m 1.1 0.8m 1.1 0.80001m 0 1.2m 0 1.20001m 0.9 1.4m 0.9 1.40001m 0
+ 1.6m 0 2.6m 0.9 3.6m 0)
Rctl ctl_source ctl 1k
Vtrim trim_source 0 PWL(0 0 0.2m 0 0.20001m 1.1 0.6m 1.1 0.60001m 0)
Rtrim trim_source trim_mode 1k

* DUT AND LOADS
Vmeter vsto supply 0
Xschmitt supply 0 cmp trim_mode gate en above schmitt
Xheader vsto vrail gate header
Rrail vrail 0 100k
Crail vrail 0 1n
Cen en 0 1p
Cswitch en 0 10f
Cabove above 0 5f

.control
save v(vsto) v(cmp) v(gate) v(en) v(above) v(vrail) i(Vmeter)
tran 0.2u 3.6m

* STATIC CURRENT AT 1.1 V
meas tran iq_below avg i(Vmeter) from=0.15m to=0.2m
meas tran iq_below_trim avg i(Vmeter) from=0.35m to=0.4m
meas tran iq_above_trim avg i(Vmeter) from=0.55m to=0.6m
meas tran iq_above avg i(Vmeter) from=0.75m to=0.8m
meas tran gate_trim find v(gate) at=0.58m
meas tran en_trim find v(en) at=0.58m
meas tran above_trim find v(above) at=0.58m
let iq_worst = max(max(abs(iq_below), abs(iq_below_trim)), max(abs(iq_above_trim), abs(iq_above)))
let iq_worst_na = 1e9*iq_worst

* GATE DELAY AT 0.9 V
* The trigger trips below mid-rail, so delay_mid_us is negative when the gate is up before cmp reaches mid-rail.
meas tran t_low when v(cmp)=0.09 rise=1 from=1.4m
meas tran t_mid when v(cmp)=0.45 rise=1 from=1.4m
let gate_margin = v(gate) - v(vsto)
meas tran t_gate when gate_margin=-0.1 rise=1 from=1.4m
let delay_mid_us = 1e6*(t_gate - t_mid)
let delay_low_us = 1e6*(t_gate - t_low)

* EDGES OVER THE WHOLE RUN, 6 EXPECTED ON EACH
let n = length(time)
let level = v(gate) gt 0.5*v(vsto)
let gate_edges = mean(abs(level[1,n-1] - level[0,n-2]))*(n-1)
let level = v(en) gt 0.5*v(vsto)
let en_edges = mean(abs(level[1,n-1] - level[0,n-2]))*(n-1)
let level = v(above) gt 0.5*v(vsto)
let above_edges = mean(abs(level[1,n-1] - level[0,n-2]))*(n-1)
print iq_worst_na delay_mid_us delay_low_us gate_edges en_edges above_edges

* POWER-UP AT 10 V/ms AND 0.1 V/ms
alter @Vctl[pwl] = [ 0 0 1 0 ]
alter @Vtrim[pwl] = [ 0 0 1 0 ]
alter @Vsrc[pwl] = [ 0 0 90u 0.9 0.3m 0.9 ]
tran 0.1u 0.3m
meas tran en_max_fast max v(en)
meas tran rail_max_fast max v(vrail)
let rail_mv_fast = 1e3*rail_max_fast
print en_max_fast rail_mv_fast
alter @Vsrc[pwl] = [ 0 0 9m 0.9 10m 0.9 ]
tran 5u 10m
meas tran en_max_slow max v(en)
meas tran rail_max_slow max v(vrail)
let rail_mv_slow = 1e3*rail_max_slow
print en_max_slow rail_mv_slow
.endc
.end
