.subckt divider vsto vss tap_hi tap_lo casc hys en

* STACK
XD1 vss vss n1 n1 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ W/L 144: about 1.5 nA at 1.0 V, typical
XD2 n1 n1 n2 n2 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ each body on its own source, so all 20 drop the same
XD3 n2 n2 n3 n3 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ L 0.5u: 36 um2, 0.37 mV sigma
XD4 n3 n3 n4 n4 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD5 n4 n4 n5 n5 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD6 n5 n5 n6 n6 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD7 n6 n6 n7 n7 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD8 n7 n7 n8 n8 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD9 n8 n8 tap_lo tap_lo sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD3
XD10 tap_lo tap_lo n10 n10 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ taps span two of 20 devices (gain 1/10)
XD11 n10 n10 tap_hi tap_hi sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD10
XD12 tap_hi tap_hi n12 n12 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD10
XD13 n12 n12 casc casc sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ top of this device feeds the pair's cascode gates
XD14 casc casc n14 n14 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD13
XD15 n14 n14 n15 n15 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD13
XD16 n15 n15 n16 n16 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD13
XD17 n16 n16 n17 n17 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD13
XD18 n17 n17 hys hys sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ same as XD13
XD19 hys hys n19 n19 sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ shorted by the hysteresis switch while en is high
XD20 n19 n19 vsto vsto sg13_lv_pmos w=72u l=0.5u ng=2 as=13.7p ad=24.5p ps=72.8u pd=145.4u $ shorted by the hysteresis switch while en is high

* RAMP COMPENSATION
* Each tap divides a fast ramp in the stack's ratio: top plate to vsto, bottom plates to vss.
* Sizes count the tap's own load, read from 100 kHz AC runs of the core with the reference (0.95 V):
* about 340 fF on tap_lo (mostly the 27x gate) and 50 fF on tap_hi in the schematic, and 35 fF
* more on tap_hi once drawn. The extracted core divides a fast ramp at 0.45 and 0.55 with en low,
* as the stack does. en couples into tap_hi alone, by 1.3% of that tap's total, so the tap
* difference steps by the hysteresis the moment en moves. That is a little more than the
* hysteresis needs, so with en high a fast fall reads 0.115 of the node against 0.111 static and
* crosses about 10 mV early from 1.2 V, which keeps any residual error on the early side.
* A cap from en onto tap_lo as well moved both taps by about 50 mV at once, and the charge for the
* pair's tail through the 27x side made the comparator read below the trip for a moment, so the
* header chattered.
XCTL vsto tap_lo cap_cmim w=37.08u l=37.08u $ 0.45 of the tap_lo total
XCBL tap_lo vss cap_cmim w=38.55u l=38.55u $ the rest, with the pair's gates
XCTH vsto tap_hi cap_cmim w=27.33u l=27.33u $ 0.55 of the tap_hi total
XCEH en tap_hi cap_cmim w=4.2u l=4.2u $ 1.3% of the tap_hi total
XCBH tap_hi vss cap_cmim w=23.47u l=23.47u $ the rest, with the 1x gate and wires
.ends divider
