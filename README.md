# HANTO

HANTO is a trimmed nanowatt power-good macro for IHP SG13G2. It watches the storage node `vsto` of
an energy-harvesting sensor radio, runs from that node, and connects the transmitter rail `vrail`
through an sg13_lv PMOS header when the node rises through 1.000 V after trim. It cuts the rail
again near 0.9 V, before brown-out. An imbalanced subthreshold pair (1:27) compares two taps of a
diode-connected PMOS divider of three unit kinds, whose threshold differences cancel the pair's
PTAT offset drift, a 5-bit trim array moves the trip, the Schmitt stage's own output
moves a divider tap for hysteresis before the header opens, and the Schmitt stage drives the
header through a slow turn-on. A successive-approximation search in
SystemVerilog finds the trim code on a production tester.

```
vsto ─┬─────────────┬────────────────────────┬──────────────────┬────────────┐
      │             │                        │                  │            │
 ┌────┴────┐ tap_hi ┌┴─────────────────────┐ cmp ┌────────────┐ gate ┌──────┴─┐
 │ divider ├───────►│ pair 1:27, cascoded  ├────►│ schmitt    ├─────►│ header ├──► vrail
 │ PMOS    │ tap_lo │ mirror, trim array,  │     │ and drivers├─► en └────────┘
 │ stack   ├───────►│ second stage         │     └──┬──────┬──┘
 └──┬───▲──┘        └──▲──────────▲────────┘  above │      │ connect
    │   └─ hysteresis ◄┼──────────┼─────────────────┼──────┘
    │      switch      │ nbias    │ trim_eff[4:0]   │
    │   nA reference ──┘ pbias    │                 │
    │   (self-cascode, start-up)  │                 │
  clk, trim_mode ────────►┌───────┴────────┐        │
  trim[4:0] ─────────────►│ trim logic     │◄───────┘
                          │ SAR, code mux  ├──► code[4:0], done
                          └────────────────┘
```

## Results

Figures of the whole `signoff run signoff/hanto.toml` in the CI run of commit 83ec953 (fresh
clone, empty HOME), with the core (pair, divider, cascode buffer and trim array) extracted from
its layout, fingers merged, and the other blocks as schematics. typ is tt 27 C, slow ss 0 C with
wcs passives, fast ff 70 C with bcs passives; every trimmed bench trims at 27 C at its corner's
process and then measures at the corner's temperature, and the code sweep rows are read at
27 C. The worst value over the samples and conditions of each row is given; `signoff/pending`
holds the reason for every miss. signoff's own table labels these rows "on the schematic"; the
decks' cells.spice shows the core as the merged extraction.

| Row | Limit | typ | slow | fast | Verdict |
|---|---|---|---|---|---|
| function_typical, function (cycle ok) | 1 | 1 | 1 | 1 | met |
| no_chatter (en edges) | 2 | 2 | 2 | 2 | met |
| trimmed_rise_trip (V, 16 samples) | 0.985 to 1.015 | 0.9899 to 0.9977 | | | met |
| search_code (codes) | at most 1 | 0 | 0 | 1 | met |
| held_rise_trip (V, 0 and 70 C) | 0.940 to 1.060 | 0.997, 1.009 | 0.994, 1.005 | 1.002, 1.000 | met |
| trim_step (mV) | at most 9 | 8.40 | 8.01 | 8.24 | met |
| trim_range_down (mV) | at least 110 | 124.6 | 118.2 | 122.6 | met |
| trim_range_up (mV) | at least 110 | 122.3 | 116.0 | 119.8 | met |
| hysteresis (mV) | 70 to 130 | 101.2 | 103.3 | 91.3 | met |
| gmin_invariance (mV) | at most 1 | 0.000 | 0.003 | 0.000 | met |
| untrimmed_sigma (V, 16 samples) | reported | 0.0265 | | | reported |
| fall_response (us) | at most 30 | 41.6 | 16.8 from 1.2 V | 16.8 from 1.2 V | missed at typ, and at slow from a fall that starts just above the rising trip |
| powerup_rail (mV, both ramps) | at most 50 | 0.06 | 0.03 | 2.76 | met |
| powerup_enable (V, both ramps) | at most 0.1 | 0.007 | 0.014 | 0.006 | met |
| bias_startup | 1 | 1 | 1 | 1 | met |
| quiescent (nA at 1.1 V) | at most 20 | 16.99 | | | met |
| header_leakage (nA) | at most 200 | | | 32.6 | stretch, met |
| header_drop (mV at 0.95 V) | at most 20 | | 10.77 | | stretch, met |
| model_agreement, logic rows | | | | | not built |

The divider holds the trip trimmed at 27 C within -7 and +9 mV of 1.000 V from 0 to 70 C at every
process, against +-60 mV. The trim steps no longer alternate with bit 0 since the steering switches
are thick-oxide PMOS. The search settles on an 80 ms wait and a 5 ms clock, with the cascode gates
driven by their own buffer. The fall response misses at typ, and at slow when the fall starts just
above the rising trip, without a limit on the first stage's swing; the clamp for it is not yet in
the core. The MSB transition's spread, measured outside CI on the schematic (`make msb-sigma`), is
3.37 mV at one sigma against 2.5 mV. The planted circuit fault (hysteresis switch on the wrong
polarity) is still not caught: its trips runs do not end within the bench's 10-minute limit, and it
stands in `signoff/pending`. The planted layout fault (swapped taps) fails LVS as it must.

The CI run of 83ec953 took 40 minutes on 8 cores, with two other ngspice jobs sharing them;
core.toml took about 6 minutes, the hanto rows 24 and the planted hysteresis fault 10, against
the 30 minutes aimed at.
The CI run of c578943, after a clean-up of the Makefile and the layout script that left the GDS
unchanged, gave the same figures in 36 minutes.

`signoff run signoff/core.toml` on the drawn core alone, in the same CI run: KLayout DRC with no
violation, netgen LVS matched (103 devices and 13 ports, parallel fingers merged), and
trimmed_rise_trip_extracted 0.9899 to 0.9977 V on 16 mismatch samples at typ, SIGNOFF PASS. The
cell is 189.2 by 284.0 um, taller than the plan's 200 um because the divider's narrow units hold
1122 fingers each.

![Core layout](doc/core_layout.png)

![Power-good cycle at typical](doc/cycle_typ.png)

The power-good cycle picture is from an earlier CI run with the equal-unit divider; `make cycle`
redraws it into `build/cycle.png` with `tools/plot_cycle.py`.

## Running it

On a fresh machine of this kind (ngspice 45, Verilator, Yosys, Icarus and the IHP kit in
`$PDK_ROOT`), from the repository's root:

| Command | What it does |
|---|---|
| `make cycle` | builds the logic, runs the power-good cycle at typical and writes `build/cycle.png` |
| `make test` | the project's own tests: the netlist generator, the d_cosim search against a behavioural comparator, the kit cells at transistor level, the benches' measurement code and the finger merge |
| `make layout` | draws the core (pair, divider, cascode buffer and trim array) with Magic into `build/layout/core.mag` and `core.gds` |
| `make layout-png` | draws the core and redraws its picture, `doc/core_layout.png` |
| `make extract` | extracts the drawn core with `signoff extract` and merges each device's fingers into `build/extracted/core_merged.spice`, the netlist that both sign-off configurations simulate |
| `make divider-screen`, `make divider-study` | the divider's screen from single-device curves and its study deck at ss, tt and ff (not in CI) |
| `make fast-rise` | the divider's trip on a 10 V/ms rise against its static trip at the three processes (not in CI) |
| `make powerup-samples` | the power-up bench at slow on eight mismatch samples (not in CI) |
| `make settling` | the tap difference after power-up and after trim-mode entry, with the search's decisions, at ss 0 C, tt 27 C, ff 70 C and ss 27 C: the tester's wait (not in CI) |
| `make cascode-buffer` | the cascode buffer's offset, loop gain and phase margin at the three corners (not in CI) |
| `make trim-switches` | the steering switches' group currents at a 0.75 V node and their leakage, at ss 0 C, tt 27 C and ff 70 C (not in CI) |
| `make msb-sigma` | the MSB transition's step over 16 mismatch samples at typical (not in CI, about 25 minutes on two cores) |
| `make crossings` | runs `crossings/crossings.toml`: process against temperature, a 0.75 V node and passives, outside the locked corners (not in CI) |

`make bench-NAME CORNER=typ` runs one bench at one corner while designing (NAME is one of cycle,
trips, untrimmed, trimsweep, fall, powerup, iq, header, search, held). `.ci/run` is what CI runs:
it builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine. It judges every row of the
specification from the project's own benches at the typ, slow and fast corners, with mismatch
samples where the row asks for them. Only a last line of `SIGNOFF PASS` is signed off. Until then
`signoff/pending` lists every row not yet met, with its best figure and reason, and every part
not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, and the logic as kit cells (generated) |
| `rtl/` | the trim search in SystemVerilog and its d_cosim wrapper |
| `logic/` | the Yosys synthesis script |
| `bench/` | ngspice decks, the search bench and the block benches used while designing |
| `layout/` | the Magic script that draws the core, and the configuration that extracts it |
| `signoff/` | the locked limits, the configurations (`hanto.toml` for the whole macro with the core extracted, `core.toml` for the drawn core alone) and the pending list |
| `crossings/` | the configuration of the crossings outside the locked corners |
| `tools/` | the netlist generator, the finger merge of the extraction and the plot scripts |
| `tests/` | the project's own tests; test inputs in `tests/cases/` |
| `doc/` | design notes and the design review |
