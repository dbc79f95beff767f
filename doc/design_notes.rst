Design notes
============

These notes keep each design failure met while building HANTO, with its cause and its fix, and
the studies behind the sizing. Figures come from the schematic unless a note says otherwise, and
each names the run that made it.

Nanoamp reference
-----------------

The tail and the trim units take their currents from a self-cascode reference after
Camacho-Galeano, Galup-Montoro and Schneider ("A 2-nW 1.1-V self-biased current reference in CMOS
technology", IEEE TCAS-II, 2005), built from PMOS. We first tried to set the current with NMOS,
but a long sg13_lv NMOS passes 0.7 to 3 nA at zero gate voltage at ff and 70 C, so NMOS cannot
define a nanoamp there.

Figures from ``bench/bias_tb.sp`` at 1.1 V, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - N unit (nA)
     - 0.498
     - 0.457
     - 1.041
   * - Tail, five units (nA)
     - 2.49
     - 2.29
     - 5.20
   * - Tail at 0.75 V (nA)
     - 2.36
     - 2.18
     - 4.95
   * - P unit over tail, times 150
     - 0.994
     - 0.992
     - 1.001
   * - Reference's own current (nA)
     - 1.27
     - 1.16
     - 2.65
   * - N diode gate-source voltage (mV)
     - 127
     - 208
     - 60

- The N and P units were resized for this (N unit 0.15/64 um, P unit 0.15/48 um). The first
  units (2/4 um and 1/8 um) sat at 15 to 67 mV of gate-source voltage, so their copies followed
  their drain voltages and the tail read 3.5 to 7.7 nA instead of 2.5 nA.
- At ff and 70 C the N diode still sits at 60 mV, about 2 UT, because no sg13_lv NMOS geometry
  needs more than 61 mV for 0.5 nA there. Every N copy then carries about 15% more than the
  diode. The P diode is fed by an N copy (XNF) rather than by the diode, so the P-to-tail ratio
  is unaffected, but the tail reaches 5.2 nA at that corner.
- Start-up: XSI pushes current into nbias while a 97 fF cmim holds its gate low, and a copy of
  the PTAT diode then turns it off. Without XSI the 10 V/ms ramp stays at zero current at tt and
  ss. During the fast start-up the tail overshoots briefly to 46 nA (tt) and 64 nA (ss).
- The loop gain is below one at the operating point; a 1 nA kick into nbias settled without
  ringing at all three corners. No .ac loop-gain run was made.

Chatter from the en-coupled tap capacitors
------------------------------------------

The first divider coupled en into both taps through cmim in the ratio of the new division, so
that the tap difference would step by the hysteresis at once. A trim trial at code 8 (tt, 27 C)
showed the opposite: when en rose, both taps jumped by about 50 mV together, the pair's tail node
followed, and the charge for it came mostly through the 27x device, which pulled the first-stage
output down by about 40 mV. The comparator read "below" for a moment, the header opened again and
the rail chattered.

We now couple en into tap_hi only. The first sizes of the tap capacitors assumed about 1 pF of
transistor load on tap_lo, and a 100 kHz AC run of the core (tt, 27 C, 0.95 V, reference included)
later showed that the taps divided a fast ramp at 0.060 of the node with en low and 0.073 with en
high, against 0.100 and 0.111 static. The real loads are about 340 fF on tap_lo and 50 fF on
tap_hi, read by refitting the AC ratio with the top capacitors scaled by 1.2. With the capacitors
sized on those loads, the AC ratios are 0.098 and 0.114 at tt, 0.098 and 0.115 at ss (0 C, cap
wcs) and 0.100 and 0.117 at ff (70 C, cap bcs). The en capacitor is 1.4% of the tap_hi total,
0.3% more than the hysteresis needs, so a fast fall crosses a few millivolts early rather than
late. Once drawn, the ratios have to be read again on the extracted core.

Leaking hysteresis switch
-------------------------

At the fast corner the trips bench read 9.4 mV of hysteresis. The thin-oxide switch across the
top two divider devices (1/0.13 um) passes 0.89 nA at zero gate drive at ff and 70 C (an
operating point of the device alone, 0.1 V across it). A thick-oxide sg13_hv_pmos (1/0.45 um)
passes 4.5 pA there and is still 56 kOhm on at ss, 0 C and 0.9 V. Swapping it in did not cure
the 9.4 mV, whose cause was the chatter of the next note, but once that was fixed the switch
mattered: with the thin-oxide switch the whole sign-off run (core extracted) read 46 mV of
hysteresis at typ and 35 mV at fast, and the crossing run 18 mV at ff, 27 C, against 98.8 mV at
typ (trips bench, ``signoff sim``) and 92.8 mV at fast with the thick-oxide one. We keep the
thick-oxide switch. We have not found why a leak of a few percent of the divider's current
moves the falling trip so far.

Chatter from the rail's first charge
------------------------------------

The true cause was in the order of events at the rising trip. The header connects the 1 nF rail
and its load, and the node dips by about 10 mV within nanoseconds. The hysteresis came from en,
which the Schmitt stage derives from the header gate, so it arrived after the dip. At ff and
70 C the comparator followed the dip within 0.6 us, en fell and rose again, and the cycle bench
counted 6 edges. Waveforms of the trips bench at tt showed the same race once the first-stage
output had been made faster: cmp was still near the Schmitt stage's lower threshold when the dip
pushed it back by about 50 mV.

Two changes fixed it:

- The hysteresis switch and the en coupling capacitor are driven from connect, the Schmitt
  stage's own output, which moves before the header gate (the capacitor through a slow driver,
  see the timestep stops below).
- The header gate is pulled down through six N units (about 3 nA), so the header opens over 10
  to 20 us and the dip arrives after the comparator has taken the hysteresis. Turn-off is still
  a hard pull-up, so the fall response is unchanged. Nothing pulls the gate down before the
  reference has started, which also holds en low at power-up: powerup_enable at slow and 10 V/ms
  fell from 0.154 V to 0.029 V (``signoff sim`` powerup, slow, schematic).

Fall response
-------------

The fall response is timed from the node's crossing of the static falling threshold to the
header gate reaching 100 mV of the node, on a -1 V/ms ramp from 1.2 V. The first cut read 73 us
at typ, 231 us at slow and 112 us at fast. We made three attempts, each measured with
``signoff sim`` on the schematic:

1. Tap capacitors sized on the measured tap loads (see above). Slow fell to 62 us and typ to
   40 us, because the tap difference now follows a fast fall at 0.114 of the node, not 0.073.
2. The second-stage PMOS cut from 2/4 um to 0.5/1 um (same W/L as the mirror diode), which
   takes about 30 fF off the first-stage output fo. Typ fell to 26 us and fast is 14 us; slow
   read 44 us.
3. The fall bench held the node for 20 ms before each measurement, meant as five tap time
   constants, but at ss and 0 C the divider carries only 30 to 50 pA and the taps settle with
   time constants of 15 to 37 ms. Holding 200 ms removed a settling error of 3.6 mV in the
   reference threshold. Slow then read 48.8 us, typ 27.9 us and fast 14.2 us.

A timed run at slow (strap 25) shows where the time goes: the tap difference reaches the pair's
balance about 8 us before the node crosses the static threshold, fo reaches its switching level
40 us after the crossing, and cmp and the gate follow 9 us later. After the crossing, the pair's
differential current grows only linearly, at gm times the tap slope (about 35 nS times
114 V/s), and fo must fall through the mirror diode's gate voltage (0.29 V at ss, 0 C) with about
16 fF on it, which takes about 45 us by itself. Halving it needs either a much smaller swing at a
high-impedance node or a larger tail current, so the row stays open at slow.

The drawn core is slower. In its first layout the wiring alone put 30 fF on fo, 34 fF on md and
33 fF on cmp, and slow read 126 us (``signoff sim``, core extracted). The second layout routes the
first stage locally (7, 11 and 8 fF of wiring), and slow read 73.5 us and typ 51.1 us. A timed run
at typ on that layout (strap 13) has the tap difference cross the pair's balance 9 mV before the
static threshold, as intended, fo reach its switching level 37 us after the crossing and cmp move
the Schmitt stage 14 us later. The extracted sb (70 fF) and cs (46 fF) nodes, which the schematic estimated at 4 and
3 fF of wiring, are the largest loads the first stage now sees, and the row is open at typ and
slow.

With the cascode buffer and XCSA balancing sa against sb, the redrawn core read 41.6 us at typ and
16.8 us at slow and at fast (CI run of 83ec953), without anything that limits fo's swing.

Fourth attempt, at the swing itself, sized on the schematic and not yet in the core. While en is
high, a weak PMOS channel joins fo to md. It carries nothing at fo = md, so the falling trip keeps
its place, and its current grows e-fold for every UT that fo rises above md. Its gate comes from a
replica of the mirror diode fed by one N unit, so the clamp level follows md over process and
temperature, and a thick-oxide NMOS switches the replica's sink with en (a thin-oxide one leaked
3 nA at ff, 70 C with its gate low and kept the clamp on through a trim trial). The devices:

.. list-table::
   :header-rows: 1

   * - Device
     - Kind and size
     - Drain, gate, source, body
   * - XMC
     - sg13_lv_pmos 0.5/2 um
     - md, clamp, fo, vsto
   * - XMRD
     - sg13_lv_pmos 0.5/4 um
     - replica, replica, vsto, vsto
   * - XMRC
     - sg13_lv_pmos 14/2 um in 28 fingers
     - clamp, clamp, replica, vsto
   * - XMRS
     - sg13_lv_nmos 0.15/64 um (N unit)
     - clamp, nbias, sink, vss
   * - XMRE
     - sg13_hv_nmos 0.3/0.45 um
     - sink, en, vss, vss

On the schematic (``signoff sim --schematic``, before the core was redrawn) fo then sat 78 to
80 mV above its switching level at the top of the fall at every corner, against 132 to 294 mV
without the clamp. Hysteresis read 96.0, 104.1 and 81.7 mV and iq 17.46 nA. fall_response read
13.9 us at typ and 11.3 us at fast, but -14.5 us at slow: with en high at ss, 0 C the taps reach
the pair's balance 32 mV of node before the static falling threshold (25 mV on the earlier
extraction), which fo's slow slew used to hide, so the gate now moves before the crossing. A hand
estimate on the earlier extraction with the clamp added read 38.7, 13.9 and 19.7 us. Three times
weaker or twice as strong a clamp, or a second stage two to three times stronger, moved typ by
under 3 us. The early crossing at slow belongs to the en-coupled capacitor's ratio at that corner,
so the clamp waits for that to be resized on the redrawn core's extraction.

Trim step over process
----------------------

The first sign-off run read the largest step as 10.54 mV at slow and 9.71 mV at fast, against
9 mV. The slow figure came from sweeps that chattered. Once the chatter was cured, the trimsweep
bench (27 C, schematic, ``signoff sim``) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step, codes 0 to 15 (mV)
     - Mean step, codes 16 to 31 (mV)
     - Largest step (mV)
     - MSB step, 15 to 16 (mV)
   * - typ
     - 7.81
     - 8.23
     - 8.93 (30 to 31)
     - 7.02
   * - slow
     - 7.88
     - 7.74
     - 8.53 (30 to 31)
     - 7.34
   * - fast
     - 8.20
     - 8.44
     - 9.91 (30 to 31)
     - 5.64

The unit-to-tail ratio holds within 1% at every corner and at node levels from 0.88 to 1.14 V
(operating points of the core with the reference, 150 times the P unit over the five-unit
tail: 0.984 to 0.991). Two other effects set the largest step at fast:

- Binary weighting. Every transition that moves bit 0 alone is the largest of its
  neighbourhood, and each larger group gives a smaller step when it switches: 8.2 mV for bit 1,
  7.3 to 7.65 mV for bit 2, 6.9 to 7.0 mV for bit 3 and 5.64 mV for bit 4 at fast, against about
  8.6 mV for bit 0. A group of n units acts like about 0.98 n units relative to the single unit
  at fast, 0.99 n at typ and n at slow. The cause is not found yet; the unit currents read
  equal in the operating points.
- Curvature. The steps grow with the code by 6% at typ and 16% at fast from code 0 to code 31,
  where the weak-inversion law of the pair alone would make them shrink by about 5%.

Scaling every unit down by 10% would bring fast under 9 mV but take the range above code 16 at
typ to 110 mV, on the limit, so the row stays open until the weighting is understood. The
weighting came from the steering switches' gate current (next note).

Thick-oxide steering switches
-----------------------------

The weighting of the note above and the bit-0 alternation of the code sweep came from the
thin-oxide NMOS steering switches (0.5/0.5 um). A closed switch had about 1 V on its gate, and
its gate current left through its channel into the side that it fed: 2.3 pA at tt, 27 C and
12.6 pA at ff, 70 C, against units of 17.6 and 36 pA. Every group then delivered its units plus
one switch's current, so a step that set bit 0 was a unit plus that current and the MSB step a
unit less three times it. A thick-oxide NMOS with its source on sa is no cure, because the
three-kind divider lifts sa to between 0.5 and 0.64 V at ss, 0 C, where even a 10/0.45 um
sg13_hv_nmos with its gate at the node passes 0.35 pA against a 251 pA group.

The switches are now sg13_hv_pmos devices with the source on the group's node and the body at
vsto. A closed switch has its gate at vss and an open one has it at vsto, so each bit's sb switch
takes te and its sa switch takes the inverter's output teb. The half unit's sa switch takes
trim_mode and its sb switch tmb, which keeps the half unit on the 1x side in normal mode and on
the 27x side in trim mode. The inverters are still thin-oxide, and their gate current is drawn
from te and trim_mode. The new devices, which the core layout does not have yet:

.. list-table::
   :header-rows: 1

   * - Devices
     - Type, W/L
     - Drain
     - Gate
     - Source
     - Body
   * - XSA4 to XSA0
     - sg13_hv_pmos, 1/0.45 um
     - sa
     - teb4 to teb0
     - u4 to u0
     - vsto
   * - XSB4 to XSB0
     - sg13_hv_pmos, 1/0.45 um
     - sb
     - te4 to te0
     - u4 to u0
     - vsto
   * - XSHA
     - sg13_hv_pmos, 1/0.45 um
     - sa
     - trim_mode
     - uh
     - vsto
   * - XSHB
     - sg13_hv_pmos, 1/0.45 um
     - sb
     - tmb
     - uh
     - vsto

They replace the twelve sg13_lv_nmos switches, and the inverters keep their sizes and nets.

``make trim-switches`` runs ``bench/trim_switches.sp`` at ss, 0 C, tt, 27 C and ff, 70 C. The
reference and the array run as operating points with sa and sb held at one level by meters, and
each group (and the half unit) is sent alone to each side and read against as many reference
units whose drains sit at that level, as an ideal switch would leave them. The current on a side
with no group on it, which comes from the switches' drain junctions and does not move with the
code, is taken off first. The pair's drains sat at 0.27 and 0.35 V at a 0.75 V node at ss, 0 C
in a transient of the core at code 0, so 0.35 and 0.55 V bracket them there. Worst group over
both sides and all six groups:

.. list-table::
   :header-rows: 1

   * - Node, pair level
     - ss, 0 C: ratio, least unit headroom
     - tt, 27 C
     - ff, 70 C
   * - 0.75 V, 0.35 V
     - 0.9989, 0.195 V
     - 0.9992, 0.274 V
     - 1.0016, 0.353 V
   * - 0.75 V, 0.55 V
     - 0.9998, 0.181 V
     - 1.0000, 0.199 V
     - 1.0010, 0.200 V
   * - 1.0 V, 0.70 V
     - 1.0000, 0.299 V
     - 1.0000, 0.300 V
     - 1.0013, 0.300 V
   * - 1.3 V, 0.90 V
     - 1.0000, 0.400 V
     - 1.0000, 0.400 V
     - 1.0015, 0.400 V

The headroom is the node less the group's own node, the drain voltage left on its units. At ss,
0 C the MSB switch needs about 0.56 V on its source, so 16 units keep at least 0.18 V at a 0.75 V
node. The ratios below one are the units' own drain conductance at that headroom, and the
largest ratios at ff, 70 C are the half unit's, whose current is half a unit.

Switch currents at ff, 70 C with code 16 in normal mode (XSA4 closed, XSB4 open), against a unit
of 35.5 pA at a 1.0 V node and 37.6 pA at 1.3 V:

.. list-table::
   :header-rows: 1

   * - Current
     - Node 1.0 V, pair 0.70 V
     - Node 1.3 V, pair 0.90 V
   * - Gate, closed switch
     - 0
     - 0
   * - Gate, open switch
     - 0
     - 0
   * - Channel, open switch
     - 4e-7 pA
     - 6e-9 pA
   * - GIDL, open switch
     - 6e-14 pA
     - 1e-10 pA
   * - Source junctions on the group's node (both switches)
     - 0.023 pA (0.07% of a unit)
     - 0.029 pA (0.08%)
   * - Drain junction on sa or sb (each switch)
     - 0.012 pA
     - 0.015 pA

The kit's sg13_hv_pmos model has its gate-current parameters at zero, so the gate current reads
zero, and 0.023 pA of source junction current is what joins each group whatever its side. The
drain junctions put 0.069 pA on each of sa and sb at every code. The thin-oxide switches' 12.6 pA
was 35% of a unit, and the aim was below 1%.

One ``signoff sim`` of the trimsweep bench at each corner (27 C, schematic core, run
hv_sweep), against the same bench with the thin-oxide switches (run base_sweep, typ and fast):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (mV, at most 9)
     - Smallest step (mV)
     - MSB step, 15 to 16 (mV)
     - Range down (mV, at least 110)
     - Range up (mV, at least 110)
   * - typ
     - 8.39 (8.73 before)
     - 7.70
     - 7.91 (7.43 before)
     - 124.6
     - 122.0
   * - slow (ss, 27 C)
     - 7.99
     - 7.28
     - 7.51
     - 118.2
     - 116.1
   * - fast (ff, 27 C)
     - 8.19 (9.28 before)
     - 7.59
     - 7.78 (6.18 before)
     - 122.7
     - 119.7

The alternation is gone: the steps now rise smoothly with the code, by 9% from code 0 to code
31 at typ and slow and by 8% at fast, and the largest steps are those at the top of the code
range. That growth is therefore not the switches', and its cause has not been traced. The sweep
gave the same figures at all three corners when it was run again after the change to its reads
described under the MSB transition (run hv_sweep2). In one ``signoff sim`` at typ (schematic
core, run hv_cycle_iq) the cycle bench read function 1 with 2 enable edges (trim code 21) and
the iq bench 16.93 nA at 1.1 V.

MSB transition over mismatch
----------------------------

``make msb-sigma`` runs ``bench/msb_step.sp`` through ``bench/msb_sigma.toml`` at typ on 16
mismatch samples (signoff's seeds 1 to 16), with the core as its schematic. The deck works in
trim mode like the code sweep and holds code 15 until above rises. The code then flips to 16
while the node's source drops 30 mV, so code 16's trip is approached from below at the same
1 mV/ms however short the MSB step is. The run took 24 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - MSB step, mean of 16 samples
     - 8.00 mV
   * - MSB step, one sigma (2.5 mV aimed at)
     - **3.37 mV**
   * - Smallest and largest
     - -0.23 mV (sample 7), 14.54 mV (sample 11)

The aim is missed, and sample 7 is not monotonic across the MSB. The MSB transition moves 31
units from one side to the other, so its spread is the square root of 31 times a unit's. A
one-off operating point of 64 units of each size on mismatch (tt, 27 C, seeds 3 and 7, not kept
in the project) gave a unit current spread of 5.2% for the 0.15/48 um unit, 1.7% for 0.3/96 um
and 0.9% for 0.6/192 um, a faster fall than area alone gives. The 5.2% predicts 2.3 mV for the MSB
step, below the 3.37 mV of the 16 samples, two of which lie far out. Units of 0.3/96 um would
bring the estimate to about 0.8 mV, at four times the area of the trim column and of the
reference's 31 P diodes, which must stay the same device. That change has not been made.

A first run read the MSB step from the code sweep on the same 16 samples. Samples 4 and 16 read
5.19 and 5.20 mV, where the MSB bench reads 3.59 and 4.53 mV, and sample 7 stopped with an error
at the step after it. The counter ignores above for about 5 mV of node after a step of all five
straps, so an MSB step shorter than that was read at the end of the pause, with above already
high. The code sweep now stops with an error at such an edge
(``tests/cases/meas_count_pause.sp``). Samples 1 and 2 read the same in both benches, within
0.1 uV. The sweeps of that run also showed the largest step over mismatch, which the trim_step
row does not judge: 8.4 to 14.5 mV on the 13 samples whose sweeps were complete and not cut by
the pause.

Crossings outside the locked corners
------------------------------------

``make crossings`` runs ``crossings/crossings.toml`` with the core extracted at four more
corners: ss at 0 C with typical passives (cold), ff at 70 C with the node held at 0.75 V and bcs
passives (hot_low), ss at 27 C with bcs passives (slow_bcs) and ff at 27 C with wcs passives
(fast_wcs), in a run with the thin-oxide hysteresis switch. Each block's shortest bench ran
once there (cycle, trips, fall and powerup; at
hot_low a bench of its own that holds the node at 0.75 V for 20 ms). One run, 1320 s on 8 cores
shared with a sign-off run:

.. list-table::
   :header-rows: 1

   * - Row
     - cold
     - hot_low
     - slow_bcs
     - fast_wcs
   * - function, no_chatter
     - 1, 2
     -
     - 1, 2
     - 1, 2
   * - hysteresis (mV, 70 to 130)
     - 113.4
     -
     - 93.3
     - **18.1**
   * - fall_response (us, at most 30)
     - **69.3**
     -
     - **52.6**
     - **32.0**
   * - powerup_enable (V at 10 V/ms, at most 0.1)
     - 0.026
     -
     - 0.021
     - 0.008
   * - bias_startup
     - 1
     -
     - 1
     - 1
   * - enable, rail and current at 0.75 V
     -
     - 0.005 V, 2.5 mV, 159 nA
     -
     -

The fall response misses at every corner it misses at in the locked set, for the reason given
above. At fast_wcs the trips bench read its falling trip at 0.981 V, 18 mV under the rising one,
while the cycle bench at the same corner passed with two edges, so en fell once early in the
slow down-sweep. The cause is not found yet, and the case stands in signoff/pending. At 0.75 V
and ff, 70 C the macro draws 159 nA, with the header off; its breakdown was not read.

Timestep failures at the Schmitt stage's edge
---------------------------------------------

With gmin and abstol at 1e-15, ngspice stopped with 'timestep too small' in about one switching
event out of five, always just as the Schmitt stage snapped while cmp crossed its threshold. The
failures moved from event to event when the step limit, the integration method, abstol, the
storage capacitor's series resistance or the solver were changed, so none of those was the cause.
ngspice's default charge tolerance (chgtol, 1e-14 C) equals 10 fF at 1 V, more than the charge on
most nodes of this circuit, so truncation-error control never looked at them and let the step
grow to tens of microseconds right up to the regenerative edge. Newton iteration then failed on
the large step and could not recover from its last iterate at smaller ones. With chgtol at
1e-18 C and the step limited to 5 us, a batch of eight trim trials and four whole rise-and-fall
cycles (tt, 27 C, with the transistor-level logic) ran without a failure, where the defaults
failed three times in sixteen trials. Both settings are in every deck: chgtol in the sign-off
options and the step limit on each transient. Two whole sign-off runs of this design since
(about 90 ngspice runs each, three corners and 32 mismatch samples) had no such stop. One run with
the divider candidate of the study below stopped once, in an untrimmed mismatch sample, so the
cure is not proven for every circuit.

Timestep stops at the reference with the core extracted
--------------------------------------------------------

With the core extracted, ngspice stops with 'timestep too small' (step 6.25e-18 s), always
reported at the reference's node pa, in some transients of the trim trials, the code sweep and
the cycle. The whole sign-off run before the slow driver had such stops in the cycle at typ (20.4 ms into a run),
in several windows of the code sweep at typ, and in 3 of 16 untrimmed mismatch samples, so those
rows had no value there. What we tried, each on decks copied from failing runs:

- The thick- against the thin-oxide hysteresis switch, the starved header pull-down removed,
  the en-coupled capacitor removed, and the hysteresis switch held off: each cleared the one
  stop that it was tried on.
- A slow driver for the en-coupled capacitor (now in the hysteresis block) cleared the three
  failing untrimmed samples but not the cycle at typ, which then stopped 8.5 ms into a run, or
  the code sweep at typ.
- A 37 fF cmim from pa to vsto did not clear the stops of the cycle and the code sweep at typ
  (with the slow driver), and raising itl4 from 10 to 100 (now in the options) left the cycle's
  stop at typ where it was.

In the last CI run, with the slow driver, the cycle ran through at every corner, but the code
sweep at typ stopped in three windows and 2 of 16 untrimmed samples stopped.

With the three-kind divider on the drawn core, the CI run of 2a7e987 stopped the untrimmed
bench's nominal run at typ (14.06 ms in, gmin 1e-15) and 2 of 16 of its mismatch samples, each at
pa, so gmin_invariance had no value at typ there. Every other bench ran through. The same bench
on the schematic core ran through with a gmin shift of 0.0004 mV.

Cause found in one of them. The deck of untrimmed sample 5 (tt, its third transient, gmin
1e-17) was run again with the reference's, the Schmitt stage's and the hysteresis block's nodes
saved. It stopped at 12.854 ms, as in the sign-off run. 60 us earlier, connect had risen while cmp
fell through 0.36 V. The hysteresis switch then closed within nanoseconds, cmp went back up to
0.43 V and beyond within about 1 us, connect fell again after 1.2 us, and en never rose. cmp then
rose to 1.0 V and came down again, and the run stopped as cmp reached the Schmitt stage's
threshold for the second time. The same deck ran through, with a single clean connect edge and cmp
falling to 0.02 V, when the switch's gate was slowed to about 10 us through a resistor. It still
showed the glitch with the kick driver slowed instead, or with 20 fF more on cmp, or with the
Schmitt stage's second PMOS made short.
Closing the switch lifts hys by a divider step at once. The likely path from there, not traced
node by node: the extracted core had 12.8 fF from hys to casc, whose node carries the cascodes'
gates, and sb and sa carry unequal wiring loads (70 and 28 fF in that layout). A fast common-mode step then
draws unequal charge through the two cascodes, fo falls, and cmp rises, back across the
Schmitt stage's threshold.

Fix: the switch's gate now falls through a starved pull-down (an nbias-gated device like the
Schmitt stage's) into about 18 fF, so the switch closes over several microseconds, still well
before the header opens. It opens fast, as before. The layout also keeps casc a spare track
off hys and its trunk behind those of sa and sb, away from te0 (from 12.8 to 4.3 fF and from 5.5
to 0.6 fF). With the
slowed switch and the old layout, the same deck ran through with one clean connect edge (its
mismatch draw differs, because the added devices take draws of their own). The cure is partial:
in an untrimmed run at typ on 6 mismatch samples with the new switch (``signoff sim``, old
layout), 2 samples still stopped with 'timestep too small' at pa. The rows that the stops void
stay in signoff/pending.

With the three-kind divider on the drawn core (fingers merged) the untrimmed bench's nominal run
at typ stopped in the same way on every run, 14.06 ms in, as the Schmitt stage began to snap on
the rising trip. We looked for the cause with short decks of that bench: one fast ramp through the
rising trip (0 to 0.9 V in 1 ms, then 20 mV/ms to 1.06 V) on the extracted core, at typ with
mismatch, one seed a run, two runs at a time, and counted the runs that stopped. A single failing
deck is no evidence, because every change that we tried, however small, made that one deck run
through. The counts:

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Runs that stopped
   * - none
     - 2 of 40, 4 of 80
   * - the 2.3 fF from cmp to nbias in the extraction moved to vss
     - 3 of 40
   * - 100 fF more on nbias
     - 7 of 40
   * - trapezoidal integration in place of Gear
     - 11 of 40
   * - abstol 1e-14 A in place of 1e-15 A
     - 16 of 80
   * - the start-up's XSU replaced by 1 GOhm
     - 7 of 80
   * - five times the Schmitt stage's wire estimates
     - 0 of 40
   * - 10 fF in place of 2 fF on the Schmitt stage's trigger node
     - 0 of 80
   * - a 2.3 by 2.3 um MIM capacitor added on trigger
     - 2 of 120
   * - step limit 2 us in place of 5 us
     - 0 of 80 (1.75 times the run time)

Every stop came as the Schmitt stage regenerated, whose nodes hold 1 to 2 fF while the rest of the
macro moves over milliseconds. The step reaching that edge sets the outcome: looser tolerances
(larger steps) stop more often, and a slower edge or a shorter step limit less. The node that
ngspice names, pa, is where the failed Newton iterations surface, not where the circuit moves
(pa stayed within 0.1 mV through the edge in a run that passed). No circuit change that we tried
is a cure. The coupling from cmp into nbias is real, though: it pulled nbias down 1.2% while cmp
fell before the edge, so the next drawing of the core keeps a vss track between them. The
untrimmed bench now limits its steps to 2 us, which cleared the stop of its nominal run; other
benches keep 5 us.

Trim sweep readings
-------------------

The code sweep of the CI run with the core extracted read odd and even codes differently at
every corner. At typ the steps out of even codes were 4.4 to 6.5 mV and those out of odd codes 9
to 11.7 mV. At slow every odd code read 2 mV below the even code under it, which made a step of
-9.3 mV and a largest step of 30.1 mV. Three causes, each found with decks copied from the sign-off
runs:

- Every window was a transient of its own, entered from 0.6 V. The operating point there failed
  at tt and ss, and its stand-in left the node at 0.4 V with 2 mA flowing in from the source
  (printed in every such log as the initial transient solution). At ff it converged. The other
  benches start their first transient the same way. A trial that started them from 0 V broke the
  benches' own measures, which take en below half the node at the start, so they were left as
  they are. Only the code sweep now starts from 0 V.
- The tap ratio settles for tens of milliseconds after an entry ramp. Held at 0.87 V after a
  0.28 V/ms entry, code 0, the ratio read 0.1002, 0.0992, 0.1001 and 0.10005 at 1.1, 3, 20 and
  149 ms at tt, and 0.1014, 0.0993, 0.0994, 0.0998 and 0.1000 at 1.1, 10, 20, 40 and 149 ms at
  ss, 27 C. A ratio error of 0.0001 is about 0.9 mV of trip. At ss, 0 C (code 27, 0.985 V after a
  1 ms rise from 0 V) it read 0.1026, 0.1014, 0.10035 and 0.10037 at 2, 20, 80 and 120 ms, and was
  still creeping up by about 0.6 mV of trip in 100 ms at 400 ms. The windows held 2 to 4 ms.
- Stepping te0 kicks casc. In a sweep of one slow transient with the code stepped by a counter
  (below) and 100 ns strap edges, above fell 1 us after each even-to-odd step and rose again
  270 us later, 0.28 mV higher, although the odd code trips 8 mV higher when read on its own
  (tt, trim mode: code 0 at 0.8861 V and code 1 at 0.8943 V; normal mode 0.8874 and 0.8952 V;
  each after an 80 ms hold, at 0.5 mV/ms). te0's trunk ran next to casc's (5.5 fF). Bit 0's
  switch is the only one with such a neighbour.

The code sweep now reads every code in one transient, in trim mode: the node rises from 0 V to
0.78 V, holds for 59 ms, and rises at 1 mV/ms to 1.22 V. A ripple counter of XSPICE toggle
flip-flops steps the code at each rising edge of above, with 100 us strap edges, so the n-th edge
is code n-1's trip. In trim mode the half unit sits on the 27x side, so these trips lie half a
step below the rising trips of en; the steps and ranges, which are differences, are the same. The
reads stop with an error when above is high at the end of the hold, when an edge is missing, or
when an edge comes at the wrong code (tests/cases/meas_count_*.sp). The trim reads of the search
bench now rise at 0.5 mV/ms after their 120 ms hold, in place of 2 mV/ms.

With 100 us strap edges and no pause the sweep still read bit 0 short, and at ff a step from
code 25 to 26 drew a second edge halfway, which the reads stopped on. The straps now move with
1 ms edges and the counter ignores above for about 3.5 mV of node after each step, and an edge
within 4 mV of the one before stops the sweep (it would be above still high from before the
step). The layout moved casc's trunk away from te0's. One ``signoff sim`` of the sweep at each
corner on the current layout (core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (mV, at most 9)
     - Smallest step (mV)
     - Range down (mV, at least 110)
     - Range up (mV, at least 110)
   * - typ
     - 9.30
     - 7.13
     - 128.9
     - 121.3
   * - slow (ss, 27 C)
     - 10.30
     - 6.03
     - 128.9
     - 118.8
   * - fast (ff, 27 C)
     - 9.61
     - 5.81
     - 128.9
     - 124.6

The steps still alternate: those that set bit 0 read 7.1 to 7.7 mV at typ and 6.0 to 6.5 mV at
slow, and those that clear it 9.0 to 9.3 and 9.9 to 10.3 mV; the mean step is 8.3 mV at both.
Codes 0 and 1 read on their own, each after an 80 ms hold, differed by 8.3 mV in trim mode at
typ (earlier layout), so the sweep still reads the codes with bit 0 set early, by about 0.6 mV
at typ. te0 now has 3.8 fF to sa (2.3 fF before the move), and a charge on sa or casc decays for
milliseconds at nanoamps; the search's decisions, 20 ms after each strap step, see the same
disturbance. The trim step row stays open at every corner with these figures; the ranges are
met.

Cycle verdict rounding
----------------------

In the CI run of commit 0483e56 the cycle at fast read function 0 although en rose once at
0.9996 V and fell once at 0.9099 V and the rail connected and was cut. The verdict counted edges
as the mean of an edge vector times its length, which over 22591 intervals gave
0.9999999999999999, and its test 'rises eq 1' failed. Earlier runs passed only because their
point counts happened to give exact products. The counts are now rounded to whole edges, and
tests/cases/meas_cycle_inexact.sp runs the clean cycle at a step that gives such a point count
(it read ok 0 with the old verdict and reads 1 now).

Planted hysteresis fault
------------------------

The planted circuit fault puts the hysteresis switch's gate on connect in place of its inverse.
Until the switch's starved drive and the move of casc's trunk it failed the hysteresis row. In
the CI run of 0483e56 the faulted trips bench read -4.1 mV of hysteresis at fast, a failure, and
74.6 mV at slow, a pass, and at typ its transient stopped with 'timestep too small' at pa 57 ms
in, on the falling ramp. signoff counts a run without a value as an error, not a failure, so no
item of the row went from pass to fail and the fault was not caught. The faulted circuit's stop
was not traced. The fault stays as it is and stands in signoff/pending.

With the three-kind divider and the drawn core (fingers merged), the faulted trips bench read
-3.0 mV of hysteresis at slow, a failure, but at typ and fast its transients had not ended after
23 minutes of CPU when a run outside CI was stopped; the healthy bench takes about five minutes.
The faulted circuit shorts the top section until en rises and then opens it, so the comparator
likely keeps crossing back and forth near the trip. This was not traced, and the fault still
stands in signoff/pending.

Divider study
-------------

The pair's offset, n UT ln 27, is PTAT (about +0.39 mV/K). A stack of equal diode-connected
devices divides the node in a fixed ratio, so the divider of this cut (N = 20 equal 72/0.5 um
units, k = 2 between the taps, no threshold or inversion difference) passes the whole drift to
the trip: code 16 read 0.932, 1.018 and 1.156 V at 0, 27 and 70 C at ss, and the same within
5 mV at tt and ff (``bench/divider_study.sp``, code 16, en and trim_mode low, trips from 2 mV/ms ramps,
with the nanoamp reference). The code-16 trip at 27 C is within 1.000 V +- 80 mV at all three
corners (1.018 V at ss), but nothing of the drift is cancelled.

We searched, with the same deck and its driver ``bench/divider_study.py``, for unit kinds whose
threshold differences have a temperature slope and move in opposite directions over process.
Against short tap units, long units (L 0.5 um) have a lower threshold and narrow units (0.15 um
fingers at L 0.13 um) a higher one, and the two shifts have opposite signs from ss to ff. The best
candidate had N = 23 units: five tap units (96/0.18 um) between the taps (k = 5), eleven long
units (80/0.5 um) and seven narrow units (72/0.13 um, 480 fingers). Its code-16 rising trip:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C (V)
     - 27 C (V)
     - 70 C (V)
     - Drift cancelled
     - Divider current at 1.1 V (nA)
   * - ss
     - 0.9953
     - 0.9954
     - 1.0056
     - 95%
     - 0.13
   * - tt
     - 1.0092
     - 0.9957
     - 0.9966
     - 106%
     - 1.36
   * - ff
     - 1.0154
     - 1.0077
     - 1.0162
     - 100%
     - 12.1

In the study deck it meets both aims (two thirds of the drift cancelled, code 16 within
1.000 V +- 80 mV), with 12 mV between ss and ff. It failed in the whole circuit, so this cut keeps
the equal-unit divider. One sign-off run with it (schematic) showed:

- Power-up at 10 V/ms to 0.90 V, typical: en rose to 0.899 V and the rail to 898 mV. The stack is
  not linear, so its ramp-compensation capacitors can match either its slope near the trip (which
  the fast fall needs) or its chord from 0 V (which power-up needs), not both. The capacitors were
  set to the slope, 0.148 of the node, against a chord of about 0.12, so a fast ramp from 0 V
  read as above the trip.
- Slow corner: the divider draws 0.13 nA, and the trips bench read a rising trip of 0.746 V with
  317 mV of hysteresis after trimming to code 30.
- Trim step and range at typical: 6.2 mV and -92/+83 mV, because the taps span 5/23 of the node
  rather than 2/20, which is below the specification's 110 mV each way. The unit-to-tail ratio
  would have to grow by about 1.4.
- The divider's current spreads by a factor of about 90 over process (12 nA at ff and 70 C), and
  at ss and 0 C the stack carries only about 15 pA, so its taps take tens to hundreds of
  milliseconds to recover from any capacitive error.
- A second capacitor set, with the static ratio for en low and the slope for en high, kept the
  rail at 0.06 mV on the 10 V/ms power-up at typical but raised en to 0.120 V (limit 0.1 V), and
  gave 569 mV of hysteresis at slow (``signoff sim``, schematic).

Geometry compensation is still the way to cancel the drift, but it needs a stack whose static and
small-signal ratios agree, or one that carries much more current at the slow corner. The
candidate also halved the divider's own mismatch (8.6 mV against 14.3 mV at the node, 40 kit
mismatch samples of the divider alone, tt, 27 C).

Before the three-kind divider below, the held trip had these recorded attempts, all on the
schematic:

1. The equal-unit divider of the first cut: 0.915 to 0.921 V at 0 C and 1.136 to 1.140 V at
   70 C over the three corners (first whole sign-off run), against 1.000 V +- 60 mV. The drawn
   equal-unit core read 0.907 to 0.917 V and 1.121 to 1.134 V (CI run of f036a11, extracted).
2. The geometry-compensated candidate above in the whole circuit: the drift was cancelled in
   the study deck, but power-up at 10 V/ms raised en to 0.899 V, the slow corner trimmed to a
   0.746 V trip with 317 mV of hysteresis, and the trim range fell to -92/+83 mV.
3. The same candidate with a second capacitor set (static ratio for en low, slope for en high):
   the rail stayed at 0.06 mV on the fast power-up, but en still rose to 0.120 V and the slow
   corner showed 569 mV of hysteresis. This used the same candidate as the second, so it is not
   a distinct attempt.

The candidate failed because a compensating stack is affine: its tap difference is a*V + b(T),
and with its chord (0.12) below its slope (0.148), b was negative, so a fast ramp divided by
capacitors at the slope read the trip near 0.81 V. It also carried only 15 pA at ss, 0 C.

DC sweeps near the trip at ss and 0 C are not to be trusted: ngspice returned converged operating
points whose stack currents differed by up to 100 times, whatever itl2, vntol, reltol, rshunt,
the solver or the sweep step was. The study therefore takes only currents and headroom from DC
and reads each trip as the mean of the two crossings of a 2 mV/ms triangle.

The study script has no tests of its own yet; it is a design aid and gates nothing.

Three-kind divider
------------------

The divider now holds 18 diode-connected sg13_lv PMOS units of three kinds in one stack. A tap
unit sits alone between the taps, and wide and narrow units alternate on each side of it. All
units carry one current, so the rising trip is the node voltage at which the tap unit's Vsg
equals the pair's offset, and it is the sum of every unit's Vsg at that current. The wide
units' threshold falls and the narrow units' threshold rises from ss to ff, so their process
shifts cancel in the sum, and their temperature slopes against the tap unit's cancel the PTAT
offset.

.. list-table::
   :header-rows: 1

   * - Kind
     - Units
     - Device
     - Fingers
   * - tap
     - XD9
     - 20.1/0.25 um
     - 134 of 0.15 um
   * - wide
     - XD1, 3, 5, 7, 10, 12, 14, 16, 18
     - 268/0.35 um
     - 134 of 2 um
   * - narrow
     - XD2, 4, 6, 8, 11, 13, 15, 17
     - 168.3/0.13 um
     - 1122 of 0.15 um

casc is taken three units above tap_hi, and the hysteresis switch shorts the top wide and
narrow units (XD17 and XD18).

Screen
~~~~~~

``bench/divider_screen.py`` ranks stacks from single-device curves. It sweeps diode-connected
units of 40 finger geometries (0.15 to 2 um by 0.13 to 2 um) at ss, tt and ff and 0, 27 and
70 C, and reads the pair's offset at code 16 from the pair, the reference and the trim array
driven by ideal taps: 93.0, 101.8 and 116.0 mV at 0, 27 and 70 C, the same within 0.3 mV at the
three processes. Trim at 27 C scales the offset, since n UT ln(27 M) stays PTAT at any code.
For each stack it gives the held trip after a 27 C trim, the code-16 trip, b = D - aV at the
rising trip, the hysteresis section's Vsg at the trip current and the current at ss, 0 C.

- Two-kind stacks (a tap kind and one other) spread the code-16 trip by 300 mV or more over
  process.
- Every three-kind stack that met the screen used the 0.15/0.13 um narrow finger. Wider fingers
  lose most of the narrow-width shift.
- At 50 pA at ss, 0 C the narrow units need about 1,000 fingers each, and the smallest passing
  stacks had about 7,000 fingers in all.
- With 16 to 19 units the section of one wide and one narrow unit carries close to 100 mV, as
  the hysteresis needs. Thirteen units, as in the earlier lead, put 147 to 153 mV across it.

The chosen stack, in the screen:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising trip, 0 / 27 / 70 C (V)
     - Chord D/V at the rising trip
     - Slope a
     - b (mV)
     - Falling trip (V)
     - Chord and slope at the falling trip
   * - ss
     - 0.9939 / 1.0000 / 1.0085
     - 0.091 / 0.099 / 0.112
     - 0.074 / 0.075 / 0.077
     - +16.8 / +23.6 / +35.1
     - 0.884 / 0.890 / 0.900
     - 0.102 to 0.125, 0.083 to 0.087
   * - tt
     - 0.9985 / 1.0000 / 1.0108
     - 0.096 / 0.105 / 0.118
     - 0.068 / 0.070 / 0.072
     - +28.3 / +35.5 / +46.5
     - 0.891 / 0.894 / 0.905
     - 0.108 to 0.132, 0.076 to 0.081
   * - ff
     - 1.0038 / 1.0000 / 1.0029
     - 0.090 / 0.099 / 0.113
     - 0.071 / 0.073 / 0.077
     - +19.6 / +26.4 / +36.3
     - 0.898 / 0.896 / 0.900
     - 0.101 to 0.126, 0.080 to 0.086

The chord is above the slope everywhere (b > 0), so a fast rise trips late. The stack carries
50 pA at ss, 0 C at the trip, 4.0 nA at tt, 27 C and 253 nA at ff, 70 C.

Study deck
~~~~~~~~~~

``python3 bench/divider_study.py`` (code 16, en low, the reference, pair, trim array and
hysteresis block, trips from 2 mV/ms triangles, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C (V)
     - 27 C (V)
     - 70 C (V)
     - Drift cancelled
     - Stack current at 1.1 V, 27 C
   * - ss
     - 1.0274
     - 1.0361
     - 1.0490
     - 91%
     - 0.37 nA
   * - tt
     - 0.9566
     - 0.9559
     - 0.9635
     - 97%
     - 4.89 nA
   * - ff
     - 1.0321
     - 1.0307
     - 1.0378
     - 98%
     - 54.0 nA

Trimmed at 27 C that is -8.7 to +12.9 mV over 0 to 70 C at every process, and code 16 lies
within 1.000 V +- 44 mV at the three corners. casc sits 97 to 130 mV above tap_hi at 0.75 V.

Ramp capacitors
~~~~~~~~~~~~~~~

One capacitor set, with each tap's top and bottom plates sized from 100 kHz AC runs of the core
with the reference at 0.90 V, solved for the tap's own loads from two runs with different top
plates. The taps divide a fast ramp at 0.435 to 0.439 (tap_lo) and 0.512 to 0.515 (tap_hi) over
the three corners, 0.074 to 0.080 between them. With en high the en-coupled capacitor (0.9% of
the tap_hi total) and the shorted section give 0.083 to 0.090, against a static slope of 0.076
to 0.087 with the section shorted.

``bench/fast_rise.sp`` shows the late trip directly: trimmed at 27 C, the node rises at
10 V/ms from 0 to 1.3 V, and the trip on the ramp is where the tap difference reaches the value
it had at the static trip (read at 1 mV/ms), so the comparator's delay is left out. One run at
each process (``make fast-rise``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Static trip, 0 / 27 / 70 C (V)
     - Later on the 10 V/ms rise by (mV)
   * - ss, wcs
     - 11
     - 0.9927 / 0.9991 / 1.0079
     - 306 / 295 / 80
   * - tt
     - 21
     - 0.9952 / 0.9965 / 1.0072
     - 159 / 31 / 1.7
   * - ff, bcs
     - 11
     - 0.9972 / 0.9932 / 0.9967
     - 1.7 / 0.8 / 0.2

The trip on the fast rise is at or above the static trip at every corner and temperature. At ss
the taps follow the capacitors' ratio for tens of milliseconds, so the comparator waits for the
stack to settle.

Settling
~~~~~~~~

After a 1 ms rise to 1.000 V (code 16, en low) the tap difference is within 0.1 mV of its final
value after 1.0 ms at tt, 27 C, 5.4 ms at ss, 27 C (cap wcs) and 27.5 ms at ss, 0 C. The
equal-unit stack was still moving by 1.7 mV of tap difference between 200 and 400 ms at ss,
0 C. The trim trials of the benches hold for 6 ms at vtest at 27 C. The search bench still
waits 120 ms after trim mode rises and decides on a 20 ms clock; its wait now has a margin of
more than four over the settling at ss, 0 C.

Whole circuit
~~~~~~~~~~~~~

The benches now trim at 27 C at their corner's process and then measure at the corner's
temperature. One ``signoff sim`` of each bench at each corner, with the core as its schematic
(estimated wire loads):

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
   * - function, no_chatter
     - 1, 2
     - 1, 2
     - 1, 2
   * - held_rise_trip, 0 and 70 C (V)
     - 0.989, 1.000
     - 0.992, 1.005
     - 1.002, 1.000
   * - trimmed_rise_trip, 16 samples (V)
     - 0.9901 to 0.9970
     - 0.9909 to 1.0032
     - 0.9903 to 0.9999
   * - search_code (codes)
     - 1
     - 0
     - 1
   * - hysteresis (mV)
     - 100.7
     - 104.2
     - 91.4
   * - trim_step (mV, at most 9)
     - 8.73
     - 8.18
     - **9.26**
   * - trim_range_down, trim_range_up (mV)
     - 124.4, 122.9
     - 118.1, 116.7
     - 122.4, 122.7
   * - fall_response (us, at most 30)
     - **34.3**
     - **58.9**
     - 15.4
   * - powerup_rail (mV), powerup_enable (V)
     - 0.06, 0.007
     - 0.03, 0.014
     - 2.76, 0.006
   * - gmin_invariance (mV), untrimmed_sigma (mV)
     - 0.0004, 24.7
     -
     -
   * - quiescent at 1.1 V (nA)
     - 16.9
     -
     -
   * - header_drop (mV at 0.95 V), header_leakage (nA)
     -
     - 10.8
     - 32.6

The untrimmed sigma rose from 14 mV to 25 mV: the tap unit's own threshold mismatch moves the
trip by the stack's gain over it, about 13 times. Code 16 spreads over 44 mV with process, so
the trim range still covers three sigma at typ, as the trimmed trip on 16 samples shows. The
quiescent current rose from 9.9 to 16.9 nA with the stack's 4.9 nA and the two tail units.

``make powerup-samples`` ran the power-up bench at slow on eight mismatch samples (schematic
core, each trimmed at 27 C, codes 4 to 16): en stayed below 0.0175 V and the rail below 0.032 mV
on every sample, against 0.1 V and 50 mV.

The seven-unit tail makes a trim unit 1/210 of the tail, so that a code still moves the node by
about 8 mV through the smaller slope. The largest step at fast, 9.26 mV between codes 30 and 31,
comes from the steps growing with the code and the bit-0 alternation of the thin-oxide steering
switches' gate current, which stand in the trim-step note.

Held trip
~~~~~~~~~~~~~~~~~~~~~~~~~

This is the third distinct attempt at the held trip (the second and third above used one
candidate). It meets the row on the schematic at every corner. It still has to be shown on the
drawn core (see the core layout).

Core layout
-----------

The core (pair, divider and trim array) is drawn by ``layout/core.tcl``, one Magic script that
places the kit's device generators and wires them; ``make layout`` writes
``build/layout/core.mag`` and ``core.gds``, and ``signoff/core.toml`` checks the cell and runs
trimmed_rise_trip_extracted on its extraction. The reference and the hysteresis switch stay
schematic beside it in ``hanto_analog``. The sizes sit in a table at the top of the script, so a
new width, length or unit count is one line.

.. image:: core_layout.png

The cell is built from bands stacked upwards, right of a bank of Metal4 trunks that carries every
port but cmp and every net shared between bands:

- Trim column: the 33 P units of the trim array (0.15/48 um), one above the other, with a dummy at
  each end and nwell ties at the bottom, around the middle unit and at the top. Each group (16, 8,
  4, 2 and 1 units, and the series pair of the half unit) takes pairs of slots mirrored about the
  middle unit, the group with the largest share still to place going next, so every group has its
  centroid at the middle. The single unit of bit 0 is the middle unit.
- Tail column: XMT1 to XMT7 (0.15/64 um) and the cascode buffer's two series units XBT1 and
  XBT2, between two dummies.
- Switch row: the twelve thick-oxide steering switches (sg13_hv_pmos 1/0.45 um, in one row with
  their rings on vsto) and the code inverters of the trim array.
- Input row: 13 fingers of XMB, XMA, 14 fingers of XMB, with a dummy at each end. One row of 27
  equal fingers cannot be symmetric about a 28th, so the centroid of XMB sits half a finger pitch
  (2.8 um) to the right of XMA.
- Stage row: XMCA, XMCB, XMPD, XMPO, XMP2, XMN2A and XMN2B, in the order of the script's table.
  The cascodes sit next to the trunk bank and the mirror beside them, so md and fo only join
  neighbouring devices. XMN2A starts at the drain of XMP2, and cmp runs over it to the drain of
  XMN2B. The cmp port is labelled on its track at the drain of XMP2 and has no trunk.
- Divider block: eleven bands of the three-kind stack, described below.
- The five MIM capacitors are stacked at the left edge, on Metal5 and TopMetal1, over the two
  columns and the left end of the rows.

The divider is drawn as eleven bands above the stage row, each a row of units with its own
channel of Metal3 tracks. Each wide unit is two devices of 67 fingers, each narrow unit six
devices of 187 fingers and the tap unit two devices of 67 fingers, so the drawn fingers add up to
the netlist's. The devices of a unit are stacked so that neighbours share a guard-ring bar, which
puts the unit in one nwell tied to its source and lets one Metal2 riser reach a terminal in every
copy. Eight bands hold one narrow and one wide unit each, and the narrow column changes sides
from band to band. The tap unit sits in the middle band between the two devices of XD10, the odd
ninth wide unit, which therefore has two wells of its own. A dummy of each kind closes the block
at the top and at the bottom. The plan is point-symmetric about the tap unit, so the three kinds
and the lower and upper stacks have their finger-weighted centroids at one point (104.1,
191.4 um in the cell). Every unit is diode-connected, so its gate strips are tied to the drains on
Metal1 and only the first drain of each device rises to the channel, which took the capacitance
across a narrow unit from 733 to 514 fF. The block is 161 by 151 um, and the core is now 186.8 by
268.8 um (50225 um2), 69 um taller than the plan's 200 um.

Magic extracts one device a finger, 10887 in all (10316 divider fingers and 466 dummy fingers),
which ngspice could not run within CI. ``make extract`` therefore runs ``signoff extract`` on
``layout/extract.toml`` and merges the fingers of each drawn device with ``tools/merge_fingers.py``
into 64 devices, as the schematic has them (one mismatch draw a unit, summed widths and junction
areas, every wiring capacitor kept). Both sign-off configurations name that netlist as the core's
``extracted``, and signoff checks that it matches the schematic and holds Magic's capacitance.

Wiring capacitance of the three-kind layout (``signoff extract``, before the 1% resize of the
tap_hi capacitors): tap_lo 777 fF in all (88.5 fF to vss, 514 fF across XD8), tap_hi 250 fF (24.5
fF to vss, 97.9 fF across the tap unit), casc 644 fF, sa 31.2 fF, sb 69.8 fF, cs 48.7 fF, fo 6.7
fF, md 11.2 fF and cmp 8.1 fF. te0 keeps 0.19 fF to casc, 0.02 fF to tap_lo and 0.01 fF to tap_hi.
The coupling across the tap unit lowered the fast-ramp division of the taps, so XCTH and XCBH were
resized on 100 kHz AC runs of the merged extraction. The tables below are from the equal-unit
layout that came before.

With the thick-oxide steering switches, the cascode buffer (a row of its four 0.5/16 um devices
above the stage row) and a sixth MIM capacitor (XCSA on sa), the core is 189.2 by 284.0 um. Three
changes of the plan keep the strap lines off the divider:

- The code and mode inputs (te4 to te0 and trim_mode) are labelled at the bottom edge, next to the
  switch row, so their trunks end there. Run up to the top edge beside the divider's trunks, te0
  took 2.1 fF from n2 and te1 to te4 took 0.28 to 0.55 fF from tap_hi.
- The capacitors start above the switch row, so no divider trunk runs down beside the te trunks
  to reach a plate.
- A vss track separates cmp from the other nets of the stage row. cmp had 2.3 fF to nbias, which
  pulled nbias down 1.2% while cmp fell before each rising trip.

Largest coupling of each strap line to any divider node (tap_lo, tap_hi, casc_tap, hys and the 14
inner nodes), from ``signoff extract`` of this layout, fingers merged:

.. list-table::
   :header-rows: 1

   * - Line
     - Largest coupling to a divider node
     - To sa
     - To sb
   * - te4, te3, te2, te1
     - below 0.0001 fF
     - 0.06 fF each
     - 0.93 to 1.29 fF
   * - te0
     - below 0.0001 fF
     - 3.71 fF
     - 0.84 fF
   * - teb4 to teb0
     - below 0.0001 fF
     - 0.55 fF each
     - 0.02 to 0.10 fF
   * - trim_mode
     - 0.011 fF (tap_lo)
     - 0.61 fF
     - 0.10 fF
   * - tmb
     - below 0.0001 fF
     - 0
     - 1.86 fF

Every line is below the 0.05 fF that we set for the divider's nodes. The cascode gates' node casc
(23.6 fF) is the buffer's output and no longer a divider node. sa and sb, which clear within
microseconds through the cascodes, keep up to 3.7 fF from the strap lines. Their wiring is 47.8 and
81.3 fF; with XCSA's 45 fF, sa now carries about as much as sb with its 27 drains.

Rows route on Metal3 tracks in a channel above the row, reached by Metal2 risers from every
terminal; columns leave on Metal3 stubs to the trunks. Dummies are tied to the rail of their row
(vss for NMOS, vsto for PMOS), so LVS drops them as shorted devices.

The track order of each row is set in the script's plan. The pair's nodes take the ends of a
channel or have a spare track beside them, because long adjacent tracks at the 0.5 um pitch gave
most of the coupling between them:

- Switch row: sa at the bottom and sb at the top, each with a spare track inside.
- Input row: cs, sa, vss, tap_lo, tap_hi and sb from the devices upwards, with spare tracks around
  sa and below sb.
- Stage row: md, fo and cmp nearest the devices, a spare track after each, then the other nets.

The cs, sa and sb trunks also have a spare slot to their left.

Points that an experienced reader would not expect:

- The kit's cmim generator limits a side to 30 um, but XCTL (37.08 um) and XCBL (38.55 um) are
  larger. The kit's rules limit a single MIM only by area (MIM.g, 5625 um2, in the maximal deck),
  so the script calls the generator's drawing routine directly and keeps the netlist's sizes.
- The generator's 0.15 um fingers break M1.b and M1.d as drawn. The script shortens their poly
  contact to 90 % of the gate and adds Metal1 pads on the side of each contact away from the
  gate. A guard ring with no bottom gate contact cuts into the PMOS gate's pSD enclosure (pSD.i),
  so ringed devices get both contacts.
- LU.a asks for an nwell tie within 20 um of every P+ diffusion, which the 49 um trim column
  meets only with the extra ties around its middle.
- The drawn blocks have no wire-load capacitors in their netlists any more; the extraction
  supplies them.
- The generator draws an even finger count with drains at both ends, the reverse of the kit's
  area formula. The divider's as, ad, ps and pd are those of the drawn device (as=13.7p,
  ad=24.5p, ps=72.8u, pd=145.4u).
- The gate heads of a ringed PMOS lie over its own nwell, so each mirror device adds about 3 fF
  from md to vsto that no routing can remove. It is most of the wiring on md.

Figures of ``signoff run signoff/core.toml --only drc,lvs`` and of ``signoff extract`` on the
current layout (capacitance only):

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - KLayout DRC (kit deck, no density or antenna rules)
     - no violation
   * - LVS (netgen)
     - 96 devices and 13 ports match
   * - Transistors in the extraction
     - 147, of which 44 are divider fingers
   * - Cell size
     - 183.8 by 165.4 um (30409 um2)
   * - Wiring capacitance
     - 1952 fF
   * - trimmed_rise_trip_extracted (0.985 to 1.015 V)
     - not run on this layout

Wiring capacitance per net (sum of every capacitor on the net in ``build/extracted/core.spice``),
against the previous layout with ng=8 divider devices and the stage row ordered XMCA, XMCB,
XMN2A, XMPD, XMPO, XMP2, XMN2B:

.. list-table::
   :header-rows: 1

   * - Net
     - Previous layout
     - Current layout
   * - xpair_fo
     - 30.0 fF
     - 7.0 fF
   * - xpair_md
     - 34.4 fF
     - 11.3 fF
   * - cmp
     - 32.7 fF
     - 8.3 fF
   * - sa
     - 49.3 fF
     - 29.8 fF
   * - sb
     - 80.4 fF
     - 68.6 fF
   * - xpair_cs
     - 55.5 fF
     - 44.3 fF
   * - tap_hi
     - 153.9 fF
     - 145.2 fF
   * - tap_lo
     - 262.9 fF
     - 260.2 fF

The input row now sets the width. The divider row is 123 um wide and 38 um tall, and the area
right of the two columns is still empty. casc's trunk now sits behind those of sa and sb, with a
spare slot, and a spare track keeps it off hys in the divider's channel, which took its coupling
to te0 from 5.5 to 0.6 fF and to hys from 12.8 to 4.3 fF (see the timestep stops and the trim
sweep readings above). A first try with only a spare slot next to te0 left 2.2 fF, and bit 0
still read 2.5 to 6 mV short in the code sweep at typ and slow. The wiring figures above are from
the current layout.

The previous layout gave 0.9951 to 1.0081 V on trimmed_rise_trip_extracted (16 samples, mean
1.0038 V, codes 9 to 19).

In two of the 16 samples, three of the 35 trip-read transients stopped with 'timestep too
small' as the Schmitt stage switched, as described above. The search bench now reruns such a
read once with the step limited to 5 us and prints the number of reruns as ``reruns``. All three
reruns finished, and a second stop, or a stop in the search itself, still voids the run.

Cascode buffer and tester timing
--------------------------------

The cascode gates (XMCA and XMCB) sat on casc, the divider node three units above tap_hi. The
stack carries about 50 pA at ss, 0 C, so charge put on that node stays for tens of milliseconds.
There a te0 edge through 0.6 fF stepped casc by 5.2 mV and the tap difference by 0.16 mV with no
decay in 40 ms, and the search at slow, which decided on a 20 ms clock, once landed three codes
off (review finding 21).

The cascode gates now take casc from a unity-gain amplifier, ``netlist/cascode_buffer.spice``,
whose input is that same divider node (casc_tap in the core). The node stays where it was, three
units above tap_hi, so the cascodes keep their level, and the divider now sees only the input
device's gate. A strap edge or a cascode's charge on casc is returned by the amplifier within
tens of microseconds.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Drain, gate, source
     - Role
   * - XMI
     - sg13_lv_nmos 0.5/16 um
     - d1, casc_tap, cb
     - input
   * - XMF
     - sg13_lv_nmos 0.5/16 um
     - casc, casc, cb
     - feedback input
   * - XMPD
     - sg13_lv_pmos 0.5/16 um
     - d1, d1, vsto
     - mirror diode
   * - XMPO
     - sg13_lv_pmos 0.5/16 um
     - casc, d1, vsto
     - mirror output
   * - XMT1, XMT2
     - sg13_lv_nmos 0.15/64 um each, in series
     - cb, nbias, tail and tail, nbias, vss
     - half an N unit, 0.25 nA at typ

We tried an NMOS source follower on a divider node first, biased by an N unit. Set at ss, 0 C for
the old cascode level, it lifted casc by 76 mV at tt, 27 C and by 143 mV at ff, 70 C (0.85 V node),
which left XMCA 20 mV of Vds, because the follower's Vgs moves with the NMOS threshold and the
stack's units do not. In the amplifier, a 2/4 um pair left casc 23 mV high at ff, 70 C: XMF's Vds
is its own Vgs, which a wide or short lv NMOS takes below 4 UT there. The long, narrow pair and
mirror bring that to 7 to 8 mV. These were short study runs on the schematic, not kept as benches.

``make cascode-buffer`` reads the amplifier in the core at code 16 in trim mode, from an operating
point (checked against a transient at ss, 0 C) and an AC run. Its loop gain is H/(1 - H) for the
closed-loop response H, since the output feeds the inverting input directly. Schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Node (V)
     - Offset of casc (mV)
     - Unity-gain frequency (kHz)
     - Phase margin (degrees)
   * - ss, 0 C
     - 0.75, 1.0
     - -0.9, +0.5
     - 12.7, 13.9
     - 73.9, 71.9
   * - tt, 27 C
     - 0.75, 1.0
     - +0.3, +1.8
     - 12.3, 13.7
     - 74.1, 70.6
   * - ff, 70 C
     - 0.75, 1.0
     - +8.4, +7.0
     - 22.7, 25.9
     - 75.7, 71.0

Headroom from 100 ms transients at code 0 in trim mode (schematic): at 0.75 V, ss, 0 C, XMA has
106.9 mV of Vds and XMCA 104.9 mV (107.6 and 104.0 mV with casc on the divider), against 100 mV. At
1.0 V XMA reads 145, 173 and 206 mV and XMCA 199, 185 and 172 mV at slow, typ and fast, and at
0.85 V, ff, 70 C XMCA keeps 117 mV. The lower tail device XMT2 sits at 20 to 28 mV, as the series
units of the reference do.

Settling
~~~~~~~~

``make settling`` follows the tester's procedure on the schematic: the node rises to vtest in 1 ms
with trim_mode low and ties at code 0, so en is high, and trim_mode rises 20 ms later. That
releases the hysteresis and sets the first trial (code 16). The criterion is the tap difference
within 0.1 mV of its final value, read just before the first clock edge 250 ms later, and the
time constant is taken from the last fall of the error from 0.4 to 0.1 mV. The same bench reads a
power-up at code 31 in normal mode, as a trip read's hold sees it.

.. list-table::
   :header-rows: 1

   * - Corner
     - After trim_mode rises: 0.1 mV, time constant, five time constants (ms)
     - After a 1 ms rise: 0.1 mV, time constant (ms)
     - Decisions (ms)
   * - ss, 0 C
     - 47, 15.3, 77
     - 18.7, 11.9
     - 0.04 to 0.06
   * - ss, 27 C
     - 8.6, 2.6, 13
     - 2.5, 1.6
     - 0.03 to 0.11
   * - tt, 27 C
     - 0.64, 0.20, 1.0
     - 0.02, 0.01
     - 0.001 to 1.2
   * - ff, 70 C
     - 0.010, 0.003, 0.017
     - 0.02, 0.01
     - 0.005 to 0.02

The five time constants are the figures for the datasheet. The tester now waits 80 ms after
trim_mode rises, every trip read holds 60 ms before its ramp, and the clock is 5 ms. After a
decision the comparator's swing moves the tap difference through the input pair's gates, by up to
0.29 mV at ss, 0 C, and it is back within 0.02 mV 5 ms later. The slowest decision, 1.2 ms at
typ, came where the last trial lay a small fraction of a step from vtest, so a late decision there
costs at most one code. With 0.6 fF from te0 to casc, the buffered core's tap difference after
every edge stays within 5 uV of the run without it, where with casc on the divider the same
coupling moved it by 55 uV 1 ms after each te0 edge (ss, 0 C).

Code sweep
~~~~~~~~~~

The code sweep still reads every code in one transient, but the node now stands still for 5 to
7.5 ms at every code step and then rises at 2 mV/ms, so each trip is read from a settled code.
Separate transients from 0 V for every code (10 ms hold, 1 mV/ms) gave the steps and ranges of the
earlier rising sweep within 0.02 mV at typ once the buffer was in, took 10% longer, and twice
stopped with 'timestep too small' at the reference's node pa, which voids a deck's run. Bit 0 no
longer reads early at typ and slow: the steps that set it average 8.12 and 7.66 mV and those that
clear it 7.84 and 7.48 mV. At fast they still differ (8.36 and 7.42 mV), from the thin-oxide
switches' gate current, and the largest step stays 9.24 mV between codes 30 and 31.

Whole circuit
~~~~~~~~~~~~~

One ``signoff sim`` of each bench at each corner with ``--schematic`` (the core as its netlist,
the buffer with its estimated wire loads), nominal unless a row takes samples:

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
   * - function, no_chatter
     - 1, 2
     - 1, 2
     - 1, 2
   * - search_code (codes)
     - 0
     - 0
     - 1
   * - trimmed_rise_trip, 16 samples (V)
     - 0.9909 to 0.9981
     -
     -
   * - held_rise_trip, 0 and 70 C (V)
     - 0.997, 1.009
     - 0.992, 1.005
     - 1.002, 1.000
   * - hysteresis (mV)
     - 100.7
     - 106.6
     - 91.3
   * - trim_step (mV, at most 9)
     - 8.64
     - 8.17
     - **9.24**
   * - trim_range_down, trim_range_up (mV)
     - 124.4, 123.1
     - 118.2, 116.6
     - 122.4, 122.7
   * - fall_response (us)
     - 24.5
     - 10.0
     - 11.2
   * - powerup_rail (mV), powerup_enable (V)
     - 0.06, 0.007
     - 0.03, 0.014
     - 2.76, 0.006
   * - bias_startup
     - 1
     - 1
     - 1
   * - gmin_invariance (mV)
     - 0.0004
     -
     -
   * - quiescent at 1.1 V (nA)
     - 17.06
     -
     -
   * - header_drop (mV at 0.95 V), header_leakage (nA)
     -
     - 10.8
     - 32.6

The quiescent current rose by 0.20 nA from 16.86 nA. With casc on the divider, the same fall
bench on the same schematic reads 22.6, 2.5 and 10.5 us, so the buffer costs 2 us at typ and
7.5 us at slow. We have not traced where that time goes.

Wall time of each run with ``-j 2`` on a machine shared by other jobs, in seconds:

.. list-table::
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - fast
   * - search (16 samples at typ)
     - 61 (509)
     - 44
     - 83
   * - held
     - 73
     - 64
     - 61
   * - trimsweep
     - 313
     - 316
     - 304
   * - cycle
     - 327
     - 424
     - 352
   * - trips
     - 87
     - 103
     - 95
   * - powerup
     - 236
     - 306
     - 323
   * - fall
     - 120
     - 251
     - 122
   * - iq, untrimmed, header
     - 51, 36, -
     - -, -, 90
     - -, -, 84

The search's own transient is now 123.5 ms in place of 231 ms and each trip read 121 ms in place
of 181 ms. The code sweep at typ took 352 s with the node rising through each step and 313 s with
the pauses. No whole ``signoff run`` was made with these changes.

Every figure above is from the schematic. The core has since been redrawn with the buffer, the
thick-oxide switches and XCSA, with every strap line under 0.011 fF to a divider node (core
layout, above).

With the core extracted
~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 83ec953 (fresh clone, the whole ``signoff run`` on the redrawn core, fingers merged)
read:

- search_code 0, 0 and 1 at typ, slow and fast, with the trimmed trip at 0.9899 to 0.9977 V over
  16 samples at typ;
- trim_step 8.40, 8.01 and 8.24 mV, ranges 118.2 to 124.6 mV down and 116.0 to 122.3 mV up;
- held trip 0.997 and 1.009 V at typ, 0.994 and 1.005 V at slow, 1.002 and 1.000 V at fast (0 and
  70 C);
- hysteresis 101.2, 103.3 and 91.3 mV, quiescent 16.99 nA at typ;
- fall_response 41.6 us at typ, 16.8 us at slow and at fast. Before the buffer and XCSA the same
  bench read 54.7, 41.8 and 21.2 us on the extracted core. typ still misses, since nothing limits
  fo's swing yet (fall response).

The untrimmed bench with its 2 us step limit ran through at every corner and on all 16 samples
(gmin shift at most 0.003 mV, untrimmed sigma 26.5 mV). The search bench still stopped once with
'timestep too small' (cause unrecorded, 0.09 to 0.10 s in) in 5 of its 16 samples at typ; each of
those read attempts was rerun with a 5 us step limit, as the bench does, and every sample gave a
value.
