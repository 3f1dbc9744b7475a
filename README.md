# Mahlok

Mahlok is a fully differential transimpedance front end for pulsed optical encoders, built at
transistor level on IHP SG13G2 with the sg13_lv MOS devices. A photodiode sits across the two
inputs, and a two-stage Miller OTA with 5 kOhm rppd feedback resistors on each side turns its
current into a differential output of 10 kOhm. The specification asks for at least 10 MHz of
bandwidth, a settled output within 1 us of leaving power-down, and a common-mode loop with exactly
one DC state. A second range, selected by the rng pin, switches a 1.65 kOhm rppd resistor in
parallel with each feedback resistor for 2.5 kOhm and photodiode pulses up to 80 uA. A signed
6-bit current DAC at the inputs trims the output offset in production, and one code serves both
ranges. For photoelectric sensors in daylight, the amb pin turns on an ambient-light servo that
integrates the output and removes up to 40 uA of DC photodiode current at the inputs, so that only
the pulses reach the outputs.

```
            trim[5:0]                     en   ibias
               |                           |     |
          +----v-----+               +-----v-----v------+
  inp o---+ trimdac  +               |       bias       +--- pb nb vcmref vb2
  inn o---+          |               +------------------+
    |     +----------+                                        rng
    |   +------------------------------- mahlok_core (drawn) ---|-----------------+
    +---+ sp,sn --[feedback: Rf || Cf, Rl switched in by rng]---+ outp,outn        +---o outp, outn
    +---+ gp,gn --[ota: PMOS pair, NMOS loads | NMOS CS, Rz+Cc]------+             |
        |            ^ tail,o1p,o1n              ^ cmg                |             |
        |       [antilock: PMOS pair, gate vb2]  |                    |             |
        |                                     cmo +--[cmfb: Rs||Cs sense, PMOS error amp vs vcmref]
        +-------------------------------------------------------------------------+
    |                                                                            | outp,outn
    |   +------------------------------ mahlok_ambient (schematic) --------------v---+
    +---+ sink at inp, source at inn <-- vc <-- [integrator: NMOS pair, Miller Ci]   +--- amb, en, pb
        | 1 us after amb/en rises, VDD up: [fast PMOS pair into y, branch onto vc]   +--- rng
        +------------------------------------------------------------------------------+
```

The product top `mahlok` (spice/mahlok.spice) instantiates the bias block, the trim DAC, the core
`mahlok_core` (spice/mahlok_core.spice) and the ambient-light servo `mahlok_ambient`
(spice/ambient.spice), and ties gp to sp, gn to sn and cmo to cmg. The core's four
children are one file each: the OTA (spice/ota.spice), the feedback network with the range switches
(spice/feedback.spice), the CMFB (spice/cmfb.spice) and the anti-lockup pair (spice/antilock.spice).
The core, the bias block (spice/bias.spice) and the trim DAC (spice/trimdac.spice) are drawn by
layout/mahlok_core.py, layout/mahlok_bias.py and layout/mahlok_trimdac.py, one flat cell each, and
every bench runs on their extracted netlists. The servo stays a schematic. The top stays a netlist
with estimated wire loads on the nets between the four cells. The datasheet, doc/datasheet.rst, holds the pins, the
operating conditions, the electrical characteristics of both ranges over the corners and mismatch
runs, the Python model, the production trim and the typical curves.

## Results

Figures come from one `make signoff` run, which runs `signoff run` on the four configurations in
signoff/, on the circuit and layout as committed. The view column says where each comes from:
"extracted" rows run the whole front end with the extracted netlists of its three drawn cells,
"schematic" rows come from the operating bench, which wires the core's schematic itself to reach
its inner devices (with the drawn bias block and trim DAC), and "model" rows come from the Python model with its
parameters from block runs at the corner. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 125 C), fast_hot (ff, 1.32 V, 125 C). A dash marks a corner at which the row
is not judged. The second range's rows, named with `_low`, run the same benches with rng high.

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| pulse_typical | 7.5 to 12.5 kOhm | extracted | 9.92 | – | – | – | met |
| pulse | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.10 | met |
| transimpedance | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.10 | met |
| bandwidth | at least 10 MHz | extracted | 22.0 | 18.6 | 17.3 | 25.8 | met |
| bandwidth_drawn (core) | at least 10 MHz | extracted | 22.0 | 18.6 | 17.3 | 25.8 | met |
| crossings | exactly 1 | extracted | 1 | 1 | 1 | 1 | met |
| crossing_slope | at most 1 | extracted | 0.0313 | 0.0577 | 0.0446 | 0.0200 | met |
| rail_crossings | 0 | extracted | 0 | 0 | 0 | 0 | met |
| bare_rail_crossings | at least 1 | extracted | 1 | 1 | 1 | 1 | met |
| phase_margin_dm | at least 50 deg | extracted | 72.7 | 78.3 | 71.2 | 65.8 | met |
| phase_margin_cm | at least 45 deg | extracted | 65.1 | 67.2 | 65.6 | 60.7 | met |
| wakeup | at most 1000 ns | extracted | 172 | 214 | 182 | 143 | met |
| wakeup_fast (stretch) | at most 300 ns | extracted | 172 | 214 | 182 | 143 | met |
| noise | at most 20 nA | extracted | 6.38 (27 C), 7.32 (125 C) | – | – | – | met |
| trim_span | at least 20 mV | extracted | 30.6 | 30.9 | 29.3 | 29.2 | met |
| offset_trimmed | at most 3 mV | extracted | 0.530, worst of 40 samples | – | – | – | met |
| supply_active | at most 1.2 mA | extracted | 0.803 | – | – | – | met |
| supply_sleep (stretch) | at most 2 uA | extracted | – | – | – | 1.69 | met |
| model_bandwidth | at most 10 % | model | 0.711 | 0.641 | 0.898 | 0.793 | met |
| pulse_low | 1.875 to 3.125 kOhm | extracted | 2.50 | 2.76 | 2.80 | 2.28 | met |
| transimpedance_low | 1.875 to 3.125 kOhm | extracted | 2.50 | 2.73 | 2.79 | 2.28 | met |
| bandwidth_low | at least 10 MHz | extracted | 52.1 | 45.3 | 39.5 | 58.6 | met |
| crossings_low | exactly 1 | extracted | 1 | 1 | 1 | 1 | met |
| rail_crossings_low | 0 | extracted | 0 | 0 | 0 | 0 | met |
| phase_margin_dm_low | at least 50 deg | extracted | 66.6 | 71.8 | 67.1 | 60.7 | met |
| phase_margin_cm_low | at least 45 deg | extracted | 64.6 | 66.5 | 65.2 | 60.2 | met |
| wakeup_low | at most 1000 ns | extracted | 170 | 213 | 180 | 141 | met |
| range_switch | at most 1000 ns | extracted | 19.7 | 22.2 | 25.2 | 18.2 | met |
| model_bandwidth_low | at most 10 % | model | 0.857 | 0.360 | 0.353 | 1.10 | met |

The project adds its own rows in signoff/mahlok.toml for the cases of its design review
(doc/design_review.rst), and holds the rows where matching matters over 40 fixed-seed samples at
the corners where they are worst:

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| wakeup_reference | at most 20 mV | extracted | 4.91 | 6.73 | 4.40 | 1.57 | met |
| wakeup_preset | at most 50 mV | extracted | 0.190 | below 0.001 | 2.36 | 28.7 | met |
| bare_vcmref_shift | at most 5 mV | extracted | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
| antilock_strength | at least 2 | schematic | 6.37 | 5.03 | 6.12 | 7.77 | met |
| antilock_share | at most 10 % | schematic | 0.0685 | 1.40 | 2.87 | 0.0119 | met |
| output_headroom | at least 30 mV | schematic | 149 | 128 | 65.1 | 66.4 | met |
| wakeup_reference_mismatch | at most 20 mV, 40 samples | extracted | – | 12.8 | – | 6.66 | met |
| output_headroom_mismatch | at least 30 mV, 40 samples | schematic | – | – | – | 63.0 | met |
| offset_trimmed_fast_hot | at most 3 mV, 40 samples | extracted | – | – | – | 0.565 | met |
| offset_trimmed_slow_cold | at most 3 mV, 40 samples | extracted | – | 0.514 | – | – | met |
| crossings_mismatch | exactly 1, 40 samples | extracted | – | 1 | – | 1 | met |
| rail_crossings_mismatch | 0, 40 samples | extracted | – | 0 | – | 0 | met |
| wakeup_mismatch | at most 1000 ns, 40 samples | extracted | – | 224 | – | – | met |
| trim_verified | 1, 40 samples | extracted | 1 | – | – | – | met |
| model_transimpedance | 7.5 to 12.5 kOhm | model | 9.92 | 10.8 | 11.1 | 9.10 | met |
| noise_low | at most 40 nA | extracted | 16.3 (27 C), 19.3 (125 C) | – | – | – | met |
| offset_trimmed_low | at most 3 mV, 40 samples | extracted | – | 2.26 | – | 2.00 | met |
| output_headroom_low | at least 30 mV | schematic | 156 | 133 | 69.9 | 51.3 | met |
| output_headroom_low_mismatch | at least 30 mV, 40 samples | schematic | – | – | – | 47.4 | met |
| crossing_slope_low | at most 1 | extracted | 0.0313 | 0.0577 | 0.0446 | 0.0200 | met |
| bare_rail_crossings_low | at least 1 | extracted | 1 | 1 | 1 | 1 | met |
| model_transimpedance_low | 1.875 to 3.125 kOhm | model | 2.50 | 2.73 | 2.79 | 2.28 | met |
| trim_zero_split | at most 0.2 mV | extracted | – | – | – | 0.0768 | met |
| wakeup_150 (stretch) | at most 150 ns | extracted | 172 | 214 | 182 | 143 | missed at three corners, gates nothing |

The ambient-light servo has its own rows, run with amb high and 40 uA of DC ambient current beside
the photodiode (the leakage row with amb low). The servo is a schematic in every run. The rows of
acquisition and wake-up with amb high come from `signoff sim signoff/mahlok.toml acquire wakeup
--samples 40` after the benches' last change, the others from `make signoff` with the same netlist;
the clean-clone CI run of that commit gave the same figures:

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| ambient_residual | within ±10 mV | servo schematic | -3.46 | -1.92 | -4.68 | -1.62 | met |
| ambient_residual_low | within ±10 mV | servo schematic | -3.44 | -1.91 | -4.59 | -1.58 | met |
| ambient_residual_mismatch | within ±10 mV, 40 samples | servo schematic | – | – | – | -6.46 to 0.485 | met |
| ambient_corner | 100 to 2000 Hz | servo schematic | 920 | 654 | 461 | 1241 | met |
| ambient_corner_low | 100 to 2000 Hz | servo schematic | 234 | 165 | 117 | 320 | met |
| ambient_pulse | 7.5 to 12.5 kOhm | servo schematic | 9.92 | 10.8 | 11.1 | 9.09 | met |
| ambient_pulse_low | 1.875 to 3.125 kOhm | servo schematic | 2.5 | 2.75 | 2.8 | 2.28 | met |
| ambient_bandwidth | at least 10 MHz | servo schematic | 21.8 | 18.5 | 17 | 25.5 | met |
| ambient_bandwidth_low | at least 10 MHz | servo schematic | 51.7 | 45 | 38.9 | 58.2 | met |
| ambient_phase_margin_dm | at least 50 deg | servo schematic | 72.6 | 78.2 | 71.3 | 65.7 | met |
| ambient_phase_margin_dm_low | at least 50 deg | servo schematic | 66.4 | 71.5 | 67 | 60.5 | met |
| ambient_crossings | exactly 1 | servo schematic | 1 | 1 | 1 | 1 | met |
| ambient_match | at most 5 % | servo schematic | 1.19 | 1.27 | 2.96 | 3.78 | met |
| ambient_leakage | at most 20 nA | servo schematic | – | – | – | 0.0448 | met |
| ambient_noise | at most 20 nA | servo schematic | 14.5 (27 C), 16.1 (125 C) | – | – | – | met |
| ambient_range | at most 1000 ns | servo schematic | 2.15 | 2.02 | 2.29 | 9.49 | met |
| ambient_supply | at most 1.2 mA | servo schematic | 0.959 | – | – | – | met |
| ambient_acquire | at most 1000 ns | servo schematic | 246 | 321 | 402 | 220 | met |
| ambient_acquire_low | at most 1000 ns | servo schematic | 181 | 200 | 284 | 176 | met |
| ambient_acquire_mismatch | at most 1000 ns, 40 samples | servo schematic | – | – | 380 to 459 | – | met |
| ambient_wakeup | at most 1000 ns | servo schematic | 360 | 450 | 512 | 310 | met |
| ambient_wakeup_low | at most 1000 ns | servo schematic | 316 | 346 | 415 | 277 | met |

The residual is the differential output with no pulse. ambient_match takes the sink against the
source from 10 uA up to the servo's maximum (56 uA at slow_cold, beyond the bench's 60 uA at the
other corners). For up to 1.23 us after amb or en rises with the supply up (development runs of the
acquire and wakeup decks, three cells extracted, servo schematic; datasheet, section Ambient light),
an acquisition window joins a fast stage to the integrator and a branch to its second stage, so the
servo acquires the ambient within the window (ambient_acquire rows) and an enable with amb high
settles as fast (ambient_wakeup rows), where the integrator alone would take milliseconds. In
power-down every inner node of the servo is held at a rail, and the simulations need no shunt
resistance from every node to ground.

The trimmed offset of the second range keeps the code that the production trim picked in the main
range at 27 C. The second-range rows at fast_hot over mismatch use the operating bench at 80 uA.

trim_zero_split is the output moved by the sign bit at magnitude 0, which the dc bench prints from
two operating points of one run. wakeup_150 is a stretch row of the project beyond the
specification, and it is not met: at slow_cold the outputs leave VDD only about 100 ns after the
enable edge, while the anti-lockup branch pulls the first stage up, and a faster pb restart gained
20 ns in a trial (datasheet, section What is not covered).

## Drawn cells

Each drawn cell has a configuration of kind analog that runs the kit's DRC deck, LVS and
extraction on it, checks its LEF abstract, and holds one locked row with that cell extracted and
the other cells as schematic. The LEF abstracts of the bias block and the trim DAC are written by
Magic (`make lef`, layout/lef.tcl) into build/lef/, with every pin on its Metal3 column and the rest
of each metal layer as one obstruction.

| cell | configuration | area | DRC | LVS | row | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| mahlok_core | signoff/core.toml | 26,327 um2 | 0 errors | match | bandwidth_drawn, at least 10 MHz | 22.0 | 18.6 | 17.3 | 25.8 |
| mahlok_bias | signoff/bias.toml | 2,251 um2 | 0 errors | match | wakeup_drawn, at most 1000 ns | 164 | 203 | 175 | 138 |
| mahlok_trimdac | signoff/trimdac.toml | 8,186 um2 | 0 errors | match | trim_span_drawn, at least 20 mV | 30.6 | 30.9 | 29.3 | 29.2 |

The areas are CELL.area_um2 of the same runs. The project's own rule script (layout/rules.py,
`make rules`) measures LU.b at every point of N+ outside a well and the wide-line spacing rules of
Metal1 to Metal5 and TopMetal2 on the three GDS files, all met: the farthest N+ lies 13.0 um from a
substrate tie in the core, 4.6 um in the bias block and 4.5 um in the trim DAC, against 20 um.

The bias block holds the nb mirror in one NMOS row, its 0.625 um fingers placed symmetrically about
the centre finger (4 for the reference diode, 9 for the pb mirror, 2 for the vb2 sink), the pb
diode, switches and enable inverter in a PMOS row, the vb2 diode in a well of its own on vbs, and the
vcmref divider's 12 rhigh units with the lower four at positions 2, 4, 7 and 9 so that both halves
share one centroid. The trim DAC's 31 unit sources lie in one well as a 5 by 7 common-centroid
array, bit 0 in the centre, inside a ring of dummies.

![drawn core](doc/mahlok_core.png)

![drawn bias block](doc/mahlok_bias.png)

![drawn trim DAC](doc/mahlok_trimdac.png)

The trim span is thinnest at slow MOS, 125 C and 1.08 V with fast resistors, a point that none of
the four corners holds. `make span-record` runs the trim bench there (corner slow_hot_bcs of
signoff/records/span.toml) over 40 samples on the three drawn cells, outside CI: the smaller
full-scale side is 22.99 to 25.12 mV, against the design's 22 mV.

The short benches were also run outside CI at six crossings of the ranges (slow MOS with fast
passives, fast MOS with slow passives, fast and hot at 1.08 V, sf and fs cold, fs hot at 1.32 V),
in both ranges with the three cells drawn. doc/crossings.rst holds every figure, written by
`make crossings`, which ran before the acquisition window went into the top and was not run again
since. Every row that ran there was met then, except the stretch row wakeup_150 (134 to 197 ns) and
the five rows of acquisition and wake-up with amb high, which the servo without its window missed.
The servo's corner reaches 1860 Hz at fast MOS, slow passives, -40 C and 1.32 V, against 2000 Hz. The trim span's thinnest point is recorded by `make span-record`, above.

The configurations of the core, the bias block and the trim DAC end in SIGNOFF PASS, and that of the
whole front end in SIGNOFF OPEN: signoff/pending, which `make test` prints, holds the drawn servo,
whose locked limits (signoff/ambient.limits.toml) no configuration includes until the servo is
drawn.

## Faults

| fault | configuration | slip | must fail |
|---|---|---|---|
| vb2_switch_on_vb2_loopbreak | signoff/mahlok.toml | the vb2 generator's enable switch has its drain on vb2, so vb2 sits at VDD, written in the netlist and drawn in the bias block's layout script (tests/faults/vb2_switch_on_vb2.patch), the GDS rebuilt by `make gds` | rail_crossings |
| vb2_switch_on_vb2_wakeup | signoff/mahlok.toml | the same patch | wakeup |
| rf_at_half_length | signoff/mahlok.toml | both feedback resistors written and drawn at 19.15 um for 38.3 um (tests/faults/rf_at_half_length.patch), the GDS rebuilt by `make gds` | model_transimpedance |
| range_resistor_to_own_side | signoff/mahlok.toml | each range resistor written and drawn to the summing node of its own side, so the second range feeds back positively (tests/faults/range_resistor_to_own_side.patch), the GDS rebuilt by `make gds` | transimpedance_low |
| ambient_pins_swapped | signoff/mahlok.toml | the servo's summing-node pins exchanged in the top, so the sink draws from inn and the source feeds inp and the servo's feedback turns positive (tests/faults/ambient_pins_swapped.patch) | ambient_residual |
| window_polarity_inverted | signoff/mahlok.toml | the acquisition window's gate and its inverter exchange their outputs, so the fast stage is off at the edge of amb and joins y only after the window (tests/faults/window_polarity_inverted.patch) | ambient_acquire |
| input_pair_gated_from_one_side | signoff/core.toml | input device M2 gated from gp in the layout script (tests/faults/input_pair_gated_from_one_side.patch), the GDS rebuilt by `make gds` | lvs |
| dac_unit_on_wrong_bit | signoff/trimdac.toml | one unit of bit 2 drawn on bit 3 in the DAC's array map (tests/faults/dac_unit_on_wrong_bit.patch), the GDS rebuilt by `make gds` | lvs |

## Use

The flow needs ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, KLayout's Python module in
$PYTHON_EXE (for the layout scripts and their pictures), Magic (for the LEF abstracts), Python 3.11 with the packages of
requirements.txt (numpy, pytest, the klayout package for the rule script, matplotlib for the
plots), and `signoff`, the project's sign-off tool. Only a last
line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item is
on signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the GDS, runs every bench on the whole front end at tt and prints its figures (build/tt/) |
| `make gds` | draws the three cells into build/gds/ (mahlok_core.gds, mahlok_bias.gds, mahlok_trimdac.gds) |
| `make lef` | writes the LEF abstracts of the bias block and the trim DAC into build/lef/ with Magic |
| `make rules` | runs the project's own LU.b and wide-line spacing checks on the three GDS files |
| `make plot-layout` | writes doc/mahlok_core.png, doc/mahlok_bias.png and doc/mahlok_trimdac.png from the GDS files |
| `make span-record` | runs the trim bench at slow MOS, 125 C, 1.08 V and fast resistors over 40 samples (outside CI, about 2 minutes) |
| `make plots` | runs the benches through `signoff sim` and writes the datasheet's plots, doc/plot_*.png (outside CI, about 15 minutes) |
| `make model-records` | runs the model bench and the trim bench over 40 mismatch samples and writes doc/model_records.rst with its plots (outside CI, about 5 minutes) |
| `make characteristics` | writes the datasheet's characteristics tables from the results of the last `make signoff` |
| `python3 -m mahlok.trim --offsets FILE` | runs the production trim on a part's measured offsets, one `code offset_mv` pair a line; exit 0 pass, 1 fail, 2 unreadable |
| `make crossings` | runs the short benches at the crossings of the ranges and writes doc/crossings.rst (outside CI, a few minutes) |
| `make ambient-overrange` | runs the overrange bench at the four corners: amb rises with 80 uA of ambient current, which falls to 40 uA 10 ms later, and prints the time until both outputs stay within 10 mV of their final value (outside CI, about two minutes) |
| `make range-switch` | runs the range switches alone at tt and slow_cold and prints their on-resistance and gate capacitance (outside CI, seconds) |
| `make test` | runs the pytest tests and the rule script, prints signoff/pending, builds the GDS files and LEF abstracts and runs `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |

The targets that draw plots need matplotlib, so run them with the virtual environment that
.ci/run builds (`make plots PYTHON=build/venv/bin/python`). `make test` is the test command;
.ci/run installs what the flow uses, sets up a virtual environment from requirements.txt and calls
it. The whole of CI took 39 min 51 s on 8 cores, in a clean clone of the commit that put the
acquisition window in the top, with an empty HOME and a read-only copy of the locked limits beside
it, which signoff compared; every configuration ended in SIGNOFF PASS. That is over the 30 minutes
that CI is meant to stay within. In that run the front end's rows took 1979 s and its six fault
checks 315 s; the rest was the three drawn cells, pytest and the rule script. Of the front end's
runs, the wakeup bench took the most simulation time (5880 s over 96 runs, most of them the 80
dark mismatch samples), then loopbreak (1958 s), operating (1418 s) and acquire (1210 s).
One bench at one corner
runs with `signoff sim signoff/mahlok.toml BENCH --corner tt`, and in the second range with
`--at rng=1` added.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | the seven leaf cells (ota, feedback, cmfb, antilock, bias, trimdac, ambient), mahlok_core and mahlok |
| benches/ | ngspice decks: pulse, dc, ac, loopbreak, stb, wakeup, noise, supply, operating, range, rangeswitch, ambient, acquire, overrange |
| mahlok/ | loop-break analyser, Tian loop-gain analysis, the ngspice driver that the command benches share, production trim (search, verification, offsets-file reader) and the trim command bench, the Python model, its block runs and command bench, and the model records |
| layout/ | the layout scripts of the three cells and the drawing primitives they share (drawing.py), the Magic script for the LEF abstracts, the picture script and the project's own rule script |
| crossings/ | the runs at the crossings of the ranges |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the four configurations (the front end, the drawn core, bias block and trim DAC), the five copied limits files (the drawn servo's among them, which no configuration includes yet), the pending list, and in records/ the configuration of the trim span's record |
| doc/ | datasheet with its plots and their scripts, model records, design review, design failures, crossing runs and the layout pictures |
