.subckt cascode_buffer vsto vss casc_tap nbias casc

* FOLLOWER
* A unity-gain amplifier copies the divider node casc_tap onto the cascode gates, so a strap edge
* or a cascode's charge that lands on casc is returned by this amplifier in tens of microseconds
* and never reaches the divider, whose nodes hold charge for tens of milliseconds at ss, 0 C.
* An NMOS source follower on a divider node was tried first. Its Vgs moves with the NMOS threshold
* and the stack's units do not, so when it was set for ss, 0 C it lifted casc by 76 mV at tt and
* 143 mV at ff, 70 C (0.85 V node), which left the cascode 20 mV of Vds.
XMI d1 casc_tap cb vss sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow: XMF's Vds is its own Vgs, below 4 UT at ff, 70 C, where a 2/4 um pair left casc 23 mV high and this one 7 to 8 mV
XMF casc casc cb vss sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMI, 8 um2 like XMA
XMPD d1 d1 vsto vsto sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, as XMI: a 2/4 um mirror added 3 mV of offset at ff, 70 C
XMPO casc d1 vsto vsto sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMPD

* TAIL
* Two N units in series carry half a unit, 0.25 nA at typical.
XMT1 cb nbias tail vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit
XMT2 tail nbias vss vss sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ N unit

.ends cascode_buffer
