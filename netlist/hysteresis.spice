.subckt hysteresis vsto vss hys en kick nbias

* SWITCH DRIVE
* The switch closes slowly: its gate falls at 2 to 5 nA from a starved pull-down into about 18 fF,
* so the switch takes several microseconds to close. Closed within nanoseconds, it lifted hys by a
* divider step at once, and cmp was kicked back by 80 mV or more, most likely through the
* extracted core's 13 fF from hys to casc and the unequal loads of sa and sb: connect fell again
* after about 1 us, and the run stopped with 'timestep too small' while cmp came round again
* (design notes, timestep stops). It still closes well before the header, whose gate falls over
* 10 to 20 us. It opens fast.
XMIP enb en vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN enb en starve vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch of the starved pull-down
XMST starve nbias vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the Schmitt stage's starve device: 2.8 nA at tt
XCSW enb vss cap_cmim w=3.5u l=3.5u $ about 18 fF with the switch's gate: 6 us for the full swing at tt

* SWITCH
* Shorts the divider's top wide and narrow unit while en is high. The falling trip comes at the
* same stack current as the rising one, so the hysteresis is the two units' Vsg at the trip
* current, 103 to 110 mV over the corners, held by the opposite process shifts of the two kinds. A thin-oxide switch
* (1/0.13 um) leaks 0.9 nA at Vsg = 0 at ff, 70 C, and with it the sign-off run read 46 mV of
* hysteresis at typ and 35 mV at fast. The thick-oxide device leaks 4.5 pA there and is still
* 56 kOhm on at ss, 0 C, 0.9 V.
XMS hys enb vsto vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ against 2 GOhm of the two units at ss, 0 C

* KICK DRIVER
* The en-coupled tap capacitor in the core is driven through two slow inverters, with edges of
* tens of ns, not from connect itself. Driven straight from connect, ngspice stopped with
* 'timestep too small' at several trip events of a sign-off run (core extracted, reported at the
* reference's node pa). The three failing untrimmed decks ran through with this driver; the
* cycle and the code sweep at typ still stopped, so it is no cure.
XMKP1 kickb en vsto vsto sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long: slow edge
XMKN1 kickb en vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long: slow edge
XMKP2 kick kickb vsto vsto sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives about 26 fF
XMKN2 kick kickb vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives about 26 fF

* WIRE LOADS (estimates)
CWE enb vss 2f
CWS starve vss 1f
CWK kickb vss 1f
.ends hysteresis
