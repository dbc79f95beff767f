.subckt hysteresis vsto vss hys en

* SWITCH DRIVE
XMIP enb en vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage

* SWITCH
* Shorts the top two of the 20 divider devices while en is high, so the taps see 2/18 in place
* of 2/20 of the node and the falling trip sits 10% below the rising one. Off, it leaks 0.9 nA at
* ff, 70 C, 4% of the 22 nA that the divider carries there, and 15 pA at tt. A thick-oxide
* switch leaked far less, but with it a cycle at ss, 0 C stopped with 'timestep too small'.
XMS hys enb vsto vsto sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tens of kOhm on, against 66 MOhm of two divider devices

* WIRE LOADS (estimates)
CWE enb vss 2f
.ends hysteresis
