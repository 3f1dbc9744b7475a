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
the sign-off run measured for both ranges on the three extracted cells. A signed 6-bit current DAC at the
inputs trims the output offset in production, and the code trimmed in the main range serves both.
With the amb pin high, an ambient-light servo removes up to 40 uA of DC photodiode current at the
inputs, so that a photoelectric sensor in daylight passes its pulses and not the ambient.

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
      |                                                                            | outp,outn
      |   +------------------------------ mahlok_ambient (schematic) --------------v---+
      +---+ sink at inp, source at inn <-- vc <-- [integrator: NMOS pair, Miller Ci]   +--- amb, en, pb
          +------------------------------------------------------------------------------+

The product top ``mahlok`` ties gp to sp, gn to sn and cmo to cmg. The core keeps these pairs apart
as pins, so that the benches can break the common-mode loop at the input-pair gates and probe both
loops. The core (OTA, feedback network with the range switches, CMFB and anti-lockup pair), the bias
block and the trim DAC are drawn as one flat cell each, of 26,327, 2,251 and 8,186 um2 (CELL.area_um2
in ``signoff run`` of signoff/core.toml, signoff/bias.toml and signoff/trimdac.toml, from the GDS of
``make gds``). The top is a netlist of the three cells with estimated wire loads on the nets between
them.

The output common mode is held at a third of VDD by the CMFB, and the input common mode follows it
through Rf. The anti-lockup pair shares the input pair's tail and conducts only when the input
common mode rises above vb2 (VDD less a PMOS diode), which is the case during a supply ramp or
with the outputs near VDD. It returns the first stage from the state in which both outputs rest
at VDD.

Second range
------------

Each side's Rl is 1.65 kOhm of rppd at Rf's width, so both drift alike, in series with an NMOS
switch of 160 by 0.13 um at its output end. The switch's junctions then load the output and not
the summing node. Its on-resistance is about 56 Ohm on the high output at 80 uA at slow_cold and
16 Ohm at tt, with the drain 100 mV above the output common mode (0.46 V at slow_cold) and Rl's
60 uA share of the current (``make range-switch``, the rangeswitch bench at slow_cold and tt,
schematic devices), so
Rf || (Rl + Ron) is 1.25 kOhm a side at tt and 1.27 kOhm at slow_cold. The NMOS alone carries the switch, because
at 1.08 V a PMOS would see at most 0.47 V of source-gate voltage. The rng pin drives both gates
directly, 0.28 pF with the switches off and 0.49 pF with them on at tt (the same bench, an AC run
at 1 MHz with both switch ends at the output common mode), and may change while the front end is
enabled.

The feedback capacitor stays in both ranges, so the loop crossover barely moves and the bandwidth
rises to 39.5 to 58.6 MHz (table below). Rf and Rl both join the outputs to the inputs, so the input common mode
follows the output common mode as before, and the loop-break sweep gives the same single crossing.
At 80 uA the driver on the high output carries about 105 uA less than in the dark (a hand estimate
of the design review). The second-stage
loads are therefore 12.5 times the pb diode, which keeps the first-stage loads at least 47 mV out of
triode at fast_hot over 40 mismatch runs (operating bench, table below).

Ambient light
-------------

With amb and en both high, the ambient-light servo ``mahlok_ambient`` (spice/ambient.spice)
integrates the differential output and returns a DC current to the inputs: an NMOS sink takes it
from inp and an equal PMOS source returns it to inn. With 40 uA of ambient current the outputs rest
within a few mV of zero (table below). With little or no ambient the sink and source rest at their
floor, so the residual is larger: with no ambient current it is -2.45 to -8.86 mV over the four
corners and -12.6 to -7.60 mV over 40 mismatch samples at fast_hot, 6 of them outside the ±10 mV
window (residual_mv of the dc bench, ``signoff sim signoff/mahlok.toml dc --at amb=1 --at iamb=0
--samples 40``, three cells extracted, servo schematic). With amb high the servo, not the trim, sets
the output's DC level, so the trimmed offset of the characteristics holds with amb low. The pulses
pass above the servo's high-pass corner. With amb low the servo is off and the front end passes DC
as before, which an encoder needs at standstill. The servo stays a schematic beside the three drawn
cells. Drawn, it would take about 14,000 um2: 12,545 um2 of MIM plates for Ci and Cf, with its 1,300
um2 of gate area and 200 um2 of rppd laid under them.

The integrator is an NMOS pair in weak inversion with its gates on outp and outn, about 1.5 nA a
side at tt and 0.9 to 2.6 nA over the corners (gm near 40 nS; operating points of a development
deck of the top, schematic, outside the tree), a PMOS mirror load and a PMOS second stage at 9 uA, with Ci of 14 pF as a
Miller capacitor around the second stage. An NMOS pair is used because at fast_hot every practical
lv NMOS carries more off current than the pair's 1.5 nA (a device sweep outside the tree,
doc/failures.rst), so an NMOS mirror on the integrating node
stops integrating there, while a PMOS of the same size leaks tens of pA. Only narrow PMOS pulls of
the off state touch the pair's output node y and vc. The Miller stage keeps y still at every ambient level, so the pair's drains
see the same voltages throughout and the residual does not grow with the ambient current.

vc drives two matched PMOS transconductors, each with 2.7 kOhm of rppd degeneration, from a shared
header. One is the source into inn through an NMOS switch. The other feeds an NMOS mirror with
2.5 kOhm of rppd degeneration, whose output is the sink at inp. Cascodes on both sides of the
mirror take their gate from the mirror's own gate node, so the diode and the sink sit at the same
drain voltage whether they are saturated or not. Gx is about 150 uS (the slope of vc against the
ambient current in a development sweep of the top, schematic, outside the tree). A replica
transconductor at a sixteenth of the size, fed from pb, sets the lowest vc through a follower
clamp, which puts the servo's maximum at 56 uA at slow_cold and beyond 60 uA at the other corners
(max_ua of the ambient bench, ``make signoff``).

With amb or en low, every inner node of the servo is held at a rail. The header is off and held at
vss, vc is pulled to VDD so that the transconductors are off and the servo starts from zero
current when amb rises, and y is parked on vc, so that the second stage rests as a diode. The
integrator's diode node, the replica's and the clamp's gates, pr, the mirror's gate node and the
sink cascode's inner node are held as well. The transconductors and the replica have their wells
on vdd, so that no drain held at VDD faces a well held low. The inner node of each switch is pulled
to VDD while en is high, which leaves each switch's gate at least 0.36 V below the summing node; in
power-down those nodes rest in the off stacks, because at VDD they would leak into the inputs. No
node is left to leakage, so the simulations need no shunt resistance from every node to ground. In
power-down the servo's off devices add about 0.90 uA at fast_hot, of which the acquisition
window's devices add about 0.47 uA (supply_sleep of the supply bench gives 1.69 uA, ``make
signoff``, three cells extracted, servo schematic, against 1.22 uA without the window and 0.79 uA
before the servo was added), within the 2 uA of the stretch row.

The table gives the servo's rows, each run with 40 uA of ambient current and amb high except the
leakage row. Every figure comes from ``make signoff``, with the servo as a schematic beside the
three extracted cells.

.. BEGIN AMBIENT: written by doc/characteristics.py from the last make signoff; edit the script, not the table

.. list-table::
   :header-rows: 1

   * - Row
     - Range
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
     - Specification
     - View
     - Run
   * - ambient_residual
     - rng low
     - -3.463
     - -1.925
     - -4.684
     - -1.621
     - mV
     - at least -10, at most 10
     - servo schematic, three cells extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - ambient_residual_low
     - rng high
     - -3.441
     - -1.91
     - -4.594
     - -1.585
     - mV
     - at least -10, at most 10
     - servo schematic, three cells extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - ambient_residual_mismatch
     - rng low
     - –
     - –
     - –
     - -6.461 to 0.4846 (40 runs)
     - mV
     - at least -10, at most 10
     - servo schematic, three cells extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - ambient_corner
     - rng low
     - 919.6
     - 654
     - 461.1
     - 1242
     - Hz
     - at least 100, at most 2000
     - servo schematic, three cells extracted
     - ac bench, signoff run signoff/mahlok.toml
   * - ambient_corner_low
     - rng high
     - 233.9
     - 165.2
     - 116.9
     - 319.6
     - Hz
     - at least 100, at most 2000
     - servo schematic, three cells extracted
     - ac bench, signoff run signoff/mahlok.toml
   * - ambient_pulse
     - rng low
     - 9.917
     - 10.81
     - 11.1
     - 9.087
     - kOhm
     - at least 7.5, at most 12.5
     - servo schematic, three cells extracted
     - pulse bench, signoff run signoff/mahlok.toml
   * - ambient_pulse_low
     - rng high
     - 2.497
     - 2.755
     - 2.796
     - 2.281
     - kOhm
     - at least 1.875, at most 3.125
     - servo schematic, three cells extracted
     - pulse bench, signoff run signoff/mahlok.toml
   * - ambient_bandwidth
     - rng low
     - 21.84
     - 18.46
     - 17.04
     - 25.5
     - MHz
     - at least 10
     - servo schematic, three cells extracted
     - ac bench, signoff run signoff/mahlok.toml
   * - ambient_bandwidth_low
     - rng high
     - 51.72
     - 44.96
     - 38.9
     - 58.2
     - MHz
     - at least 10
     - servo schematic, three cells extracted
     - ac bench, signoff run signoff/mahlok.toml
   * - ambient_phase_margin_dm
     - rng low
     - 72.64
     - 78.21
     - 71.28
     - 65.72
     - deg
     - at least 50
     - servo schematic, three cells extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - ambient_phase_margin_dm_low
     - rng high
     - 66.4
     - 71.55
     - 67.02
     - 60.48
     - deg
     - at least 50
     - servo schematic, three cells extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - ambient_crossings
     - rng low
     - 1
     - 1
     - 1
     - 1
     - –
     - at least 1, at most 1
     - servo schematic, three cells extracted
     - loopbreak bench, signoff run signoff/mahlok.toml
   * - ambient_match
     - rng low
     - 1.187
     - 1.268
     - 2.955
     - 3.777
     - %
     - at most 5
     - servo schematic, three cells extracted
     - ambient bench, signoff run signoff/mahlok.toml
   * - ambient_leakage
     - rng low
     - –
     - –
     - –
     - 0.04482
     - nA
     - at most 20
     - servo schematic, three cells extracted
     - ambient bench, signoff run signoff/mahlok.toml
   * - ambient_noise
     - rng low
     - 14.52 at 27 C, 16.09 at 125 C
     - –
     - –
     - –
     - nA
     - at most 20
     - servo schematic, three cells extracted
     - noise bench, signoff run signoff/mahlok.toml
   * - ambient_range
     - rng low
     - 2.146
     - 2.017
     - 2.285
     - 9.486
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - range bench, signoff run signoff/mahlok.toml
   * - ambient_supply
     - rng low
     - 0.9586
     - –
     - –
     - –
     - mA
     - at most 1.2
     - servo schematic, three cells extracted
     - supply bench, signoff run signoff/mahlok.toml
   * - ambient_acquire
     - rng low
     - 246.2
     - 321.2
     - 402.5
     - 220
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - acquire bench, signoff run signoff/mahlok.toml
   * - ambient_acquire_low
     - rng high
     - 181.2
     - 199.5
     - 284.3
     - 176.4
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - acquire bench, signoff run signoff/mahlok.toml
   * - ambient_acquire_mismatch
     - rng low
     - –
     - –
     - 380.2 to 459 (40 runs)
     - –
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - acquire bench, signoff run signoff/mahlok.toml
   * - ambient_wakeup
     - rng low
     - 360.4
     - 450
     - 511.9
     - 310
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - ambient_wakeup_low
     - rng high
     - 316.1
     - 346.5
     - 415
     - 277.2
     - ns
     - at most 1000
     - servo schematic, three cells extracted
     - wakeup bench, signoff run signoff/mahlok.toml

.. END AMBIENT

Sink and source stay within 4.0% of each other from 10 uA of ambient current up to the servo's
maximum (ambient_match). Below 10 uA the sink's off current at fast_hot leaves up to 0.54 uA between
them (match_floor_ua of the ambient bench, which no row holds), which moves the input common mode by
about 1.4 mV. A range change with amb high leaves the servo's current as it is, so the outputs stay
near zero and settle within 8.5 ns (ambient_range). Ambient current beyond the servo's maximum shows
at the outputs as it does with amb low.

The sink and source add their noise at the inputs, 14.4 nA rms at 27 C and 16.0 nA at 125 C with
40 uA at tt, against 6.4 and 7.3 nA with amb low (ambient_noise). The bench's ambient source is
noiseless, so the ambient's own shot noise (11.3 nA rms at 40 uA) is not counted. vc reaches the
inputs through Gx, which is why the second stage runs at 9 uA and vc has 5 pF to VDD. In the second
range the same bench gave 21.9 and 25.3 nA before the servo's power-down repairs (``signoff sim
signoff/mahlok.toml noise --corner tt --at amb=1 --at iamb=4e-5 --at rng=1 --at temp=27,125``, not
run again since), within the second range's own 40 nA but held by no row with the servo on.

Left to itself the integrator's 1.5 nA tail would slew vc at about 0.2 V per ms, so the servo would
take milliseconds to acquire after every enable and every rise of amb. An acquisition window
therefore opens for about 1 us (figures below) whenever amb or en rises with the supply up, the
other being high: a unit current of the tail divider empties 2 pF (dly) to an inverter's threshold,
and dly is held at VDD while act is low, so every edge gets a full window, an enable after a short
sleep too. When en and amb rise with the supply, for example both tied high, no window opens and the
servo acquires on its integrator alone, in milliseconds, far beyond the 1 us of the other
transitions. en or amb must therefore rise after the supply has settled. For the window's length a
PMOS pair with source degeneration, at 10 uA a side, drives the integrator's node y through a narrow
PMOS switch, about 100 uS in the main range and four times that in the second, so the window's loop
crosses near 2 MHz in both ranges, below the fast loop's 17 MHz. A branch at the densities of the
second stage's devices conducts whenever act is high and joins vc only while the window is open, so
the second stage's current and y's voltage are the same on both sides of the window's closing edge.
No logic gate reaches the switch into y at DC: its gate is held at VDD by a pull-up whose own gate
rests at vss, and the window's edges move both through MIM capacitors. A gate driven by logic sat
low while ngspice stepped gmin or the sources, and Newton then missed operating points with amb high
(doc/failures.rst).

After amb rises with 40 uA present, both outputs come within 10 mV of their final value 220 to 402
ns later over the four corners, and 176 to 284 ns later in the second range, 380 to 459 ns over 40
mismatch samples at slow_hot, the slowest corner (acquire_ns of the acquire bench, rows
ambient_acquire, ambient_acquire_low and ambient_acquire_mismatch, ``signoff sim signoff/mahlok.toml
acquire wakeup --samples 40``, three cells extracted, servo schematic). After an enable with amb
high, from either rail, they settle within 310 to 512 ns (277 to 415 ns with rng high) and stay
within 10 mV of the enabled operating point to the end of the bench's 100 us, past the restart of
the integrator's tail (ambient_wakeup and ambient_wakeup_low, wakeup bench, same run). With amb
high, a pulse must wait until the window has closed, 0.90 to 1.16 us after amb rises and 0.99 to
1.23 us after en rises over the four corners (the window's output at half VDD in the acquire and
wakeup decks of the clean-clone CI run, run again with that node saved, development runs outside the
tree, three cells extracted, servo schematic): the servo takes a pulse inside the window for ambient
light, and the outputs then carry its error for milliseconds. The plot shows both outputs at tt
after amb rises in both ranges (``python3 doc/plots.py``, acquire bench at tt, three cells
extracted, servo schematic).

.. image:: plot_acquire.png
   :width: 100%

Every change of en, amb and rng with 40 uA of ambient current present (three cells extracted, servo
schematic, in every run):

.. list-table::
   :header-rows: 1

   * - Transition
     - Settles within
     - Figure and run
   * - power-up with en and amb high
     - milliseconds, no window opens
     - fails the 1 us of the other transitions: dly starts at 0 V when act rises with the supply,
       so the window stays closed and the integrator alone acquires
   * - en rises with amb high
     - 310 to 512 ns, 277 to 415 ns with rng high
     - settle_ns of the wakeup bench from both rails, 100 us runs (rows ambient_wakeup and
       ambient_wakeup_low, ``signoff sim signoff/mahlok.toml acquire wakeup --samples 40``)
   * - amb rises
     - 220 to 402 ns, 176 to 284 ns with rng high
     - acquire_ns of the acquire bench (rows ambient_acquire and ambient_acquire_low, same run)
   * - amb falls
     - 28 to 54 ns, 13 to 17 ns with rng high
     - release_ns of the same acquire runs: both outputs within 10 mV of their value 20 us later,
       printed by no row
   * - rng changes with amb high
     - 2.0 to 9.5 ns
     - ambient_range, the range bench, ``make signoff``
   * - ambient current above the servo's maximum (80 uA for 10 ms) falls back to 40 uA
     - 0.65 to 4.64 ms
     - recover_us of the overrange bench, the four ``signoff sim`` runs of ``make ambient-overrange``, outside CI (648, 2649, 4639 and 3307 us at
       fast_hot, tt, slow_cold and slow_hot); amb rises 1 us into the run with 80 uA present,
       the window takes the servo to its limit, and the ambient falls to 40 uA 10 ms later while act
       stays high, so no window opens and the integrator alone brings the servo back from its limit

With amb high, fire a pulse only after the window has closed, up to 1.23 us after en or amb rises
(text above); a pulse inside the window leaves an error at the outputs for milliseconds.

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
   * - amb
     - in
     - ambient-light servo on, active high together with en; may change while the front end is enabled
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
   * - Ambient current
     - DC into inp, up to 40 uA with amb high; with amb low it passes to the outputs like any DC current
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
whether a figure comes from the whole front end with its three drawn cells extracted (and the servo,
off, as a schematic), from the
core's schematic (the operating bench, which reaches inner devices, with the drawn bias block and
trim DAC), or from the Python model. Every figure was made by ``make signoff``, the sign-off run of
the four configurations, and the table is written from its results by doc/characteristics.py
(``make characteristics``). The tables were last written from the results of the clean-clone CI
run (``make test``, the same four ``signoff run`` calls) of the commit that put the acquisition
window in the top. The rows of the ambient-light servo are in their own table, in section Ambient light.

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
     - 9.1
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
     - 9.1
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
     - 17.29
     - 22.05
     - 25.81
     - 39.58
     - 52.2
     - 58.75
     - MHz
     - at least 10
     - at least 10
     - extracted
     - ac bench, signoff run signoff/mahlok.toml
   * - Phase margin, differential loop
     - Tian's method, antiphase probes; tt, slow_cold, slow_hot, fast_hot
     - 65.61
     - 72.61
     - 78.27
     - 60.44
     - 66.43
     - 71.69
     - deg
     - at least 50
     - at least 50
     - extracted
     - stb bench, signoff run signoff/mahlok.toml
   * - Phase margin, common-mode loop
     - Tian's method, probe at cmo/cmg; tt, slow_cold, slow_hot, fast_hot
     - 60.55
     - 65.01
     - 67.17
     - 60.06
     - 64.53
     - 66.53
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
     - 0.02003
     - 0.03127
     - 0.05767
     - 0.02003
     - 0.03127
     - 0.05767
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
     - 4.556e-09
     - 5.316e-08
     - 5.316e-08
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
     - 143.5
     - 172.5
     - 224.5
     - 142.5
     - 170.7
     - 213.5
     - ns
     - at most 1000; at most 150 (stretch); at most 300 (stretch)
     - at most 1000
     - extracted
     - wakeup bench, signoff run signoff/mahlok.toml
   * - Output common mode against vcmref
     - enabled, dark; tt, slow_cold, slow_hot, fast_hot, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot
     - 0.04742
     - 4.909
     - 12.79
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
     - 6.567e-05
     - 0.18
     - 27.99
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
     - 18.18
     - 19.64
     - 25.38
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
     - 6.384
     - 6.384
     - 7.315
     - 16.29
     - 16.29
     - 19.3
     - nA
     - at most 20
     - at most 40
     - extracted
     - noise bench, signoff run signoff/mahlok.toml
   * - Trim span, smaller side
     - code 0 to +31 and to -31; tt, slow_cold, slow_hot, fast_hot
     - 29.22
     - 30.56
     - 30.9
     - –
     - –
     - –
     - mV
     - at least 20
     - –
     - extracted
     - trim bench, signoff run signoff/mahlok.toml
   * - Zero-code split
     - magnitude 0, sign bit low and high; fast_hot
     - 0.07682
     - 0.07682
     - 0.07682
     - –
     - –
     - –
     - mV
     - at most 0.2
     - –
     - extracted
     - dc bench, signoff run signoff/mahlok.toml
   * - Output offset after trim
     - trimmed at 27 C, worst of -40 to 125 C; 40 mismatch runs at tt, 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot; 40 mismatch runs at slow_cold, 40 mismatch runs at fast_hot (rng high)
     - 0.0434
     - 0.3846
     - 0.5654
     - 0.0248
     - 0.4684
     - 2.261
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
     - 0.8031
     - 0.8031
     - 0.8031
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
     - 1.692
     - 1.692
     - 1.692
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
     - 5.026
     - 6.371
     - 7.774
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
     - 0.01191
     - 0.06848
     - 2.872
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
     - 62.96
     - 149.3
     - 149.3
     - 47.43
     - 156
     - 156
     - mV
     - at least 30
     - at least 30
     - schematic
     - operating bench, signoff run signoff/mahlok.toml
   * - Model bandwidth error
     - Python model against the transistors; tt, slow_cold, slow_hot, fast_hot
     - 0.605
     - 0.626
     - 0.837
     - 0.467
     - 1.011
     - 1.304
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

The model bench prints the Python model's figures beside the whole front end's at each corner and in both ranges, the three cells extracted. The table gives the model first and the transistors in parentheses.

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
     - 22.19 (22.05)
     - 18.72 (18.61)
     - 17.44 (17.29)
     - 25.98 (25.81)
   * - -3 dB bandwidth
     - rng high
     - MHz
     - 51.67 (52.2)
     - 45.17 (45.38)
     - 39.39 (39.58)
     - 57.99 (58.75)
   * - Input-referred noise, rms
     - rng low
     - nA
     - 6.364 (6.382)
     - 5.891 (5.886)
     - 7.156 (7.225)
     - 7.584 (7.623)
   * - Input-referred noise, rms
     - rng high
     - nA
     - 16.2 (16.29)
     - 13.5 (13.55)
     - 18.51 (18.66)
     - 20.36 (20.54)
   * - Trim span, smaller side
     - rng low
     - mV
     - 30.61 (30.56)
     - 30.94 (30.9)
     - 29.32 (29.26)
     - 29.29 (29.22)
   * - Trim span, smaller side
     - rng high
     - mV
     - 7.737 (7.687)
     - 7.847 (7.808)
     - 7.412 (7.35)
     - 7.397 (7.325)
   * - Dark offset, nominal
     - rng low
     - mV
     - 0.0001 (0.0001)
     - 0 (0)
     - 0.0091 (0.0093)
     - 0.0385 (0.0382)
   * - Dark offset, nominal
     - rng high
     - mV
     - 0.0001 (0)
     - 0 (0)
     - 0.0023 (0.0023)
     - 0.0097 (0.0096)

Each drawn cell also has a configuration of its own, which runs DRC, LVS and extraction on it and holds one row with that cell extracted and the other cells as schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
     - Specification
     - Run
   * - mahlok_bias
     - 2,251 um2
     - wakeup_drawn
     - 166.5
     - 205.1
     - 176.5
     - 139.5
     - ns
     - at most 1000
     - wakeup bench, signoff run signoff/bias.toml
   * - mahlok_core
     - 26,327 um2
     - bandwidth_drawn
     - 22.05
     - 18.6
     - 17.3
     - 25.84
     - MHz
     - at least 10
     - ac bench, signoff run signoff/core.toml
   * - mahlok_trimdac
     - 8,186 um2
     - trim_span_drawn
     - 30.56
     - 30.9
     - 29.26
     - 29.22
     - mV
     - at least 20
     - trim bench, signoff run signoff/trimdac.toml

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
from SIGNOFF_RNG, which signoff sets for the rows that name rng, and runs the main range without it. The core's four blocks run as schematics, so the model leaves out the
core's wiring. The bias block and the trim DAC are cells of their own in the extraction, so the
block runs use their extracted netlists. The bench then runs the whole front end with the three cells extracted at the same corner
(front_end.sp) and prints the model's figures beside it. The parameters it used are printed at the
top of the bench's log (build/signoff/mahlok/spec/model/CORNER/command.log, CORNER_rng_1 for the
second range). In ``make signoff`` the model's bandwidth agrees with the transistors' to within 1.0%
at every corner in the main range (worst at slow_hot) and 1.4% in the second (worst at fast_hot),
against the specification's 10%.

Records too long for CI come from the model: the trimmed offset of 20,000 model parts drawn from
the spread of the 40 mismatch runs, and the noise spectrum. ``make model-records`` writes them to
doc/model_records.rst with its two plots.

Production trim
---------------

The DAC's step is 0.99 mV of output offset at tt (0.20 uA a unit, from the model bench's DAC block
run on the extracted DAC in ``make signoff``), and the smaller full-scale side is at least 29.2 mV at every corner (trim
bench, three cells extracted, same run). The span is thinnest at slow MOS, 125 C and 1.08 V with
fast resistors, which none of the four corners holds. ``make span-record`` runs the trim bench there,
at the corner slow_hot_bcs defined in signoff/records/span.toml, over 40 samples on the three drawn
cells: the smaller side is 22.99 to 25.12 mV, against the specification's 20 mV. The unit sources
are 0.7 by 8 um for that margin.

The bit switches are 2 by 1 um. An off unit's node rises to VDD, and a short switch leaked from it
into the sum node, which the sign switches then steer to one input: with magnitude 0 the sign bit
moved the output by 0.84 mV at fast_hot with 0.13 um switches. It now moves it by 0.077 mV (row
trim_zero_split, dc bench at fast_hot, ``make signoff``), against 0.2 mV.

Production trims the main range only. In the second range the DAC
current moves the output a quarter as far, while the pair's offset voltage moves it as much as
before, so the main range's code leaves about three quarters of the untrimmed offset voltage. Over
40 mismatch runs the second range's offset from -40 to 125 C is at most 2.26 mV at slow_cold and
2.00 mV at fast_hot with that code (trim bench with rng high, same run), against 3 mV. The DAC's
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

The bias block (2,251 um2, layout/mahlok_bias.py) holds the nb mirror in one NMOS row: 0.625 um
fingers, four for the reference diode, nine for the pb mirror and two for the vb2 sink, placed
symmetrically about the centre finger with a dummy at each end, and the switches and enable
inverter at the row's end. The pb diode, a single 8 um finger like the core's tail fingers, the
PMOS switches and the inverter's PMOS share a row in an n-well on vdd. The vb2 diode has a well of
its own on vbs with the anti-lockup pair's length. The vcmref divider's 12 rhigh units stand side by
side with a dummy at each end, the four lower units at positions 2, 4, 7 and 9, so that both halves
share one centroid.

.. image:: mahlok_bias.png

The trim DAC (8,186 um2, layout/mahlok_trimdac.py) places its 31 unit sources in one n-well as a
5 by 7 array inside a ring of dummy units tied to vdd. Bit 0 sits in the centre and the 2, 4, 8 and
16 units of bits 1 to 4 are placed symmetrically about it, so that every bit's centroid is the
array's centre, with the four spare places as dummies. The bit and sign switches and the bit
inverters' PMOS share a row below the array, and the inverters' NMOS a row on a substrate tie.

.. image:: mahlok_trimdac.png

The pictures are written by layout/plot_cell.py (``make plot-layout``) from the GDS that ``make gds``
builds. Each cell has zero errors in the kit's DRC deck and matches its schematic in LVS
(``signoff run`` of its configuration). The bias block and the trim DAC come with LEF abstracts
that Magic writes (``make lef``): the cell's outline, every pin on its Metal3 column, with vdd and
vss marked as power and ground, and the rest of each metal layer as one obstruction.

Typical curves
--------------

The plots are written by doc/plots.py (``make plots``) from runs of the project's benches through
``signoff sim`` with the three cells extracted and the servo as a schematic, off unless the caption
says amb high. Each names the command that made it at its foot.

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

.. image:: plot_ambient_ranges.png

Differential transimpedance against frequency from 10 Hz at tt with amb high and 40 uA of ambient
current, in both ranges (ac bench). The servo's high-pass corner and the upper -3 dB frequency are
given in the legend.

.. image:: plot_ambient.png

Differential output and the servo's sink and source against the ambient current with amb high, at
the four corners (ambient bench). The servo's maximum is where the output leaves zero.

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
- The model takes the core's blocks as schematics and leaves out the core's wiring capacitance. Its
  mismatch draws are not those of the transistor runs of the same seed, because ngspice draws each
  device's mismatch in netlist order and the extracted cells split devices into fingers. The model
  and the transistors are therefore compared as populations over the mismatch runs.
- Wake-up within 150 ns, an own stretch row beyond the specification, is missed at three corners
  (172, 216, 182 and 143 ns, ``make signoff``, three cells extracted and the servo off; before the
  servo was added, 170, 213, 181 and 142 ns). A wake-up run at slow_cold from VDD that also wrote
  enb, pb, vcmref, nb and vb2 (outside the tree) shows pb within 25 mV of its value about 60 ns
  after the edge, the outputs held at VDD until about 100 ns after it while the anti-lockup branch pulls the
  first stage up, and their slew and settling to 5 mV after that. vcmref reaches its value within
  10 ns and then dips by 15 mV while the outputs slew past the CMFB, which is what its printed
  settling time of 166 ns measures. A trial on a copy of the top with a 1.9 pF MIM from enb to pb,
  which pulls pb down at the edge, gave 194 ns instead of 213 ns at slow_cold (``signoff sim`` of
  the wakeup bench on that copy, three cells extracted, outside the tree).
  The time is therefore mostly in the common-mode pull-in of the drawn core, about 20 ns in pb,
  and not in the divider.
- The ambient-light servo is a schematic, and its wiring to the three cells is an estimate in the
  top (3 fF on each summing node, 5 fF on each output, 10 fF each on pb, amb and en). Its Ci and Cf
  are ideal MIM models without the parasitic of a drawn plate.
- The decks that run the servo with amb high lengthen ngspice's fallback transient operating point
  to 30 ms, so that the servo settles in it where Newton misses. In ``make signoff`` with the window
  in the top, the ambient bench reaches three of its operating points at slow_cold and slow_hot by
  that fallback, the dc bench one of its 40 samples with amb high at fast_hot, and 5 of the 40 dark
  wake-up samples at slow_cold reach the power-down operating point of their second preset run by
  ngspice's own 10 us fallback, where four of the servo's inner nodes have no driver with en low
  (doc/failures.rst, not fixed); each converged there (clean-clone CI run). With the operating point forced through the 30 ms fallback, 1 of 8 development
  decks with amb high stopped with "timestep too small", against none of 16 without the window, so
  a run whose Newton misses with amb high can still stop there (doc/failures.rst).
- Nothing measures the current into the integrator's node y on its own. The plan's budget there is
  100 pA at fast_hot, gate tunnelling included. Its effect is in the residual rows, which hold the
  pair's offset and that current together, over 40 mismatch runs at fast_hot.
- The release after amb falls and the recovery from ambient current beyond the servo's maximum
  are printed by no row, nor is the step that the window's close leaves at the outputs (a few mV
  in the acquire runs, inside the 10 mV band of ambient_acquire). The wake-up runs with amb high
  last 100 us, past the restart of the integrator's tail after an enable. The servo's noise in the second
  range and the sink against the source over mismatch are printed by no row either.
- The LEF pins are the labelled points of the Metal3 pin columns inside each cell, reached from
  above through openings in the Metal3 obstruction. No pin reaches the cell's edge.
- The cells are extracted with capacitance only. The Metal2 and Metal3 wiring between each range
  switch and its Rl (about 60 um at 0.3 um) adds some tens of Ohm in series with Rl + Ron, which
  the second range's transimpedance rows do not see. Its effect is about 1% of Rl + Ron, inside
  the window of 1.875 to 3.125 kOhm.
- The range crossings of doc/crossings.rst (``make crossings``, both ranges, three cells extracted,
  servo schematic) leave out the rows that are judged over mismatch, at one corner only, or by the
  trim and model benches. It ran before the acquisition window went into the top, and every row
  that ran there was met then, except the stretch row wakeup_150 and the five rows of acquisition
  and wake-up with amb high, which the servo without its window missed. It was not run again with
  the window. The servo's
  corner is highest at fast MOS with slow passives, -40 C and 1.32 V, 1860 Hz against 2000 Hz: the
  integrator's gm is highest cold, and slow resistors raise the transimpedance in the loop. It was
  2002 Hz there before the transconductors' wells moved to vdd, which lowered Gx.
