.subckt trim_array vsto vss pbias sa sb te4 te3 te2 te1 te0 trim_mode

* CODE INVERTERS
* Each bit steers its group with a pair of NMOS switches, so it needs both polarities.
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
* A set bit sends its group to sa, the 1x (diode) side, which raises the trip. At balance sa and
* sb sit within millivolts of each other, so an off switch passes next to nothing.
XSA4 u4 te4 sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the diode side when set
XSB4 u4 teb4 sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the 27x side when clear
XSA3 u3 te3 sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the diode side when set
XSB3 u3 teb3 sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the 27x side when clear
XSA2 u2 te2 sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the diode side when set
XSB2 u2 teb2 sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the 27x side when clear
XSA1 u1 te1 sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the diode side when set
XSB1 u1 teb1 sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the 27x side when clear
XSA0 u0 te0 sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the diode side when set
XSB0 u0 teb0 sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the 27x side when clear
* The half unit sits on the diode side in normal mode and on the 27x side in trim mode, so the
* search sees the trip half a step lower and rounds to the nearest code.
XSHA uh tmb sa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XSB0
XSHB uh trim_mode sb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XSB0
.ends trim_array
