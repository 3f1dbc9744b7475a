# Mahlok

Mahlok is a fully differential transimpedance front end for pulsed optical encoders, built at
transistor level on IHP SG13G2 with the sg13_lv MOS devices. A photodiode sits across the two
inputs, and a two-stage Miller OTA with 5 kOhm rppd feedback resistors on each side turns its
current into a differential output of 10 kOhm, with at least 10 MHz of bandwidth. It wakes from
power-down to a settled output within 1 us, and its common-mode loop has exactly one DC state,
which the loop-break sweep shows at every corner.

## Block diagram

```
            trim[5:0]                     en   ibias
               |                           |     |
          +----v-----+               +-----v-----v------+
  inp o---+ trimdac  +               |       bias       +--- pb nb vcmref vb2
  inn o---+          |               +------------------+
    |     +----------+
    |   +------------------------------- mahlok_core (drawn) --------------------+
    +---+ sp,sn --[feedback: Rf || Cf]------------------------------+ outp,outn  +---o outp, outn
    +---+ gp,gn --[ota: PMOS pair, NMOS loads | NMOS CS, Rz+Cc]------+            |
        |            ^ tail,o1p,o1n              ^ cmg                |            |
        |       [antilock: PMOS pair, gate vb2]  |                    |            |
        |                                     cmo +--[cmfb: Rs||Cs sense, PMOS error amp vs vcmref]
        +------------------------------------------------------------------------+
```

The product top `mahlok` (spice/mahlok.spice) ties gp to sp, gn to sn and cmo to cmg. The core
`mahlok_core` (spice/mahlok_core.spice) keeps those pairs apart as pins, so that the benches can
break the common-mode loop at the input-pair gates and probe both loops. The core is drawn by
layout/mahlok_core.py and every bench that instantiates it runs on its extracted netlist. The bias
block and the trim DAC stay schematic. The six leaf cells are one file each:

| cell | file | function |
|---|---|---|
| mahlok_ota | spice/ota.spice | PMOS input pair, NMOS first-stage loads (88% on the CMFB control, 12% on nb), NMOS second stage with PMOS loads, Miller Cc with Rz |
| mahlok_feedback | spice/feedback.spice | Rf of 5 kOhm with Cf of 1.5 pF on each side |
| mahlok_cmfb | spice/cmfb.spice | resistive output sense with cap bypass, PMOS-input error amplifier against vcmref, diode loads at half the cmg load with an nb replica |
| mahlok_antilock | spice/antilock.spice | PMOS pair across the input pair, gates on vb2 |
| mahlok_bias | spice/bias.spice | ibias diode, pb and nb mirrors, vcmref at 1/3 of VDD, vb2 as VDD less a PMOS diode, en inverter, power-down switches |
| mahlok_trimdac | spice/trimdac.spice | signed 6-bit current DAC at the inputs, sign-magnitude with trim5 the sign, 31 unit sources of 0.18 uA at tt |

## Ports

| pin | direction | description |
|---|---|---|
| inp, inn | in | summing nodes, photodiode across them |
| outp, outn | out | differential output, common mode at vcmref (1/3 of VDD), 0.5 pF load each |
| ibias | in | 10 uA reference current from the bench's own supply, kept flowing in power-down |
| en | in | enable, active high |
| trim0 to trim5 | in | trim code, sign-magnitude, trim5 high steers the DAC current into inn |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout

The core (OTA, feedback network, CMFB and anti-lockup pair) is one flat cell of 20,783 um2, drawn
from the kit's PCells by layout/mahlok_core.py. The input pair and the anti-lockup halves share one
n-well on the tail, M1 and M2 common-centroid in two rows (ABBA over BAAB) with the anti-lockup
halves and a dummy at each row end. The drivers are interdigitated ABAB, the first-stage loads and
CMFB diodes share one NMOS row, the resistor pairs lie side by side with dummy ends, and the MIM
pairs are mirrored about the vertical axis. Every well has tie strips along both long sides.

![drawn core](doc/mahlok_core.png)

The picture is written by layout/plot_core.py (`make plot-layout`) from the GDS that `make gds`
builds. The GDS is never committed.

## Results

Figures come from `signoff run` on signoff/mahlok.toml and signoff/core.toml. The view column
says where each comes from: "extracted" rows run the whole front end with the core's extracted
netlist and the bias block and trim DAC as schematic; "schematic" rows come from the operating
bench, which wires the core's schematic itself to reach its inner devices. No figure comes from the
model yet. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V,
125 C), fast_hot (ff, 1.32 V, 125 C). A dash marks a corner at which the row is not judged.

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| pulse_typical | 7.5 to 12.5 kOhm | extracted | 9.92 | – | – | – | met |
| pulse | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.09 | met |
| transimpedance | 7.5 to 12.5 kOhm | extracted | 9.92 | 10.8 | 11.1 | 9.09 | met |
| bandwidth | at least 10 MHz | extracted | 22.5 | 18.9 | 17.7 | 26.4 | met |
| bandwidth_drawn (core) | at least 10 MHz | extracted | 22.5 | 18.9 | 17.7 | 26.4 | met |
| crossings | exactly 1 | extracted | 1 | 1 | 1 | 1 | met |
| crossing_slope | at most 1 | extracted | 0.031 | 0.063 | 0.045 | 0.020 | met |
| rail_crossings | 0 | extracted | 0 | 0 | 0 | 0 | met |
| bare_rail_crossings | at least 1 | extracted | 1 | 1 | 1 | 1 | met |
| phase_margin_dm | at least 50 deg | extracted | 73.6 | 80.2 | 71.9 | 65.8 | met |
| phase_margin_cm | at least 45 deg | extracted | 65.0 | 66.6 | 65.6 | 60.4 | met |
| wakeup | at most 1000 ns | extracted | 161 | 198 | 172 | 136 | met |
| wakeup_fast (stretch) | at most 300 ns | extracted | 161 | 198 | 172 | 136 | met |
| noise | at most 20 nA | extracted | 6.21 (27 C), 7.14 (125 C) | – | – | – | met |
| trim_span | at least 20 mV | extracted | 27.2 | 28.7 | 25.3 | 24.6 | met |
| offset_trimmed | at most 3 mV | extracted | 0.55, worst of 40 samples | – | – | – | met |
| supply_active | at most 1.2 mA | extracted | 0.693 | – | – | – | met |
| supply_sleep (stretch) | at most 2 uA | extracted | – | – | – | 0.758 | met |
| model_bandwidth | at most 10 % | model | – | – | – | – | not built, pending |

The project adds its own rows in signoff/mahlok.toml for the cases of its design review
(doc/design_review.rst), and holds the rows where matching matters over 40 fixed-seed samples at
the corners where they are worst:

| row | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| wakeup_reference | at most 20 mV | extracted | 3.64 | 5.12 | 2.74 | 0.05 | met |
| wakeup_preset | at most 50 mV | extracted | 0.17 | below 0.001 | 2.15 | 29.6 | met |
| bare_vcmref_shift | at most 5 mV | extracted | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
| antilock_strength | at least 2 | schematic | 6.98 | 6.48 | 6.78 | 7.47 | met |
| antilock_share | at most 10 % | schematic | 0.06 | 0.97 | 2.41 | 0.01 | met |
| output_headroom | at least 30 mV | schematic | 154 | 131 | 70.1 | 48.3 | met |
| wakeup_reference_mismatch | at most 20 mV, 40 samples | extracted | – | 13.8 | – | 7.49 | met |
| output_headroom_mismatch | at least 30 mV, 40 samples | schematic | – | – | – | 45.8 | met |
| offset_trimmed_fast_hot | at most 3 mV, 40 samples | extracted | – | – | – | 0.76 | met |
| offset_trimmed_slow_cold | at most 3 mV, 40 samples | extracted | – | 0.50 | – | – | met |
| crossings_mismatch | exactly 1, 40 samples | extracted | – | 1 | – | 1 | met |
| rail_crossings_mismatch | 0, 40 samples | extracted | – | 0 | – | 0 | met |
| wakeup_mismatch | at most 1000 ns, 40 samples | extracted | – | 215 | – | – | met |

The drawn core has zero errors in the kit's DRC deck and matches its schematic in LVS
(signoff/core.toml). The project's own rule script (layout/rules.py) measures LU.b at every point of
N+ outside a well (worst 9.6 um from a tie, against 20 um) and the wide-line spacing rules of
Metal1 to Metal5 and TopMetal2 on the same GDS, all met.

The short benches were also run once, outside CI, at six crossings of the ranges (slow MOS with
fast passives, fast MOS with slow passives, fast and hot at 1.08 V, sf and fs cold, fs hot at
1.32 V). doc/crossings.rst holds every figure, written by `make crossings`.

The verdict of signoff/mahlok.toml is SIGNOFF OPEN: everything not built yet stands in
signoff/pending, which `make test` prints. That list holds the Python model and its bandwidth row,
the model fault and the datasheet. signoff/core.toml ends in SIGNOFF PASS.

## Faults

| fault | configuration | slip | must fail |
|---|---|---|---|
| vb2_switch_on_vb2_loopbreak | signoff/mahlok.toml | the vb2 generator's enable switch has its drain on vb2, so vb2 sits at VDD (tests/faults/vb2_switch_on_vb2.patch) | rail_crossings |
| vb2_switch_on_vb2_wakeup | signoff/mahlok.toml | the same patch | wakeup |
| input_pair_gated_from_one_side | signoff/core.toml | input device M2 gated from gp in the layout script (tests/faults/input_pair_gated_from_one_side.patch), the GDS rebuilt by `make gds` | lvs |

## Use

The flow needs ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, KLayout's Python module in
$PYTHON_EXE (for the layout script and its picture), Python 3.11 with numpy, pytest and the
klayout package (for the rule script), and `signoff`, the project's sign-off tool. Only a last
line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item is
on signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the GDS, runs every bench on the whole front end at tt and prints its figures (build/tt/) |
| `make gds` | draws the core into build/gds/mahlok_core.gds |
| `make rules` | runs the project's own LU.b and wide-line spacing checks on that GDS |
| `make plot-layout` | writes doc/mahlok_core.png from the GDS |
| `make crossings` | runs the short benches at the crossings of the ranges and writes doc/crossings.rst (outside CI, a few minutes) |
| `make test` | runs the pytest tests and the rule script, prints signoff/pending, builds the GDS and runs `signoff run` on each configuration in signoff/; fails on SIGNOFF FAIL or ERROR |

`make test` is the test command; .ci/run installs what the flow uses, sets up a virtual environment
from requirements.txt and calls it. The whole of CI took 5 min 49 s on 8 cores, in a clean clone
with an empty HOME. One bench at one corner runs with
`signoff sim signoff/mahlok.toml BENCH --corner tt`.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | the six leaf cells, mahlok_core and mahlok |
| benches/ | ngspice decks: pulse, dc, ac, loopbreak, stb, wakeup, noise, supply, operating |
| mahlok/ | loop-break analyser, Tian loop-gain analysis, trim search and the trim command bench |
| layout/ | the core's layout script, its picture script and the project's own rule script |
| crossings/ | the runs at the crossings of the ranges |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the copied specification limits and the pending list |
| doc/ | design review, design failures, crossing runs and the layout picture |
