Mahlok datasheet
================

Mahlok is a fully differential transimpedance front end for pulsed optical encoders and
photoelectric sensors, on IHP SG13G2 with the sg13_lv MOS devices. A photodiode sits across its two
inputs and a two-stage Miller OTA, with a 5 kOhm rppd resistor and a 1.5 pF MIM capacitor in the
feedback path of each side, turns the photodiode current into a differential voltage of 10 kOhm. The
specification asks for at least 10 MHz with 0.5 pF on each output, outputs settled within 1 us of
enable from either rail, and a common-mode loop with exactly one DC state. With the rng pin high, a
1.65 kOhm rppd resistor Rl is switched in parallel with each feedback resistor, which gives a second
range of 2.5 kOhm for pulses up to 80 uA. The characteristics table below gives the figures that
the sign-off run measured for both ranges on the extracted core. A signed 6-bit current DAC at the
inputs trims the output offset in production, and the code trimmed in the main range serves both.

Block diagram
-------------

::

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

The product top ``mahlok`` ties gp to sp, gn to sn and cmo to cmg. The core keeps these pairs apart
as pins, so that the benches can break the common-mode loop at the input-pair gates and probe both
loops. The core (OTA, feedback network with the range switches, CMFB and anti-lockup pair) is
drawn as one flat cell of 26,327 um2 (mahlok_core.area_um2 in ``signoff run signoff/core.toml``,
from the GDS of ``make gds``). The bias block and the trim DAC are schematic.

The output common mode is held at a third of VDD by the CMFB, and the input common mode follows it
through Rf. The anti-lockup pair shares the input pair's tail and conducts only when the input
common mode rises above vb2 (VDD less a PMOS diode), which is the case during a supply ramp or
with the outputs near VDD. It returns the first stage from the state in which both outputs rest
at VDD.

Second range
------------

Each side's Rl is 1.65 kOhm of rppd at Rf's width, so both drift alike, in series with an NMOS
switch of 160 by 0.13 um at its output end. The switch's junctions then load the output and not
the summing node. Its on-resistance is about 76 Ohm on the high output at 80 uA at slow_cold and
14 Ohm at tt (an operating-point run of the switch alone with 0.46 V on its drain, in a deck
outside the tree), so
Rf || (Rl + Ron) is 1.25 kOhm a side. The NMOS alone carries the switch, because
at 1.08 V a PMOS would see at most 0.47 V of source-gate voltage. The rng pin drives both gates
directly, 0.28 pF with the switches off and 0.49 pF with them on at tt (an AC run of the two
devices alone, in a deck outside the tree), and may change while the front end is enabled.

The feedback capacitor stays in both ranges, so the loop crossover barely moves and the bandwidth
rises to 39.7 to 58.6 MHz (table below). Rf and Rl both join the outputs to the inputs, so the input common mode
follows the output common mode as before, and the loop-break sweep gives the same single crossing.
At 80 uA the driver on the high output carries about 105 uA less than in the dark (a hand estimate
of the design review). The second-stage
loads are therefore 12.5 times the pb diode, which keeps the first-stage loads at least 47 mV out of
triode at fast_hot over 40 mismatch runs (operating bench, table below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - summing nodes, photodiode across them; the photodiode current into inp gives a positive output
   * - outp, outn
     - out
     - differential output, common mode at a third of VDD
   * - ibias
     - in
     - 10 uA reference current, sunk into the pin's NMOS diode; it keeps flowing in power-down
   * - en
     - in
     - enable, active high
   * - rng
     - in
     - range, low for 10 kOhm, high for 2.5 kOhm; drives the two range switches' gates, 0.28 to 0.49 pF at tt
   * - trim0 to trim5
     - in
     - trim code, sign-magnitude; trim0 to trim4 the magnitude, trim5 high steers the DAC current into inn
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Photodiode
     - 1 pF with 10 MOhm in parallel, across inp and inn; pulses up to 20 uA, or 80 uA with rng high
   * - Load
     - 0.5 pF on each output
   * - Reference current
     - 10 uA into ibias
   * - Trim
     - set at 27 C, static afterwards

Corners
-------

Every figure below comes from one of four corners, or from the 40 fixed-seed mismatch runs at a
corner. Passive models follow the MOS corner as the table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

Electrical characteristics
--------------------------

Minimum and maximum are taken over the corners and mismatch runs that the conditions name. Typical
is the tt figure, or the median of the tt mismatch runs where only those exist. The view says
whether a figure comes from the whole front end with its drawn core extracted (the bias block and
trim DAC as schematic), from the core's schematic (the operating bench, which reaches inner
devices), or from the Python model. Every figure was made by ``make signoff``, the sign-off run of
both configurations, and the table is written from its results by doc/characteristics.py
(``make characteristics``).

.. BEGIN CHARACTERISTICS: written by doc/characteristics.py from the last make signoff; edit the script, not the table

The rng low columns give the 10 kOhm range and the rng high columns the 2.5 kOhm range. A dash marks a figure that the specification does not ask for in that range.

.. list-table::
   :header-rows: 1
   :widths: 18 24 7 7 7 7 7 7 5 12 12 9 14

   * - Characteristic
     - Conditions
     - Min, rng low
     - Typ, rng low
     - Max, rng low
     - Min, rng high
     - Typ, rng high
     - Max, rng high
     - Unit
     - Specification, rng low
     - Specification, rng high
     - View
     - Run
   * - Differential transimpedance, DC
     - DC sweep of the photodiode current; tt, slow_cold, slow_hot, fast_hot
     - 9.099
     - 9.924
     - 11.11
     - 2.281
     - 2.496
     - 2.791
     - kOhm
     - at least 7.5, at most 12.5
     - at least 1.875, at most 3.125
     - extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - Differential transimpedance, pulse
     - pulse of 20 uA (80 uA with rng high), settled step over current; tt, slow_cold, slow_hot, fast_hot
     - 9.099
     - 9.924
     - 11.11
     - 2.281
     - 2.498
     - 2.797
     - kOhm
     - at least 7.5, at most 12.5
     - at least 1.875, at most 3.125
     - extracted
     - pulse bench, signoff run signoff/mahlok.toml
   * - -3 dB bandwidth
     - 0.5 pF on each output; tt, slow_cold, slow_hot, fast_hot
     - 17.28
     - 22.04
     - 25.7
     - 39.66
     - 52.42
     - 58.56
     - MHz
     - at least 10
     - at least 10
     - extracted
     - ac bench, signoff run signoff/core.toml and signoff/mahlok.toml
   * - Phase margin, differential loop
     - Tian's method, antiphase probes; tt, slow_cold, slow_hot, fast_hot
     - 66.05
     - 73.68
     - 80.22
     - 61.23
     - 67.6
     - 73.55
     - deg
     - at least 50
     - at least 50
     - extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - Phase margin, common-mode loop
     - Tian's method, probe at cmo/cmg; tt, slow_cold, slow_hot, fast_hot
     - 60.44
     - 65.25
     - 67.06
     - 60.01
     - 64.83
     - 66.46
     - deg
     - at least 45
     - at least 45
     - extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - Crossings of the unity line
     - CM loop broken at the pair gates, 0 to VDD; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot; tt, slow_cold, slow_hot, fast_hot (rng high)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - –
     - at least 1, at most 1
     - at least 1, at most 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Slope at the crossing
     - as above; tt, slow_cold, slow_hot, fast_hot
     - 0.01976
     - 0.03168
     - 0.06285
     - 0.01976
     - 0.03168
     - 0.06285
     - –
     - at most 1
     - at most 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Crossings within 100 mV of a rail
     - anti-lockup branch in place; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot; tt, slow_cold, slow_hot, fast_hot (rng high)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - –
     - at most 0
     - at most 0
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Rail crossings without the branch
     - core's vb2 pin at VDD; tt, slow_cold, slow_hot, fast_hot
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - –
     - at least 1
     - at least 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - vcmref shift in the bare sweep
     - core's vb2 pin at VDD; tt, slow_cold, slow_hot, fast_hot
     - 2.905e-11
     - 1.061e-10
     - 2.902e-08
     - –
     - –
     - –
     - mV
     - at most 5
     - –
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Wake-up to 5 mV
     - outputs preset to either rail; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold; tt, slow_cold, slow_hot, fast_hot (rng high)
     - 138.5
     - 164.1
     - 218.5
     - 138.3
     - 163.6
     - 201.2
     - ns
     - at most 1000; at most 300 (stretch)
     - at most 1000
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Output common mode against vcmref
     - enabled, dark; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 0.1787
     - 4.754
     - 13.82
     - –
     - –
     - –
     - mV
     - at most 20
     - –
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Preset distance from its rail
     - at the enable edge; tt, slow_cold, slow_hot, fast_hot
     - 7.052e-05
     - 0.15
     - 26.87
     - –
     - –
     - –
     - mV
     - at most 50
     - –
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Range change to 5 mV
     - 10 uA DC, rng low to high and back; tt, slow_cold, slow_hot, fast_hot
     - 18.11
     - 19.38
     - 25.2
     - –
     - –
     - –
     - ns
     - at most 1000
     - –
     - extracted
     - range bench, signoff run signoff/mahlok.toml
   * - Input-referred noise, rms
     - 1 kHz to 10 MHz, full-scale trim, .noise estimate; tt at 27 and 125 C
     - 6.248
     - 6.248
     - 7.197
     - 16.19
     - 16.19
     - 19.3
     - nA
     - at most 20
     - at most 40
     - extracted
     - noise bench, signoff run signoff/mahlok.toml
   * - Trim span, smaller side
     - code 0 to +31 and to -31; tt, slow_cold, slow_hot, fast_hot
     - 24.63
     - 27.2
     - 28.67
     - –
     - –
     - –
     - mV
     - at least 20
     - –
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Output offset after trim
     - trimmed at 27 C, worst of -40 to 125 C; 40 mismatch runs at tt, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot; 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot (rng high)
     - 0.0395
     - 0.2112
     - 0.8821
     - 0.0395
     - 0.4727
     - 2.023
     - mV
     - at most 3
     - at most 3
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Production trim verified
     - 1 for a part that passes; 40 mismatch runs at tt
     - 1
     - 1
     - 1
     - –
     - –
     - –
     - –
     - at least 1
     - –
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Active supply current
     - enabled, dark; tt
     - 0.8158
     - 0.8158
     - 0.8158
     - –
     - –
     - –
     - mA
     - at most 1.2
     - –
     - extracted
     - supply bench, signoff run signoff/mahlok.toml
   * - Power-down supply current
     - en low; fast_hot
     - 0.8055
     - 0.8055
     - 0.8055
     - –
     - –
     - –
     - uA
     - at most 2 (stretch)
     - –
     - extracted
     - supply bench, signoff run signoff/mahlok.toml
   * - Anti-lockup branch over nb load
     - Vt = VDD; tt, slow_cold, slow_hot, fast_hot
     - 6.444
     - 6.937
     - 7.405
     - –
     - –
     - –
     - –
     - at least 2
     - –
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Anti-lockup share of the tail
     - Vt = vcmref; tt, slow_cold, slow_hot, fast_hot
     - 0.01117
     - 0.05708
     - 2.421
     - –
     - –
     - –
     - %
     - at most 10
     - –
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Headroom beyond VDSAT
     - drivers and first-stage loads, 20 uA (80 uA with rng high), full-scale trim; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at fast_hot
     - 63.1
     - 150.5
     - 150.5
     - 47
     - 155.9
     - 155.9
     - mV
     - at least 30
     - at least 30
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Model bandwidth error
     - Python model against the transistors; tt, slow_cold, slow_hot, fast_hot
     - 0.699
     - 0.827
     - 0.994
     - 0.331
     - 0.999
     - 1.565
     - %
     - at most 10
     - at most 10
     - model
     - model bench, signoff run signoff/mahlok.toml
   * - Model transimpedance, DC
     - Python model, block runs at the corner; tt, slow_cold, slow_hot, fast_hot
     - 9.1
     - 9.924
     - 11.11
     - 2.281
     - 2.496
     - 2.79
     - kOhm
     - at least 7.5, at most 12.5
     - at least 1.875, at most 3.125
     - model
     - model bench, signoff run signoff/mahlok.toml

The model bench prints the Python model's figures beside the whole front end's at each corner and in both ranges, the core extracted. The table gives the model first and the transistors in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Transimpedance, DC
     - rng low
     - kOhm
     - 9.924 (9.924)
     - 10.82 (10.82)
     - 11.11 (11.11)
     - 9.1 (9.1)
   * - Transimpedance, DC
     - rng high
     - kOhm
     - 2.496 (2.496)
     - 2.733 (2.734)
     - 2.79 (2.791)
     - 2.281 (2.281)
   * - -3 dB bandwidth
     - rng low
     - MHz
     - 22.22 (22.04)
     - 18.79 (18.63)
     - 17.45 (17.28)
     - 25.88 (25.7)
   * - -3 dB bandwidth
     - rng high
     - MHz
     - 51.89 (52.42)
     - 45.84 (45.99)
     - 39.47 (39.66)
     - 57.65 (58.56)
   * - Input-referred noise, rms
     - rng low
     - nA
     - 6.243 (6.245)
     - 5.581 (5.582)
     - 7.04 (7.073)
     - 7.496 (7.505)
   * - Input-referred noise, rms
     - rng high
     - nA
     - 16.11 (16.2)
     - 13.24 (13.28)
     - 18.43 (18.56)
     - 20.42 (20.59)
   * - Trim span, smaller side
     - rng low
     - mV
     - 27.25 (27.2)
     - 28.7 (28.67)
     - 25.41 (25.36)
     - 24.69 (24.63)
   * - Trim span, smaller side
     - rng high
     - mV
     - 6.886 (6.841)
     - 7.279 (7.244)
     - 6.424 (6.37)
     - 6.236 (6.175)
   * - Dark offset, nominal
     - rng low
     - mV
     - 0.0014 (0.0014)
     - 0 (0)
     - 0.0171 (0.017)
     - 0.4197 (0.4181)
   * - Dark offset, nominal
     - rng high
     - mV
     - 0.0003 (0.0003)
     - 0 (0)
     - 0.0043 (0.0043)
     - 0.106 (0.1048)

.. END CHARACTERISTICS

Model
-----

The Python model (mahlok/model.py) describes the front end by its small-signal half circuit. Three
nodal equations, at the summing node, the first-stage output and the output, hold the OTA's gm1,
g1, C1, Cgd1 and input capacitance, its gm2, g2 and C2, the Miller capacitor Cc with Rz, the
feedback network's Rf, Cf and its shunt capacitance at the summing node and at the output (mostly
the range switch), the trim DAC's output capacitance, the photodiode and the load. The model solves them for the transimpedance and its -3 dB frequency. The noise is
the sum of the feedback resistors' thermal noise, the OTA's input voltage noise times the summing
node's admittance, and half the DAC's current noise. The offset is the OTA's input offset times the
noise gain plus Rf times the DAC's differential current, and the model runs the production trim on
it.

The model bench (mahlok/modelbench.py) takes every parameter from block runs at the corner: the OTA
open loop with its bias, CMFB and anti-lockup pair and 0.5 pF on each output, closed at DC only
through 10 MOhm and 1 F (ota.sp), the feedback network alone (feedback.sp) and the trim DAC with
its bias at every code (dac.sp). In the second range the feedback run has rng high, so its Rf is
Rf || (Rl + Ron) and its shunt capacitances include the switch turned on. The bench reads the range
from SIGNOFF_RNG, which signoff sets for the rows that name rng, and runs the main range without it. The blocks are schematics, so the model leaves out the drawn
core's wiring. The bench then runs the whole front end with the extracted core at the same corner
(front_end.sp) and prints the model's figures beside it. The parameters it used are printed at the
top of the bench's log (build/signoff/mahlok/spec/model/CORNER/command.log, CORNER_rng_1 for the
second range). In ``make signoff`` the model's bandwidth agrees with the transistors' to within 1.0%
at every corner in the main range (worst at slow_hot) and 1.6% in the second (worst at fast_hot),
against the specification's 10%.

Records too long for CI come from the model: the trimmed offset of 20,000 model parts drawn from
the spread of the 40 mismatch runs, and the noise spectrum. ``make model-records`` writes them to
doc/model_records.rst with its two plots.

Production trim
---------------

The DAC's step is 0.88 mV of output offset at tt (0.18 uA a unit, from the model bench's DAC block
run in ``make signoff``), and the smaller full-scale side is at least 24.6 mV at every corner (trim
bench, extracted core, same run). Production trims the main range only. In the second range the DAC
current moves the output a quarter as far, while the pair's offset voltage moves it as much as
before, so the main range's code leaves about three quarters of the untrimmed offset voltage. Over
40 mismatch runs the second range's offset from -40 to 125 C is at most 2.02 mV at slow_cold and
1.96 mV at fast_hot with that code (trim bench with rng high, same run), against 3 mV. The DAC's
unit current therefore does not scale with rng. A positive code raises outp-outn. The trim flow
(mahlok/trim.py) measures the dark offset at code 0 and at both full-scale codes, picks the code by
linear interpolation and steps to the neighbour while the offset falls, and then verifies the part.
Verification measures the picked code and its neighbours again. It fails the part when the residue
exceeds half the nominal step (the full-scale difference over 62 codes) plus the largest measured
step error, or when a full-scale code leaves the offset on the dark offset's side.

The same flow runs on a tester's measurements. ``python3 -m mahlok.trim --offsets FILE`` reads one
``code offset_mv`` pair a line (``#`` starts a comment) and prints the code, residue, step, step
error and verdict. It exits with 0 for a part that passes, 1 for a part that fails verification and
2 for a file that can't be read or lacks a code that the flow asks for. tests/cases/trim/ holds
example parts.

Layout
------

The core (OTA, feedback network with the range switches, CMFB and anti-lockup pair) is one flat
cell of 26,327 um2 (as above), drawn from the kit's PCells by layout/mahlok_core.py. The input pair and the anti-lockup halves share one
n-well on the tail, M1 and M2 common-centroid in two rows (ABBA over BAAB) with the anti-lockup
halves and a dummy at each row end. The drivers are interdigitated ABAB, the first-stage loads and
CMFB diodes share one NMOS row, the resistor pairs lie side by side with dummy ends, and the MIM
pairs are mirrored about the vertical axis. The two range switches share one NMOS row of 4-finger
units, ABBA beside BAAB about the axis with a dummy at each end, and the Rl pair lies just under the
Rf pair. Every well has tie strips along both long sides.

.. image:: mahlok_core.png

The picture is written by layout/plot_core.py (``make plot-layout``) from the GDS that ``make gds``
builds. The core has zero errors in the kit's DRC deck and matches its schematic in LVS
(``signoff run signoff/core.toml``).

Typical curves
--------------

The plots are written by doc/plots.py (``make plots``) from runs of the project's benches through
``signoff sim`` with the core extracted. Each names the command that made it at its foot.

.. image:: plot_transimpedance.png

Differential transimpedance against frequency at the four corners (ac bench).

.. image:: plot_ranges.png

Differential transimpedance against frequency at tt in both ranges (ac bench, rng low and high).

.. image:: plot_pulse.png

Response to a 20 uA, 1 us photodiode pulse at tt (pulse bench).

.. image:: plot_range_change.png

Range change at tt with 10 uA of DC photodiode current, rng low to high at 1 us and back at 3 us
(range bench). The settling times to 5 mV are marked.

.. image:: plot_wakeup.png

Wake-up at slow_cold with both outputs preset to VDD and to ground (wakeup bench). The enable edge
is marked.

.. image:: plot_loopbreak.png

Loop-break sweeps at tt and slow_cold, with the anti-lockup branch and with the core's vb2 pin tied
to VDD (loopbreak bench). With the branch the returned voltage crosses the unity line once.
Without it the sweep also rests at VDD.

.. image:: plot_noise.png

Input-referred noise density at tt, 27 C and 125 C, with full-scale trim (noise bench, .noise).

.. image:: plot_trim.png

Dark offset before trim and the worst offset from -40 to 125 C after trim at 27 C, for the 40
mismatch runs at tt (trim bench).

What is not covered
-------------------

- Noise is a .noise estimate of the continuous-time circuit. ngspice's devices make no noise in a
  transient run.
- The phase margins in the table come from Tian's method on the whole front end with the core
  extracted. The specification names the schematic for them, and
  ``signoff sim signoff/mahlok.toml stb --corner tt,slow_cold,slow_hot,fast_hot --schematic --samples 0 --at rng=0``
  gives 75.0, 81.5, 73.3 and 67.4 degrees for the differential loop and 69.1, 70.9, 69.8 and 64.7
  degrees for the common-mode loop at tt, slow_cold, slow_hot and fast_hot. With ``--at rng=1`` the
  same command gives 69.1, 75.0, 69.3 and 62.8 degrees, and 68.7, 70.4, 69.4 and 64.3 degrees. These
  runs are outside CI.
- The model takes its blocks as schematics and leaves out the core's wiring capacitance. Its
  mismatch draws are not those of the transistor runs of the same seed, because ngspice draws each
  device's mismatch in netlist order and the extracted core splits devices into fingers. The model
  and the transistors are therefore compared as populations over the mismatch runs.
- The core is extracted with capacitance only. The Metal2 and Metal3 wiring between each range
  switch and its Rl (about 60 um at 0.3 um) adds some tens of Ohm in series with Rl + Ron, which
  the second range's transimpedance rows do not see. Its effect is about 1% of Rl + Ron, inside
  the window of 1.875 to 3.125 kOhm.
- The range crossings of doc/crossings.rst were run before the second range was built and have
  not been run again.
