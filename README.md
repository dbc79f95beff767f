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

Figures of the last whole `signoff run signoff/hanto.toml` (the CI run of commit d770fd1, in a
fresh clone), with the core (pair, divider and trim array) extracted from its layout and the
other blocks as schematics. typ is tt 27 C, slow ss 0 C with wcs passives, fast ff 70 C with bcs
passives; the code sweep rows are read at 27 C at each process corner. The worst value over the
samples and conditions of each row is given; `signoff/pending` holds the reason for every miss.
A dash means that the run gave no value there (an ngspice stop, see the design notes).

| Row | Limit | typ | slow | fast | Verdict |
|---|---|---|---|---|---|
| function_typical, function (cycle ok) | 1 | 1 | 1 | 1 | met |
| no_chatter (en edges) | 2 | 2 | 2 | 2 | met |
| trimmed_rise_trip (V, 16 samples) | 0.985 to 1.015 | 0.9900 to 0.9983 | | | met |
| search_code (codes) | at most 1 | 1 | 3 | 0 | missed at slow |
| held_rise_trip (V, 0 and 70 C) | 0.940 to 1.060 | 0.907, 1.124 | 0.913, 1.121 | 0.917, 1.134 | missed |
| trim_step (mV) | at most 9 | 9.30 | 10.30 | 9.61 | missed |
| trim_range_down (mV) | at least 110 | 128.9 | 128.9 | 128.9 | met |
| trim_range_up (mV) | at least 110 | 121.3 | 118.8 | 124.6 | met |
| hysteresis (mV) | 70 to 130 | 101.0 | 127.3 | 94.8 | met |
| gmin_invariance (mV) | at most 1 | 0.07 | 0.28 | 0.002 | met |
| untrimmed_sigma (V, 16 samples) | reported | - | | | no value (2 samples stopped) |
| fall_response (us) | at most 30 | 55.2 | 81.1 | 9.3 | missed at typ, slow |
| powerup_rail (mV, both ramps) | at most 50 | 0.06 | 0.03 | 2.76 | met |
| powerup_enable (V, both ramps) | at most 0.1 | 0.007 | 0.014 | 0.006 | met |
| bias_startup | 1 | 1 | 1 | 1 | met |
| quiescent (nA at 1.1 V) | at most 20 | 9.86 | | | met |
| header_leakage (nA) | at most 200 | | | 32.6 | stretch, met |
| header_drop (mV at 0.95 V) | at most 20 | | 10.77 | | stretch, met |
| model_agreement, logic rows | | | | | not built |

The CI run before it (commit 0483e56) gave the same figures except function at fast, which read 0
although the cycle did what it must (one rising and one falling edge at 0.9996 and 0.9099 V, rail
connected and cut): the verdict's edge count, a mean times the number of points, came out as
0.9999999999999999 and failed an exact comparison. The verdict now rounds it to whole edges, with
a test case at such a point count (tests/cases/meas_cycle_inexact.sp).

The planted circuit fault (hysteresis switch on the wrong polarity) was not caught in either run:
the trips bench read -4.1 mV of hysteresis at fast and 74.6 mV at slow, and stopped with
'timestep too small' at typ, so the hysteresis row ended in error rather than failure. It stands
in `signoff/pending`. The planted layout fault (swapped taps) failed LVS as it must.
The whole `.ci/run` of d770fd1 in a fresh clone with an empty HOME took 36 minutes on 8 cores and
exited 0: SIGNOFF PASS for core.toml and SIGNOFF OPEN for hanto.toml, every failure on the pending
list. That is over the 30 minutes aimed at, because the extracted core simulates about three
times slower than its schematic.

`signoff run signoff/core.toml` on the drawn core alone, in the same CI run: KLayout DRC with no
violation, netgen LVS matched, and trimmed_rise_trip_extracted 0.9900 to 0.9983 V on 16 mismatch
samples at typ (extracted), SIGNOFF PASS. The cell is 184 by 165 um.

![Core layout](doc/core_layout.png)

![Power-good cycle at typical](doc/cycle_typ.png)

The power-good cycle at typical (schematic, trimmed to code 13, with the 10 kOhm radio load), from
the cycle bench of that run; `make cycle` redraws it into `build/cycle.png` with
`tools/plot_cycle.py`.

## Running it

On a fresh machine of this kind (ngspice 45, Verilator, Yosys, Icarus and the IHP kit in
`$PDK_ROOT`), from the repository's root:

| Command | What it does |
|---|---|
| `make cycle` | builds the logic, runs the power-good cycle at typical and writes `build/cycle.png` |
| `make test` | the project's own tests: the netlist generator, the d_cosim search against a behavioural comparator, the kit cells at transistor level, the benches' measurement code and the finger merge |
| `make layout` | draws the core (pair, divider and trim array) with Magic into `build/layout/core.mag` and `core.gds` |
| `make layout-png` | draws the core and redraws its picture, `doc/core_layout.png` |
| `make extract` | extracts the drawn core with `signoff extract` and merges each device's fingers into `build/extracted/core_merged.spice`, the netlist that both sign-off configurations simulate |
| `make divider-screen`, `make divider-study` | the divider's screen from single-device curves and its study deck at ss, tt and ff (not in CI) |
| `make fast-rise` | the divider's trip on a 10 V/ms rise against its static trip at the three processes (not in CI) |
| `make powerup-samples` | the power-up bench at slow on eight mismatch samples (not in CI) |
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
