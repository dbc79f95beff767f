.subckt trim_array vsto vss pbias sa sb te4 te3 te2 te1 te0 trim_mode

* CODE INVERTERS
* A closed switch has its gate at vss, so the sa switch takes teb and the sb switch takes te.
* The inverters' own thin-oxide gate current is drawn from te and trim_mode, never from sa or sb.
XMIP0 teb0 te0 vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN0 teb0 te0 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage
XMIP1 teb1 te1 vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN1 teb1 te1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage
XMIP2 teb2 te2 vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN2 teb2 te2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage
XMIP3 teb3 te3 vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN3 teb3 te3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage
XMIP4 teb4 te4 vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.5u: low leakage
XMIN4 teb4 te4 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage
XMIPM tmb trim_mode vsto vsto sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XMIP4
XMINM tmb trim_mode vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-down of the inverter above, L 0.5u: low leakage

* UNIT SOURCES
* One P unit is I_N/30, 1/210 of the tail, so a code step moves the pair's offset by
* 4 nUT/210 (0.59 mV), 7.8 to 8.5 mV at the node through the divider's slope of 0.070 to 0.076.
* The gates sit on the reference's static pbias, so a decision never waits on this array.
XU4_1 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ P unit, same device as the reference diode: 17 pA at 243 mV, 7.2 um2
XU4_2 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_3 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_4 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_5 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_6 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_7 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_8 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_9 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_10 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_11 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_12 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_13 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_14 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_15 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU4_16 u4 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU4_1
XU3_1 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ P unit, same L as the reference diode
XU3_2 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_3 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_4 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_5 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_6 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_7 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU3_8 u3 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU3_1
XU2_1 u2 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ P unit, same L as the reference diode
XU2_2 u2 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU2_1
XU2_3 u2 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU2_1
XU2_4 u2 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU2_1
XU1_1 u1 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ P unit, same L as the reference diode
XU1_2 u1 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as XU1_1
XU0_1 u0 pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ P unit, same L as the reference diode
* Half unit: two P units in series carry half a unit in weak inversion.
XUH1 uhm pbias vsto vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ upper of the series pair
XUH2 uh pbias uhm vsto sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ lower of the series pair

* STEERING
* A set bit sends its group to sa, the 1x (diode) side, which raises the trip. The switches are
* thick-oxide PMOS with the source on the group's node, closed with the gate at vss. A thin-oxide
* switch adds its gate current to the side that it feeds (12.6 pA at ff, 70 C against a 36 pA
* unit), and a thick-oxide NMOS passes almost nothing once sa sits at 0.54 V or more.
XSA4 sa teb4 u4 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the diode side when set; 1 um passes 16 units at ss, 0 C, 0.75 V with 0.18 V left on the units
XSB4 sb te4 u4 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the 27x side when clear
XSA3 sa teb3 u3 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSA4
XSB3 sb te3 u3 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSB4
XSA2 sa teb2 u2 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSA4
XSB2 sb te2 u2 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSB4
XSA1 sa teb1 u1 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSA4
XSB1 sb te1 u1 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSB4
XSA0 sa teb0 u0 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSA4
XSB0 sb te0 u0 vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XSB4
* The half unit sits on the diode side in normal mode and on the 27x side in trim mode, so the
* search sees the trip half a step lower and rounds to the nearest code.
XSHA sa trim_mode uh vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closed while trim_mode is low
XSHB sb tmb uh vsto sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closed while trim_mode is high
.ends trim_array
