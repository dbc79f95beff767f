.subckt divider vsto vss tap_hi tap_lo casc hys en

* STACK
* Three kinds of diode-connected unit share one current, so only their threshold differences
* stay in the trip: the trip is the node voltage at which the tap unit's Vsg equals the pair's
* offset. The wide units' threshold falls and the narrow units' rises from ss to ff, so their
* process shifts cancel, and their temperature slopes cancel the PTAT offset (design notes,
* divider study). About 50 pA at ss, 0 C, 4.9 nA at tt, 27 C and 1.1 V.
XD1 vss vss n1 n1 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ wide unit: 2/0.35 um fingers, the lowest threshold of the three kinds
XD2 n1 n1 n2 n2 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ narrow unit: 0.15/0.13 um fingers, narrow-width threshold well above the wide unit's
XD3 n2 n2 n3 n3 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ as XD1
XD4 n3 n3 n4 n4 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD5 n4 n4 n5 n5 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ as XD1
XD6 n5 n5 n6 n6 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD7 n6 n6 n7 n7 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ as XD1
XD8 n7 n7 tap_lo tap_lo sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD9 tap_lo tap_lo tap_hi tap_hi sg13_lv_pmos w=20.1u l=0.25u ng=134 as=3.468p ad=3.417p ps=66.64u pd=65.66u $ tap unit: 0.15/0.25 um fingers, weak, so it holds the pair's offset at the trip
XD10 tap_hi tap_hi n10 n10 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ wide units and narrow units alternate on both sides of the tap unit
XD11 n10 n10 n11 n11 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD12 n11 n11 casc casc sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ casc: three units above tap_hi, 100 to 130 mV at 0.75 V, loaded only by the cascode buffer's input gate
XD13 casc casc n13 n13 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD14 n13 n13 n14 n14 sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ as XD1
XD15 n14 n14 n15 n15 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ as XD2
XD16 n15 n15 hys hys sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ hys: the switch shorts XD17 and XD18
XD17 hys hys n17 n17 sg13_lv_pmos w=168.3u l=0.13u ng=1122 as=28.66p ad=28.61p ps=550.8u pd=549.8u $ narrow half of the hysteresis section
XD18 n17 n17 vsto vsto sg13_lv_pmos w=268u l=0.35u ng=134 as=46.24p ad=45.56p ps=318.2u pd=313.6u $ wide half of the hysteresis section

* RAMP COMPENSATION
* Top plates to vsto, bottom plates to vss, sized from 100 kHz AC runs of the extracted core with
* the reference at 0.90 V, so that a fast ramp divides as the stack's slope: 0.428 to 0.436 on
* tap_lo and 0.508 to 0.510 on tap_hi, 0.074 to 0.080 between them, against a static slope of
* 0.074 at ss, 0 C, where the capacitors set the division. At ff the stack itself sets it. The
* wiring across the tap unit (98 fF) and across XD8 (514 fF) counts in these sizes. The chord of
* the stack at the trip is above its slope, so a fast rise trips late.
* en couples into tap_hi alone, by 0.9% of that tap's total, which is the slope's rise with the
* top two units shorted: with en high the taps divide a fast fall at 0.086 to 0.090.
XCTL vsto tap_lo cap_cmim w=36.62u l=36.62u $ with the 27x gate on tap_lo
XCBL tap_lo vss cap_cmim w=38.99u l=38.99u $ the rest of tap_lo: 0.43 of the node
XCTH vsto tap_hi cap_cmim w=26.19u l=26.19u $ tap_hi at 0.51 of the node, with 98 fF across the tap unit
XCEH en tap_hi cap_cmim w=3.5u l=3.5u $ 0.9% of the tap_hi total
XCBH tap_hi vss cap_cmim w=24.84u l=24.84u $ the rest of tap_hi
.ends divider
