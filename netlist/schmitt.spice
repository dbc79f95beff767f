.subckt schmitt vsto vss cmp trim_mode gate en above connect nbias

* TRIGGER
* Both trips sit below mid-rail (0.45 V rising and 0.34 V falling at 1.1 V, tt) because cmp is driven by
* about 1 nA. A falling node then turns the header off before cmp reaches mid-rail.
XMP1 pull_mid cmp vsto vsto sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, limits crowbar at the trip
XMP2 trigger cmp pull_mid vsto sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMP1
XMN2 trigger cmp sink_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum L, long NMOS leaks most at ff 70 C
XMN1 sink_mid cmp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMN2
XMPF vss trigger pull_mid vsto sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, L sets about 0.1 V hysteresis

* ABOVE BUFFER
XMP3 trigger_n trigger vsto vsto sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, few fF load
XMN3 trigger_n trigger vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMP4 above trigger_n vsto vsto sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one standard-cell input
XMN4 above trigger_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* TRIM-MODE GATING
XMP5 mode_mid trim_mode vsto vsto sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long series pull-up, loses to either pull-down
XMP6 connect trigger_n mode_mid vsto sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMP5
XMN5 connect trigger_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds connect low at a 0.15 V node
XMN6 connect trim_mode vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMN5

* HEADER GATE AND ENABLE
* connect also drives the hysteresis switch and the en-coupled tap capacitor, so the hysteresis
* lands before the header loads the node. Taken from en, it arrived after the 10 mV dip of the
* rail's first charge, and at ff, 70 C the comparator turned back within 0.6 us and en chattered.
XMP7 gate connect vsto vsto sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the header off in a few ns
XMN7 gate connect starve vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch of the starved pull-down

* SLOW TURN-ON
* XMS pulls the header gate down at 2 to 5 nA, so the header opens over 10 to 20 us. The rail's
* first charge then dips the node slowly, after the hysteresis from connect has reached the
* comparator. With a hard pull-down the dip came within nanoseconds, moved cmp back through the
* Schmitt stage before the hysteresis took effect, and en chattered at ff, 70 C. Until the reference
* has started nothing pulls the gate down, so the header stays off at power-up. Turn-off stays fast.
* One short device keeps the load on nbias near 20 fF, where six N units put 300 fF on it.
XMS starve nbias vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 um2 on nbias, 2.8 nA at tt

* ENABLE
XMP8 en gate vsto vsto sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, low leakage, still charges 1 pF in under 1 us
XMN8 en gate vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds en low while the node rises

* WIRE LOADS
Cw_pull_mid pull_mid vss 1f $ wire estimate
Cw_sink_mid sink_mid vss 1f $ wire estimate
Cw_trigger trigger vss 2f $ wire estimate
Cw_trigger_n trigger_n vss 2f $ wire estimate
Cw_mode_mid mode_mid vss 1f $ wire estimate
Cw_connect connect vss 2f $ wire estimate
Cw_starve starve vss 1f $ wire estimate
.ends
