Design review
=============

The plan was reviewed five times by reading, before and after the first netlists, and the cases
below were then taken through the shortest run that shows them. Each row gives the failing case,
its severity, what was done about it and the run or row that now covers it. Rows marked *open*
stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Fall at ss, 0 C: a tail biased from the divider fell to about 0.15 nA and the comparator
       output carried about 0.2 pF, so the gate moved 0.2 to 0.9 ms after the crossing.
     - blocker
     - Self-biased nanoamp reference for the tail, cascoded first stage with a small output node,
       second stage copying the mirror diode. The fall is timed from the static falling
       threshold read in the same transient.
     - fall_response at every corner; search_code at slow; bias_startup
   * - 2
     - Power-up at 0.1 and 10 V/ms: trim units in the pair put 17 to 34 pF on a tap, and the
       charging current raised the tap difference so that en rose below 0.90 V.
     - blocker
     - Trim units moved out of the pair onto a static bias; cmim ramp compensation from vsto to
       each tap.
     - powerup_rail, powerup_enable at both ramps and every corner
   * - 3
     - Search at typical: a half unit present only in trim mode shifted the trip by a quarter
       step, so the search could land a step off.
     - major
     - The half unit is always present, on the 1x side in normal mode and on the 27x side in
       trim mode.
     - trimmed_rise_trip on 16 samples (the code sweep no longer reads the half unit's shift: it
       now reads every code in trim mode)
   * - 4
     - Code-16 trip at ss and ff: a threshold difference between tap devices, multiplied by N-k,
       can move the trip beyond the trim range.
     - major
     - The divider study reports N, k, the source of the difference and the code-16 trip at ss,
       tt and ff against 1.000 V +- 80 mV (see the design notes).
     - untrimmed rise_v at every corner; held_rise_trip; search_code
   * - 5
     - Codes 0 and 31 at the corners trip outside 0.75 to 1.2 V, so hysteresis and gmin rows
       read at those codes could not run.
     - major
     - Hysteresis is read at the code that trims each corner, gmin at code 16, and the code
       sweep ramps to 1.22 V, above code 31 at every corner.
     - hysteresis, gmin_invariance, trim_step, trim_range_up
   * - 6
     - Quiescent current with the routed logic: decap fill and port buffers add about 17 nA.
     - major
     - The flow fills with sg13g2_fill cells only and adds no port buffers; the iq bench takes
       the routed netlist once the flow exists.
     - quiescent (synthesised netlist now, routed netlist once built)
   * - 7
     - Trim mode entered with en high: the released hysteresis moves the taps for milliseconds
       and the first decision is taken on a moving tap.
     - major
     - The tester waits five tap time constants after raising trim_mode; the search bench does
       the same, entering with en high.
     - search_code at every corner
   * - 8
     - Held trip at fast, 70 C, one code off: the budget left out the one-code tolerance and the
       tilt from trimming a PTAT offset.
     - minor
     - Residual drift budgeted at 35 mV, so the divider must cancel at least 75% of the drift.
     - held_rise_trip
   * - 9
     - Wrong tester inputs (node at 1.2 V, trim_mode raised from 0 V, early clock) still ended
       with done high and a plausible code.
     - minor
     - The procedure holds the node at vtest and resets with trim_mode low; codes 0 and 31 flag
       a part out of range.
     - search bench; logic_reset once built
   * - 10
     - Fall at ss, 0 C: the trim units' gates on the mirror diode made the mirror lag by 70 to
       135 us.
     - blocker
     - Trim units on the reference's static bias, steered into the pair's drains below the
       cascodes; the signal mirror is two small devices. The fall at slow is still open for
       another reason (row 15).
     - fall_response at slow
   * - 11
     - Header turn-on: the rail load pulls the node down while the hysteresis arrives only
       through the tap time constant, so the header chatters.
     - major
     - The hysteresis (switch and coupling capacitor) is driven from connect, ahead of the header
       gate, and the header opens over 10 to 20 us through a starved pull-down, so the rail's first
       charge arrives after the hysteresis (see row 20). en couples into tap_hi only (row 18).
     - no_chatter at every corner
   * - 12
     - Fall bench started before the hysteresis had settled: the gate could move before the timed
       crossing and pass with a negative delay.
     - major
     - The node is held above the falling threshold and at the top level for five tap time
       constants each (200 ms below 10 C, where the divider carries 30 to 50 pA, 40 ms
       elsewhere), the -1 V/ms ramp starts at the top level, and a negative delay fails the row.
     - fall_response
   * - 13
     - Comparator polarity: with the 1x device on the output side the sense is inverted, and one
       repair reads "above" while the mirror starts at power-up.
     - major
     - The 27x device is on the mirror's output side, set bits feed the 1x side, and the powerup
       bench holds the node at 0.90 V for 20 ms after the ramp.
     - powerup_enable, powerup_rail at both ramps
   * - 14
     - The trimmed-trip row judged schematics only, so a wiring fault in the drawn core would pass.
     - major
     - signoff/core.toml runs the search on 16 mismatch samples with the drawn core extracted,
       and signoff/hanto.toml judges every row with the core extracted. A planted fault that
       swaps the taps in the layout script fails LVS.
     - trimmed_rise_trip_extracted; every row of signoff/hanto.toml
   * - 15
     - Fall from 1.2 V: the first-stage output parks near vsto above the trip and needs 60 to
       85 us to travel back to its switching level.
     - blocker
     - Partly fixed: the second-stage PMOS is a sixteenth of the mirror's area, which took about
       30 fF off the first-stage output in the schematic, and the second layout routes fo, md
       and cmp locally. The swing itself is not limited, and on the extracted core at typ fo
       still needs 37 us to reach its switching level; open, with its figures in
       signoff/pending.
     - fall_response at typical and slow
   * - 16
     - Fast fall at slow with wcs capacitors: the ramp-compensation ratio left out the pair's
       gates and wiring on the taps, delaying the crossing by about 43 us.
     - blocker
     - The tap capacitors are sized on loads read from 100 kHz AC runs of the core (schematic,
       then extracted): the taps divided a fast ramp at 0.060 and 0.073 of the node before,
       and 0.097 to 0.101 (en low) and 0.113 to 0.116 (en high) on the extracted core at the
       three corners. The residual leads by about 9 mV on a fall from 1.2 V (typ).
     - fall_response at every corner
   * - 17
     - Search at slow with a 1 kHz clock: half a step moves the first-stage output back from the
       rail in about a period, so the code can land two off.
     - major
     - Open with 15: the swing is not limited. The search bench's clock and search_code at slow
       are read in every sign-off run.
     - search_code at slow
   * - 18
     - Header turn-on at typical, trim trial at code 8: en coupled into both taps moved them by
       about 50 mV at once, and the charge for the pair's tail through the 27x side pulled the
       first-stage output down by about 40 mV, so the header opened again (found in simulation).
     - major
     - en couples into tap_hi alone, by 1.3% of its capacitance, so the differential ratio
       follows the hysteresis state.
     - no_chatter at every corner
   * - 19
     - Any bench at any corner: ngspice stopped with 'timestep too small' in about one switching
       event in five, as the Schmitt stage snapped (found in simulation).
     - major
     - chgtol 1e-18 C in every deck and a 5 us step limit on every transient (see the design
       notes).
     - every bench; a run that stops fails its rows
   * - 20
     - Rising trip at ff, 70 C: the rail's first charge dipped the node by 10 mV within
       nanoseconds, before the hysteresis from en arrived, and en chattered (6 edges). A
       thin-oxide hysteresis switch also leaks 0.9 nA there (found in simulation).
     - major
     - Hysteresis from connect and a starved header turn-on (see the design notes). The cycle
       bench then read 2 edges at fast. The thin-oxide switch stays: its leak is 4% of the
       divider's 22 nA at ff, 70 C, and a thick-oxide one stopped a slow cycle numerically.
     - no_chatter and hysteresis at every corner; the planted fault
       inverted_hysteresis_switch, which failed the hysteresis row until the switch's starved
       drive and the layout change, and ended in error at typ in the CI run of 0483e56
   * - 21
     - Fall and trips at ss, 0 C: the divider carries only 30 to 50 pA, so the taps settle with
       time constants of up to 37 ms, and a bench that waits 20 ms reads a threshold that is
       millivolts off (found in simulation).
     - major
     - The fall bench holds five time constants at each temperature. The tap time constants
       belong in the datasheet; the trips bench still waits its original time, which is within
       the hysteresis row's margin.
     - fall_response; hysteresis
   * - 22
     - Rising trip with the core extracted: the hysteresis switch closed within nanoseconds, cmp
       was kicked back by 80 mV or more, connect fell again after about 1 us, and ngspice stopped
       with 'timestep too small' at the reference's node pa as cmp came round again (found in
       simulation, untrimmed sample 5 at typ).
     - major
     - The switch closes through a starved pull-down into about 18 fF; casc is routed off hys
       and te0 (see the design notes). Two of six untrimmed samples still stopped in the run
       after the switch change, so the cure is partial.
     - untrimmed_sigma, trimsweep and the cycle at every corner; a run that stops fails its rows
   * - 23
     - Code sweep: odd and even codes read different steps at every corner (found in the sign-off
       run). Each window started from an operating point that failed at tt and ss, the taps
       settled for tens of milliseconds after each entry, and every step of te0 put charge on
       casc through 5.5 fF of wiring.
     - major
     - One slow transient in trim mode with a code counter and 100 us strap edges; casc's trunk
       moved away from te0's (0.6 fF). The other benches still start from that operating point.
     - trim_step, trim_range_down, trim_range_up; search_code at slow
   * - 24
     - Held trip with a geometry-compensated divider: the stack is affine (tap difference
       a*V + b), and the first candidate's chord (0.12) lay below its slope (0.148), so b < 0.
       With ramp capacitors at the slope a 10 V/ms power-up read the trip near 0.81 V, and a
       second capacitor set switched by en stepped the taps by V times the change of ratio,
       which a 15 pA stack took hundreds of milliseconds to absorb (569 mV of hysteresis at slow).
     - blocker
     - Three-kind stack (tap, wide and narrow units) chosen with b > 0 at the rising trip at
       every corner (+16.8 mV or more at 0 C in the screen) and 50 pA at ss, 0 C; one capacitor
       set at the slope. A 10 V/ms rise trips at or above the static trip at every corner and
       temperature (design notes, three-kind divider).
     - held_rise_trip, powerup_enable and powerup_rail at every corner; make fast-rise
   * - 25
     - Power-up at slow was met only because the benches trimmed at the corner's own
       temperature. A part trimmed at 27 C had a static trip of 0.913 V at ss, 0 C with the
       equal-unit divider, 13 mV above the top of the 0.90 V ramp.
     - major
     - Every trimmed bench trims at 27 C at its corner's process and measures at the corner's
       temperature. With the three-kind divider the trip trimmed at 27 C reads 0.988 to 0.992 V
       at ss, 0 C. The power-up bench at slow also runs on eight mismatch samples outside CI.
     - powerup_enable and powerup_rail at slow; make powerup-samples
   * - 26
     - Hysteresis of a three-kind stack: across a single wide unit it moves from 43 to 101 mV
       over the corners, because each kind's share of the node moves with process.
     - blocker
     - The switch shorts one wide and one narrow unit, whose sum holds at 103 to 110 mV in the
       screen, and the stack has 18 units so that the section carries about 100 mV.
     - hysteresis at every corner
   * - 27
     - Headroom at ss, 0 C: six wide units above tap_hi left 259 mV for the mirror, the cascode
       and the input device.
     - major
     - The kinds alternate on both sides of the tap unit, which leaves 463 mV above tap_hi at
       ss, 0 C (screen); casc sits 97 to 130 mV above tap_hi at a 0.75 V node.
     - function and trim_range_down at slow
   * - 28
     - Fast fall with one capacitor set: with the top section shorted the stack's slope rises,
       so a fall from 1.2 V crosses late; the drawn design's en capacitor at 1.3% of the tap_hi
       total would make it cross early enough to move the gate first.
     - major
     - The en-coupled capacitor is the slope's rise with the section shorted, 0.9% of the
       tap_hi total: with en high the taps divide a fast fall at 0.083 to 0.090 against a static
       slope of 0.076 to 0.087.
     - fall_response at every corner
   * - 29
     - CI time: holding every trim trial for the settling at ss, 0 C would add minutes to every
       trimmed bench.
     - major
     - The trials hold 6 ms, above the 5.4 ms that the tap difference takes to settle to 0.1 mV
       at ss, 27 C, where the trials run. The 27.5 ms at ss, 0 C sets the tester's wait.
     - CI time in the README
   * - 30
     - Trim step at fast: every closed thin-oxide steering switch put its gate current (12.6 pA
       at ff, 70 C against a 36 pA unit) into the side that it fed, so bit 0's steps read long,
       the MSB step short (5.6 to 6.2 mV at fast) and the largest step 9.2 to 9.9 mV.
     - major
     - Thick-oxide PMOS steering switches, whose gate current the kit's model gives as zero; a
       group's code-dependent extra is now its two switches' source junctions, 0.07% of a unit
       at ff, 70 C (design notes, thick-oxide steering switches).
     - trim_step, trim_range_down and trim_range_up at every corner; make trim-switches; make
       msb-sigma
   * - 31
     - Thick-oxide NMOS switches at slow: with sa at 0.5 V or more, an sg13_hv_nmos with its
       gate at the node and its source on sa passes 0.35 pA at most against a 251 pA MSB group.
     - blocker
     - The switches are sg13_hv_pmos with the source on the group's node and the gate at vss
       when closed; 16 units keep at least 0.18 V of drain headroom at a 0.75 V node at ss, 0 C.
     - make trim-switches; trim_range_down at slow
   * - 32
     - Search at slow read an unsettled divider: the cascode gates hung on a divider node, so a
       te0 edge through 0.6 fF stepped it by 5.2 mV for tens of milliseconds, and the search
       decided 160 to 240 ms after power-up on a 20 ms clock while the tap difference still
       drifted.
     - major
     - A unity-gain buffer on half an N unit copies the divider node onto the cascode gates;
       the strap lines keep under 0.011 fF to every divider node in the drawn core; the tester
       waits 80 ms after trim_mode rises (five tap time constants at ss, 0 C) and clocks at
       5 ms; the code sweep holds the node still at every code step (design notes, cascode
       buffer and settled search; core layout).
     - search_code at every corner on the extracted core; make settling; make cascode-buffer
   * - 33
     - Fall at slow from just above the rising trip: the first stage decides later than on the
       fall bench, which starts every fall at 1.2 V.
     - blocker
     - Open with 15: the swing is not limited.
     - no bench yet
