# Mahlok

Mahlok is a fully differential transimpedance front end for pulsed optical encoders, built at
transistor level on IHP SG13G2 with the sg13_lv MOS devices. A photodiode sits across the two
inputs, and a two-stage Miller OTA with 5 kOhm rppd feedback resistors on each side turns its
current into a differential output of 10 kOhm. The specification asks for at least 10 MHz of
bandwidth, a settled output within 1 us of leaving power-down, and a common-mode loop with exactly
one DC state. A second range, selected by the rng pin, switches a 1.65 kOhm rppd resistor in
parallel with each feedback resistor for 2.5 kOhm and photodiode pulses up to 80 uA. A signed
6-bit current DAC at the inputs trims the output offset in production, and one code serves both
ranges.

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
```

The product top `mahlok` (spice/mahlok.spice) instantiates the bias block, the trim DAC and the core
`mahlok_core` (spice/mahlok_core.spice), and ties gp to sp, gn to sn and cmo to cmg. The core's four
children are one file each: the OTA (spice/ota.spice), the feedback network with the range switches
(spice/feedback.spice), the CMFB (spice/cmfb.spice) and the anti-lockup pair (spice/antilock.spice).
The core is drawn by layout/mahlok_core.py as one flat cell, and every bench that instantiates it
runs on its extracted netlist. The bias block (spice/bias.spice) and the trim DAC
(spice/trimdac.spice) stay schematic. The datasheet, doc/datasheet.rst, holds the pins, the
operating conditions, the electrical characteristics of both ranges over the corners and mismatch
runs, the Python model, the production trim and the typical curves.

## Results

Figures come from one `make signoff` run, which runs `signoff run` on signoff/mahlok.toml and
signoff/core.toml, on the circuit and layout as committed. The view column says where each comes
from: "extracted" rows run the whole front end with the core's extracted netlist and the bias block
and trim DAC as schematic, "schematic" rows come from the operating bench, which wires the core's
schematic itself to reach its inner devices, and "model" rows come from the Python model with its
parameters from block runs at the corner. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 125 C), fast_hot (ff, 1.32 V, 125 C). A dash marks a corner at which the row
is not judged. The second range's rows, named with `_low`, run the same benches with rng high.

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| pulse_typical | 7.5 to 12.5 kOhm | extracted | 9.92 | – | – | – | met |
| pulse | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.10 | met |
| transimpedance | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.10 | met |
| bandwidth | at least 10 MHz | extracted | 22.0 | 18.6 | 17.3 | 25.7 | met |
| bandwidth_drawn (core) | at least 10 MHz | extracted | 22.0 | 18.6 | 17.3 | 25.7 | met |
| crossings | exactly 1 | extracted | 1 | 1 | 1 | 1 | met |
| crossing_slope | at most 1 | extracted | 0.032 | 0.063 | 0.045 | 0.020 | met |
| rail_crossings | 0 | extracted | 0 | 0 | 0 | 0 | met |
| bare_rail_crossings | at least 1 | extracted | 1 | 1 | 1 | 1 | met |
| phase_margin_dm | at least 50 deg | extracted | 73.7 | 80.2 | 72.0 | 66.1 | met |
| phase_margin_cm | at least 45 deg | extracted | 65.3 | 67.1 | 65.8 | 60.4 | met |
| wakeup | at most 1000 ns | extracted | 164 | 201 | 175 | 139 | met |
| wakeup_fast (stretch) | at most 300 ns | extracted | 164 | 201 | 175 | 139 | met |
| noise | at most 20 nA | extracted | 6.25 (27 C), 7.20 (125 C) | – | – | – | met |
| trim_span | at least 20 mV | extracted | 27.2 | 28.7 | 25.4 | 24.6 | met |
| offset_trimmed | at most 3 mV | extracted | 0.58, worst of 40 samples | – | – | – | met |
| supply_active | at most 1.2 mA | extracted | 0.816 | – | – | – | met |
| supply_sleep (stretch) | at most 2 uA | extracted | – | – | – | 0.806 | met |
| model_bandwidth | at most 10 % | model | 0.83 | 0.86 | 0.99 | 0.70 | met |
| pulse_low | 1.875 to 3.125 kOhm | extracted | 2.50 | 2.76 | 2.80 | 2.28 | met |
| transimpedance_low | 1.875 to 3.125 kOhm | extracted | 2.50 | 2.74 | 2.79 | 2.28 | met |
| bandwidth_low | at least 10 MHz | extracted | 52.4 | 46.0 | 39.7 | 58.6 | met |
| crossings_low | exactly 1 | extracted | 1 | 1 | 1 | 1 | met |
| rail_crossings_low | 0 | extracted | 0 | 0 | 0 | 0 | met |
| phase_margin_dm_low | at least 50 deg | extracted | 67.6 | 73.6 | 68.0 | 61.2 | met |
| phase_margin_cm_low | at least 45 deg | extracted | 64.8 | 66.5 | 65.4 | 60.0 | met |
| wakeup_low | at most 1000 ns | extracted | 164 | 201 | 174 | 138 | met |
| range_switch | at most 1000 ns | extracted | 19.4 | 21.7 | 25.2 | 18.1 | met |
| model_bandwidth_low | at most 10 % | model | 1.00 | 0.33 | 0.48 | 1.57 | met |

The project adds its own rows in signoff/mahlok.toml for the cases of its design review
(doc/design_review.rst), and holds the rows where matching matters over 40 fixed-seed samples at
the corners where they are worst:

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| wakeup_reference | at most 20 mV | extracted | 4.75 | 5.94 | 4.21 | 1.68 | met |
| wakeup_preset | at most 50 mV | extracted | 0.15 | below 0.001 | 1.91 | 26.9 | met |
| bare_vcmref_shift | at most 5 mV | extracted | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
| antilock_strength | at least 2 | schematic | 6.94 | 6.44 | 6.73 | 7.40 | met |
| antilock_share | at most 10 % | schematic | 0.06 | 0.97 | 2.42 | 0.01 | met |
| output_headroom | at least 30 mV | schematic | 150 | 127 | 66.8 | 65.5 | met |
| wakeup_reference_mismatch | at most 20 mV, 40 samples | extracted | – | 13.8 | – | 8.96 | met |
| output_headroom_mismatch | at least 30 mV, 40 samples | schematic | – | – | – | 63.1 | met |
| offset_trimmed_fast_hot | at most 3 mV, 40 samples | extracted | – | – | – | 0.88 | met |
| offset_trimmed_slow_cold | at most 3 mV, 40 samples | extracted | – | 0.50 | – | – | met |
| crossings_mismatch | exactly 1, 40 samples | extracted | – | 1 | – | 1 | met |
| rail_crossings_mismatch | 0, 40 samples | extracted | – | 0 | – | 0 | met |
| wakeup_mismatch | at most 1000 ns, 40 samples | extracted | – | 219 | – | – | met |
| trim_verified | 1, 40 samples | extracted | 1 | – | – | – | met |
| model_transimpedance | 7.5 to 12.5 kOhm | model | 9.92 | 10.8 | 11.1 | 9.10 | met |
| noise_low | at most 40 nA | extracted | 16.2 (27 C), 19.3 (125 C) | – | – | – | met |
| offset_trimmed_low | at most 3 mV, 40 samples | extracted | – | 2.02 | – | 1.96 | met |
| output_headroom_low | at least 30 mV | schematic | 156 | 131 | 70.3 | 49.9 | met |
| output_headroom_low_mismatch | at least 30 mV, 40 samples | schematic | – | – | – | 47.0 | met |
| crossing_slope_low | at most 1 | extracted | 0.032 | 0.063 | 0.045 | 0.020 | met |
| bare_rail_crossings_low | at least 1 | extracted | 1 | 1 | 1 | 1 | met |
| model_transimpedance_low | 1.875 to 3.125 kOhm | model | 2.50 | 2.73 | 2.79 | 2.28 | met |

The trimmed offset of the second range keeps the code that the production trim picked in the main
range at 27 C. The second-range rows at fast_hot over mismatch use the operating bench at 80 uA.

The drawn core has zero errors in the kit's DRC deck and matches its schematic in LVS
(signoff/core.toml). It covers 26,327 um2 (mahlok_core.area_um2 in `signoff run signoff/core.toml`).
The project's own rule script (layout/rules.py) measures LU.b at every point of N+ outside a well
(worst 13.0 um from a tie, against 20 um) and the wide-line spacing rules of Metal1 to Metal5 and
TopMetal2 on the same GDS, all met.

![drawn core](doc/mahlok_core.png)

The short benches were also run once, outside CI, at six crossings of the ranges (slow MOS with
fast passives, fast MOS with slow passives, fast and hot at 1.08 V, sf and fs cold, fs hot at
1.32 V), before the second range was built. doc/crossings.rst holds every figure, written by
`make crossings`. It has not been run again with the second range.

Both configurations end in SIGNOFF PASS. signoff/pending, which `make test` prints, lists only
the bias block and the trim DAC, which are not drawn yet and whose configurations do not exist.

## Faults

| fault | configuration | slip | must fail |
|---|---|---|---|
| vb2_switch_on_vb2_loopbreak | signoff/mahlok.toml | the vb2 generator's enable switch has its drain on vb2, so vb2 sits at VDD (tests/faults/vb2_switch_on_vb2.patch) | rail_crossings |
| vb2_switch_on_vb2_wakeup | signoff/mahlok.toml | the same patch | wakeup |
| rf_at_half_length | signoff/mahlok.toml | both feedback resistors written and drawn at 19.15 um for 38.3 um (tests/faults/rf_at_half_length.patch), the GDS rebuilt by `make gds` | model_transimpedance |
| range_resistor_to_own_side | signoff/mahlok.toml | each range resistor written and drawn to the summing node of its own side, so the second range feeds back positively (tests/faults/range_resistor_to_own_side.patch), the GDS rebuilt by `make gds` | transimpedance_low |
| input_pair_gated_from_one_side | signoff/core.toml | input device M2 gated from gp in the layout script (tests/faults/input_pair_gated_from_one_side.patch), the GDS rebuilt by `make gds` | lvs |

## Use

The flow needs ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, KLayout's Python module in
$PYTHON_EXE (for the layout script and its picture), Python 3.11 with the packages of
requirements.txt (numpy, pytest, the klayout package for the rule script, matplotlib for the
plots), and `signoff`, the project's sign-off tool. Only a last
line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item is
on signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the GDS, runs every bench on the whole front end at tt and prints its figures (build/tt/) |
| `make gds` | draws the core into build/gds/mahlok_core.gds |
| `make rules` | runs the project's own LU.b and wide-line spacing checks on that GDS |
| `make plot-layout` | writes doc/mahlok_core.png from the GDS |
| `make plots` | runs the benches through `signoff sim` and writes the datasheet's plots, doc/plot_*.png (outside CI, about 15 minutes) |
| `make model-records` | runs the model bench and the trim bench over 40 mismatch samples and writes doc/model_records.rst with its plots (outside CI, about 5 minutes) |
| `make characteristics` | writes the datasheet's characteristics tables from the results of the last `make signoff` |
| `python3 -m mahlok.trim --offsets FILE` | runs the production trim on a part's measured offsets, one `code offset_mv` pair a line; exit 0 pass, 1 fail, 2 unreadable |
| `make crossings` | runs the short benches at the crossings of the ranges and writes doc/crossings.rst (outside CI, a few minutes) |
| `make test` | runs the pytest tests and the rule script, prints signoff/pending, builds the GDS and runs `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |

The targets that draw plots need matplotlib, so run them with the virtual environment that
.ci/run builds (`make plots PYTHON=build/venv/bin/python`). `make test` is the test command;
.ci/run installs what the flow uses, sets up a virtual environment from requirements.txt and calls
it. The whole of CI took 12 min 27 s on 8 cores, in a clean clone with an empty HOME and a
read-only copy of the locked limits beside it, which signoff compared. One bench at one corner
runs with `signoff sim signoff/mahlok.toml BENCH --corner tt`, and in the second range with
`--at rng=1` added.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | the six leaf cells, mahlok_core and mahlok |
| benches/ | ngspice decks: pulse, dc, ac, loopbreak, stb, wakeup, noise, supply, operating, range |
| mahlok/ | loop-break analyser, Tian loop-gain analysis, the ngspice driver that the command benches share, production trim (search, verification, offsets-file reader) and the trim command bench, the Python model, its block runs and command bench, and the model records |
| layout/ | the core's layout script, its picture script and the project's own rule script |
| crossings/ | the runs at the crossings of the ranges |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the four copied limits files (the front end, the drawn core, and the bias block and trim DAC, which no configuration includes yet) and the pending list |
| doc/ | datasheet with its plots and their scripts, model records, design review, design failures, crossing runs and the layout picture |
