Header switch, on-resistance, off-leakage and gate current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.option gmin=1e-15 method=gear reltol=1e-4
.include ../netlist/header.spice

* NODE
* 0.95 V with the header on, 1.2 V with it off, then 1.1 V on again
Vsrc source 0 PWL(0 0.95 0.3m 0.95 0.31m 1.2 1.5m 1.2 1.51m 1.1)
Rsrc source vsto 100
Csto vsto 0 100n

* GATE
Vgate gate_source 0 PWL(0 0 0.3m 0 0.30001m 1.2 1.5m 1.2 1.50001m 0)
Rgate gate_source gate_drive 1k
Vgate_meter gate_drive gate 0

* RAIL
* The sink brings the header current to 100 uA with the 100 kOhm load.
Vdrain_meter vrail_pin vrail 0
Xheader vsto vrail_pin gate header
Rrail vrail 0 100k
Crail vrail 0 1n
Iload vrail 0 PWL(0 90.5u 0.3m 90.5u 0.30001m 0)

.control
save v(vsto) v(vrail) i(Vdrain_meter) i(Vgate_meter)
tran 0.5u 2m
let drop_v = v(vsto) - v(vrail)
meas tran drop avg drop_v from=0.25m to=0.3m
meas tran current_on avg i(Vdrain_meter) from=0.25m to=0.3m
meas tran current_off avg i(Vdrain_meter) from=1.4m to=1.5m
meas tran gate_current avg i(Vgate_meter) from=1.9m to=2m
let ron_ohm = drop/current_on
let drop_mv = 1e3*ron_ohm*100u
let off_leak_na = 1e9*current_off
let gate_leak_na = -1e9*gate_current
print ron_ohm drop_mv off_leak_na gate_leak_na
.endc
.end
