.subckt pair vsto vss tap_hi tap_lo casc nbias sa sb cmp

* INPUT PAIR
* One unit on tap_hi against 27 units on tap_lo at equal L; the built-in offset is nUT ln 27.
* sa and sb also take the trim currents, below the cascodes, so their drain load stays off fo.
XMA sa tap_hi cs vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1x, 8 um2: 1.4 mV sigma
XMB sb tap_lo cs vss sg13_lv_nmos w=54u l=4u ng=27 as=10.6p ad=10.6p ps=66.6u pd=66.6u $ 27x, same unit finger

* TAIL
* Seven N units from the reference, 3.5 nA at typical. The count sets the trim step: a unit is
* 1/210 of the tail.
XMT1 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit, narrow and long: 0.5 nA at 128 mV, 9.6 um2
XMT2 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT3 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT4 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT5 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT6 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT7 cs nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit

* CASCODES
* Gates on casc, the cascode buffer's copy of the divider node three units above tap_hi, so
* their charge stays off the divider.
XMCA md casc sa vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, short: low Vgs
XMCB fo casc sb vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMCA
* sb carries the 27x device's drains and longer wiring: 82 fF of wiring against 37 fF on sa in the
* extracted core, and about 10 fF more of junction. While casc follows the node, the cascodes'
* sources follow it too, and that difference drew about 25 pA from one side only.
XCSA sa vss cap_cmim w=5.4u l=5.4u $ 45 fF; its own wiring adds 11 fF more on sa

* MIRROR
* Small signal mirror, about 1 nA a side. Its gate load is three 8 um2 devices, a pole of a few us.
XMPD md md vsto vsto sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode, 1x side
XMPO fo md vsto vsto sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output, 27x side

* SECOND STAGE
* Well above the trip fo parks near vsto, and after the crossing it must come back to the mirror's
* level before cmp moves. XMP2 keeps XMPD's W/L, so cmp switches where the pair balances at every
* corner, but at a sixteenth of its area, which leaves fo near 15 fF in place of 46 fF. A short,
* wide XMP2 switched 85 mV above the mirror's level at ff, 70 C, and the trip moved up by 14 mV.
XMP2 cmp fo vsto vsto sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L of XMPD, 0.5 um2 gate
XMN2A cmp nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMN2B cmp nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
.ends pair
