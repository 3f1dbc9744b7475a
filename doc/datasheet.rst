Mahlok datasheet
================

Mahlok is a fully differential transimpedance front end for pulsed optical encoders and
photoelectric sensors, on IHP SG13G2 with the sg13_lv MOS devices. A photodiode sits across its two
inputs and a two-stage Miller OTA, with a 5 kOhm rppd resistor and a 1.5 pF MIM capacitor in the
feedback path of each side, turns the photodiode current into a differential voltage of 10 kOhm. The
specification asks for at least 10 MHz with 0.5 pF on each output, outputs settled within 1 us of
enable from either rail, and a common-mode loop with exactly one DC state. The characteristics
table below gives the figures that the sign-off run measured for each of these on the extracted
core. A signed 6-bit current DAC at the inputs trims the output offset in production.

Block diagram
-------------

::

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

The product top ``mahlok`` ties gp to sp, gn to sn and cmo to cmg. The core keeps these pairs apart
as pins, so that the benches can break the common-mode loop at the input-pair gates and probe both
loops. The core (OTA, feedback network, CMFB and anti-lockup pair) is drawn as one flat cell of
20,783 um2 (mahlok_core.area_um2 in ``signoff run signoff/core.toml``, from the GDS of ``make gds``). The bias block and the trim DAC are schematic.

The output common mode is held at a third of VDD by the CMFB, and the input common mode follows it
through Rf. The anti-lockup pair shares the input pair's tail and conducts only when the input
common mode rises above vb2 (VDD less a PMOS diode), which is the case during a supply ramp or
with the outputs near VDD. It returns the first stage from the state in which both outputs rest
at VDD.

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
     - 1 pF with 10 MOhm in parallel, across inp and inn; pulses up to 20 uA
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

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 6 14 9 14

   * - Characteristic
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Specification
     - View
     - Run
   * - Differential transimpedance, DC
     - DC sweep of the photodiode current; tt, slow_cold, slow_hot, fast_hot
     - 9.093
     - 9.921
     - 11.1
     - kOhm
     - at least 7.5, at most 12.5
     - extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - Differential transimpedance, pulse
     - 20 uA pulse, settled step over current; tt, slow_cold, slow_hot, fast_hot
     - 9.093
     - 9.921
     - 11.1
     - kOhm
     - at least 7.5, at most 12.5
     - extracted
     - pulse bench, signoff run signoff/mahlok.toml
   * - -3 dB bandwidth
     - 0.5 pF on each output; tt, slow_cold, slow_hot, fast_hot
     - 17.66
     - 22.49
     - 26.41
     - MHz
     - at least 10
     - extracted
     - ac bench, signoff run signoff/core.toml and signoff/mahlok.toml
   * - Phase margin, differential loop
     - Tian's method, antiphase probes; tt, slow_cold, slow_hot, fast_hot
     - 65.82
     - 73.57
     - 80.24
     - deg
     - at least 50
     - extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - Phase margin, common-mode loop
     - Tian's method, probe at cmo/cmg; tt, slow_cold, slow_hot, fast_hot
     - 60.36
     - 65.02
     - 66.64
     - deg
     - at least 45
     - extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - Crossings of the unity line
     - CM loop broken at the pair gates, 0 to VDD; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 1
     - 1
     - 1
     - –
     - at least 1, at most 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Slope at the crossing
     - as above; tt, slow_cold, slow_hot, fast_hot
     - 0.01979
     - 0.03127
     - 0.06308
     - –
     - at most 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Crossings within 100 mV of a rail
     - anti-lockup branch in place; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 0
     - 0
     - 0
     - –
     - at most 0
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Rail crossings without the branch
     - core's vb2 pin at VDD; tt, slow_cold, slow_hot, fast_hot
     - 1
     - 1
     - 1
     - –
     - at least 1
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - vcmref shift in the bare sweep
     - core's vb2 pin at VDD; tt, slow_cold, slow_hot, fast_hot
     - 2.161e-09
     - 2.242e-08
     - 2.242e-08
     - mV
     - at most 5
     - extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - Wake-up to 5 mV
     - outputs preset to either rail; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold
     - 136.2
     - 160.9
     - 215.3
     - ns
     - at most 1000; at most 300 (stretch)
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Output common mode against vcmref
     - enabled, dark; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 0.04831
     - 3.643
     - 13.8
     - mV
     - at most 20
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Preset distance from its rail
     - at the enable edge; tt, slow_cold, slow_hot, fast_hot
     - 6.565e-05
     - 0.17
     - 29.63
     - mV
     - at most 50
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Input-referred noise, rms
     - 1 kHz to 10 MHz, full-scale trim, .noise estimate; tt at 27 and 125 C
     - 6.211
     - 6.211
     - 7.144
     - nA
     - at most 20
     - extracted
     - noise bench, signoff run signoff/mahlok.toml
   * - Trim span, smaller side
     - code 0 to +31 and to -31; tt, slow_cold, slow_hot, fast_hot
     - 24.62
     - 27.19
     - 28.66
     - mV
     - at least 20
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Output offset after trim
     - trimmed at 27 C, worst of -40 to 125 C; tt, slow_cold, fast_hot, 40 mismatch runs at tt, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 0.0444
     - 0.2183
     - 0.7631
     - mV
     - at most 3
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Production trim verified
     - 1 for a part that passes; tt, 40 mismatch runs at tt
     - 1
     - 1
     - 1
     - –
     - at least 1
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Active supply current
     - enabled, dark; tt
     - 0.693
     - 0.693
     - 0.693
     - mA
     - at most 1.2
     - extracted
     - supply bench, signoff run signoff/mahlok.toml
   * - Power-down supply current
     - en low; fast_hot
     - 0.7584
     - 0.7584
     - 0.7584
     - uA
     - at most 2 (stretch)
     - extracted
     - supply bench, signoff run signoff/mahlok.toml
   * - Anti-lockup branch over nb load
     - Vt = VDD; tt, slow_cold, slow_hot, fast_hot
     - 6.478
     - 6.978
     - 7.469
     - –
     - at least 2
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Anti-lockup share of the tail
     - Vt = vcmref; tt, slow_cold, slow_hot, fast_hot
     - 0.01114
     - 0.05689
     - 2.414
     - %
     - at most 10
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Headroom beyond VDSAT
     - drivers and first-stage loads, 20 uA, full-scale trim; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at fast_hot
     - 45.76
     - 153.6
     - 153.6
     - mV
     - at least 30
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Model bandwidth error
     - Python model against the transistors; tt, slow_cold, slow_hot, fast_hot
     - 0.022
     - 0.259
     - 0.59
     - %
     - at most 10
     - model
     - model bench, signoff run signoff/mahlok.toml
   * - Model transimpedance, DC
     - Python model, block runs at the corner; tt, slow_cold, slow_hot, fast_hot
     - 9.094
     - 9.921
     - 11.1
     - kOhm
     - at least 7.5, at most 12.5
     - model
     - model bench, signoff run signoff/mahlok.toml

The model bench prints the Python model's figures beside the whole front end's at each corner, the core extracted. The table gives the model first and the transistors in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Transimpedance, DC
     - kOhm
     - 9.921 (9.921)
     - 10.82 (10.82)
     - 11.1 (11.1)
     - 9.094 (9.094)
   * - -3 dB bandwidth
     - MHz
     - 22.43 (22.49)
     - 18.89 (18.9)
     - 17.65 (17.66)
     - 26.25 (26.41)
   * - Input-referred noise, rms
     - nA
     - 6.223 (6.208)
     - 5.563 (5.549)
     - 7.005 (7.002)
     - 7.473 (7.462)
   * - Trim span, smaller side
     - mV
     - 27.25 (27.19)
     - 28.7 (28.66)
     - 25.41 (25.35)
     - 24.69 (24.62)
   * - Dark offset, nominal
     - mV
     - 0.0013 (0.0014)
     - 0 (0)
     - 0.0171 (0.0171)
     - 0.4196 (0.4183)

.. END CHARACTERISTICS

Model
-----

The Python model (mahlok/model.py) describes the front end by its small-signal half circuit. Three
nodal equations, at the summing node, the first-stage output and the output, hold the OTA's gm1,
g1, C1, Cgd1 and input capacitance, its gm2, g2 and C2, the Miller capacitor Cc with Rz, the
feedback network's Rf, Cf and shunt capacitance, the trim DAC's output capacitance, the photodiode
and the load. The model solves them for the transimpedance and its -3 dB frequency. The noise is
the sum of the feedback resistors' thermal noise, the OTA's input voltage noise times the summing
node's admittance, and half the DAC's current noise. The offset is the OTA's input offset times the
noise gain plus Rf times the DAC's differential current, and the model runs the production trim on
it.

The model bench (mahlok/modelbench.py) takes every parameter from block runs at the corner: the OTA
open loop with its bias, CMFB and anti-lockup pair and 0.5 pF on each output, closed at DC only
through 10 MOhm and 1 F (ota.sp), the feedback network alone (feedback.sp) and the trim DAC with
its bias at every code (dac.sp). The blocks are schematics, so the model leaves out the drawn
core's wiring. The bench then runs the whole front end with the extracted core at the same corner
(front_end.sp) and prints the model's figures beside it. The parameters it used are printed at the
top of the bench's log (build/signoff/mahlok/spec/model/CORNER/command.log). In ``make signoff`` the
model's bandwidth agrees with the transistors' to within 0.6% at every corner (worst at fast_hot),
against the specification's 10%.

Records too long for CI come from the model: the trimmed offset of 20,000 model parts drawn from
the spread of the 40 mismatch runs, and the noise spectrum. ``make model-records`` writes them to
doc/model_records.rst with its two plots.

Production trim
---------------

The DAC's step is 0.88 mV of output offset at tt (0.18 uA a unit, from the model bench's DAC block
run in ``make signoff``), and the smaller full-scale side is at least 24.6 mV at every corner (trim
bench, extracted core, same run). A positive code raises outp-outn. The trim flow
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

The core (OTA, feedback network, CMFB and anti-lockup pair) is one flat cell of 20,783 um2 (as above), drawn
from the kit's PCells by layout/mahlok_core.py. The input pair and the anti-lockup halves share one
n-well on the tail, M1 and M2 common-centroid in two rows (ABBA over BAAB) with the anti-lockup
halves and a dummy at each row end. The drivers are interdigitated ABAB, the first-stage loads and
CMFB diodes share one NMOS row, the resistor pairs lie side by side with dummy ends, and the MIM
pairs are mirrored about the vertical axis. Every well has tie strips along both long sides.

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

.. image:: plot_pulse.png

Response to a 20 uA, 1 us photodiode pulse at tt (pulse bench).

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
  ``signoff sim signoff/mahlok.toml stb --corner tt,slow_cold,slow_hot,fast_hot --schematic --samples 0``
  gives 74.6, 81.2, 72.8 and 66.9 degrees for the differential loop and 68.9, 70.5, 69.6 and 64.6
  degrees for the common-mode loop at tt, slow_cold, slow_hot and fast_hot. That run is outside CI.
- The model takes its blocks as schematics and leaves out the core's wiring capacitance. Its
  mismatch draws are not those of the transistor runs of the same seed, because ngspice draws each
  device's mismatch in netlist order and the extracted core splits devices into fingers. The model
  and the transistors are therefore compared as populations over the mismatch runs.
- The second transimpedance range is not built.
