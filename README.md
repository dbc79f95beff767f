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

Figures of the whole `signoff run signoff/hanto.toml` in the CI runs of commits 2a7e987 and
4cfe2b1 (fresh clones, empty HOME), which differ only in the pending list, with the core (pair, divider and
trim array) extracted from its layout, fingers merged, and the other blocks as schematics. typ
is tt 27 C, slow ss 0 C with wcs passives, fast ff 70 C with bcs passives; every trimmed bench
trims at 27 C at its corner's process and then measures at the corner's temperature, and the code
sweep rows are read at 27 C. The worst value over the samples and conditions of each row is
given; `signoff/pending` holds the reason for every miss. A dash means that the run gave no value
there. signoff's own table labels these rows "on the schematic"; the decks' cells.spice shows the
core as the merged extraction.

| Row | Limit | typ | slow | fast | Verdict |
|---|---|---|---|---|---|
| function_typical, function (cycle ok) | 1 | 1 | 1 | 1 | met |
| no_chatter (en edges) | 2 | 2 | 2 | 2 | met |
| trimmed_rise_trip (V, 16 samples) | 0.985 to 1.015 | 0.9905 to 0.9994 | | | met |
| search_code (codes) | at most 1 | 1 | 0 | 1 | met |
| held_rise_trip (V, 0 and 70 C) | 0.940 to 1.060 | 0.990, 1.000 | 0.994, 1.005 | 1.002, 1.000 | met |
| trim_step (mV) | at most 9 | 8.73 | 8.19 | 9.24 | missed at fast |
| trim_range_down (mV) | at least 110 | 124.7 | 118.5 | 122.6 | met |
| trim_range_up (mV) | at least 110 | 123.3 | 116.9 | 122.8 | met |
| hysteresis (mV) | 70 to 130 | 101.8 | 103.2 | 91.6 | met |
| gmin_invariance (mV) | at most 1 | - | 0.003 | 0.000 | no value at typ (timestep stop at pa) |
| untrimmed_sigma (V, 16 samples) | reported | - | | | no value (2 samples stopped) |
| fall_response (us) | at most 30 | 54.7 | 41.8 | 21.2 | missed at typ, slow |
| powerup_rail (mV, both ramps) | at most 50 | 0.06 | 0.03 | 2.76 | met |
| powerup_enable (V, both ramps) | at most 0.1 | 0.007 | 0.014 | 0.006 | met |
| bias_startup | 1 | 1 | 1 | 1 | met |
| quiescent (nA at 1.1 V) | at most 20 | 16.86 | | | met |
| header_leakage (nA) | at most 200 | | | 32.6 | stretch, met |
| header_drop (mV at 0.95 V) | at most 20 | | 10.77 | | stretch, met |
| model_agreement, logic rows | | | | | not built |

The divider holds the trip trimmed at 27 C within -10 and +6 mV of 1.000 V from 0 to 70 C at
every process, against +-60 mV, where the equal-unit divider read 0.907 to 1.134 V. On the
schematic core the untrimmed sigma was 24.7 mV over 16 samples and gmin_invariance 0.0004 mV
(`signoff sim`, typ). The planted circuit fault (hysteresis switch on the wrong polarity) is still
not caught: the faulted trips bench reads -3.0 mV of hysteresis at slow, but its transients at typ
and fast run on for tens of minutes, and it stands in `signoff/pending`. The planted layout fault
(swapped taps) fails LVS as it must.

In the CI run of 4cfe2b1 (8 cores, empty HOME) core.toml took about 7 minutes and the hanto
rows 16 minutes. The planted hysteresis fault then reruns the trips bench, whose faulted
transients at typ and fast run on towards signoff's 30-minute limit, so the whole run takes close
to an hour, over the 30 minutes aimed at.

`signoff run signoff/core.toml` on the drawn core alone, in the same CI run: KLayout DRC with no
violation, netgen LVS matched (96 devices and 13 ports, parallel fingers merged), and
trimmed_rise_trip_extracted 0.9905 to 0.9994 V on 16 mismatch samples at typ, SIGNOFF PASS. The
cell is 186.8 by 268.8 um, taller than the plan's 200 um because the divider's narrow units hold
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
