Design failures
===============

Each failure met while building the front end, with its cause and the fix that went into the
tree. Figures are from ``signoff sim signoff/mahlok.toml BENCH --corner CORNER``, on a copy with a
fault patch applied where a section says so. The first six sections were met before the core was
drawn and their figures come from the schematic. The figures that the dc and loopbreak benches
printed then (headroom_mv, branch_share_pct) now come from the operating bench.

pb starved at slow_cold
-----------------------

The first bias block put an en-gated PMOS switch in series with the pb diode, as the plan asks for
every analog branch. At ss and -40 C the switch's drop left the diode short of headroom, pb rose
and every PMOS source of the core ran low.

Fix: the series switch was taken out of the pb diode. A PMOS across the diode pulls pb to VDD in
power-down instead, which also turns off every PMOS source mirrored from it, and the NMOS sink
below the diode is fed from nb, which is grounded in power-down.

Output headroom at slow_hot
---------------------------

With 20 uA and trim at plus 31, the low output sits about 0.19 V above ground at slow_hot and
vcmref at 4/13 of VDD. The NMOS second-stage driver there had only 11.5 mV beyond VDSAT, against
30 mV sought by the design review (``dc`` bench, headroom_mv). Three changes were tried:

1. Twice the driver width (80 um). Slow_hot rose only to 28 mV, because at 125 C the driver is
   near weak inversion and its VDSAT hardly falls with width. At fast_hot the lower driver VGS
   took the first-stage loads out of saturation (minus 7 mV).
2. Twice the first-stage load width as well. The headroom looked good at every corner, but only
   because the CMFB diode was left at its old width: the mirror ratio doubled, the error amplifier
   ran unbalanced and the output common mode rose above vcmref. The common-mode phase margin fell
   to 44.4 degrees at fast_hot.
3. The CMFB diode widened to keep the first-stage loads and the diode at one current density. The
   common-mode margin came back to 67 degrees at fast_hot, and the slow_hot driver headroom fell
   back to 11.7 mV, which showed that the window itself was too low.

Fix: the wider driver and loads were kept, and vcmref was raised from 4/13 to 1/3 of VDD (0.36 V at
1.08 V) by dropping one unit from the upper half of the divider. The headroom is now 39 mV at
slow_hot and 34 mV at fast_hot, and the input-pair tail keeps 46 mV beyond VDSAT at slow_cold.

Wake-up bench read a locked output as settled
---------------------------------------------

The wake-up bench as planned took its final value from the end of its own transient. With the
anti-lockup gates wired to VDD (the fault patch of that time, applied to a copy of the core netlist), the
enabled operating point itself lands with both outputs at VDD (802 mV above vcmref at tt), and the
run preset to VDD stays there and settles in 14 ns. Measured against the enabled operating point,
the other run, preset to ground, never settles within the 3 us window.

Fix: both preset runs are measured against the enabled operating point, and the bench prints how
far that point's output common mode lies from vcmref (row wakeup_reference, at most 20 mV).

Anti-lockup branch conducting at slow_hot
-----------------------------------------

Raising vcmref to 1/3 of VDD brought it within 110 mV of vb2 at slow_hot, where the anti-lockup
pair then took 12.2% of the tail at Vt = vcmref, against the 10% that the budget allows
(``loopbreak`` bench, branch_share_pct). At slow_cold vb2 sat only 84 mV above vcmref.

Fix: the vb2 diode was widened from 1 to 2 um, which lowers its VSG. vb2 now sits 142 mV above
vcmref at slow_cold and 190 mV at slow_hot, the share is 2.4% at slow_hot, and the branch still
returns 6.5 times the nb load current at slow_cold. A 4 um diode was tried too. It gave a share
below 1%, but vb2 rose to 254 mV above vcmref at slow_hot and the wake-up from VDD slowed to 205 ns
at slow_cold.

Preset lost before the enable edge
----------------------------------

With en rising 200 ns into the run, leakage at fast_hot had pulled the outputs preset to VDD down to
1.099 V by the edge, so that run no longer started from the rail.

Fix: en now rises 20 ns into the run, where the preset sits 30 mV below VDD at fast_hot. The bench
prints the distance of either preset from its rail at the edge (row wakeup_preset, at most 50 mV).

Common mode off vcmref under mismatch
-------------------------------------

Over 40 samples at fast_hot (``signoff sim signoff/mahlok.toml wakeup --corner fast_hot --samples
40``) the enabled output common mode lay 18.1 mV from vcmref on average and 28.4 mV at worst. An
operating-point run of the whole front end on the schematic at tt (a deck outside the tree, which
printed the device currents) showed the CMFB error amplifier at 13.0 uA against 11.0 uA. The first-stage loads had to carry the pair
current less the fixed nb load, 3.6 times the diode's current, while they were 3.4 times its
width, and the nb load current follows the reference diode while the tails follow pb. The error
amplifier made up the difference with an input offset.

Fix: the CMFB tail is half the OTA tail, the cmg loads are exactly twice the CMFB diode, and each
diode has beside it a replica of half the nb load, so that balance holds for any nb current. The
same operating-point run on the schematic gave 0.25 mV at tt and at most 4.7 mV over the four
corners, and the wakeup bench gave 0.25 mV at tt and 4.7 mV at fast_hot.

Output headroom under mismatch at fast_hot
------------------------------------------

With the CMFB repaired and the loads at 16 um, the extracted core met output_headroom nominally at
fast_hot (30.7 mV) but 10 of 40 samples fell below 30 mV, the worst at 28.7 mV
(``signoff run signoff/mahlok.toml``, row output_headroom_mismatch). The first-stage loads set the
limit there, because their drains sit at the driver VGS, which is lowest at fast_hot, while the
drivers kept 158 mV.

Fix: the cmg loads were widened from 16 to 24 um and the CMFB diodes from 8 to 12 um, keeping the
ratio of 2. The loads' VDSAT falls, the nominal headroom at fast_hot rose to 48.3 mV and the worst
of 40 samples to 45.8 mV. The common-mode phase margin fell from 66.7 to 60.4 degrees at fast_hot,
against 45, and the nominal common-mode error rose to 3.6 mV at tt and 5.1 mV at slow_cold,
because the wider diode's VGS now sits further below the driver VGS that the loads' drains see.

Trim step larger than the offset it trims
-----------------------------------------

One LSB of the first DAC moved the output by about 1.75 mV, while the untrimmed offsets over 40
samples at tt lay between -2.6 and +2.2 mV, so the residue was set by the step (0.97 mV at tt,
1.35 mV at fast_hot over 40 samples). The binary weights were single devices with ``m=``, so each
weight drew one mismatch value.

Fix: the unit source is 0.6 by 8 um (0.18 uA at tt, 0.88 mV at the output), and every unit is its
own instance. The span is 24.6 mV at fast_hot, the smallest of the corners, and the trimmed offset
over 40 samples is at most 0.55 mV at tt, 0.76 mV at fast_hot and 0.50 mV at slow_cold with the
core extracted.

Common-mode error below the unit's prefix
-----------------------------------------

Once the CMFB was repaired, the wake-up bench printed ref_cm_error_mv as 0.25 at tt, and signoff
stopped judging the row wakeup_reference, because a figure that small seemed to lack the prefix of
its unit.

Fix: the wakeup bench lists ref_cm_error_mv under ``as_printed``, so the figure is taken as
printed in mV.

Drawn-core rows read as schematic
---------------------------------

The first configuration of the drawn core listed the bias block and the trim DAC as cells with no
layout. ``signoff run signoff/core.toml`` then failed bandwidth_drawn as "met on the schematic",
although the extracted core was simulated, because a listed cell without a layout marks every
figure as schematic.

Fix: both configurations list only ``mahlok_core``. The decks and the trim bench include the bias
block and the trim DAC themselves, and signoff notes their devices as kit devices in no layout.
``mahlok/trim.py`` includes the schematic of each block that signoff's cell netlist does not
define, so the extracted core is never defined twice.

Layout rule errors while drawing
--------------------------------

The first GDS of the core failed the kit's DRC on pSD.b (the implants of adjacent PMOS units left
a narrow gap), M3.d, Cnt.d and V4.b. A TopVia1 stacked on a Via4 at the MIM top-plate landing was
not accepted by the extractor.

Fix: one pSD box now covers each whole PMOS row, the Metal3, contact and Via4 errors were cleared
in the script's placement, and TopVia1 and Via4 stand side by side at each landing. DRC reports no error and LVS
matches (``signoff run signoff/core.toml``).

Separation check hidden by its own layer
----------------------------------------

In the project's rule script, KLayout's separation check of the wide part of a line against the
whole layer reported nothing, because each wide shape shields itself in the second input.

Fix: the script checks the wide part against itself and against the rest of the layer, and the
tests draw every spacing case on both sides of its limit.

Model offset from the servo's gate leakage
------------------------------------------

The first OTA block run of the model bench closed the OTA at DC through 1 GOhm from each output to
the opposite gate. In ``signoff sim signoff/mahlok.toml model --corner tt --samples 40`` the OTA
block's offset (model, schematic blocks) spread 1.39 mV (one sigma), where the whole front end's dark
offset in the same runs spread 1.01 mV with the core extracted, and 0.79 mV with the core's schematic
(the same command with ``--schematic``). Run again with 10 MOhm, the block of sample 1 moved from
2.35 to 1.65 mV: the input pair's gate leakage, about 0.7 pA between the two gates, had made
0.7 mV across 1 GOhm.

Fix: the servo resistors are 10 MOhm, still with 1 F to the drive, so the leakage makes about 7 uV
and the AC load on the outputs stays below 0.1 uS. The first command above, run again, gives
1.09 mV for the block's offset and 1.01 mV for the extracted front end's.

Model records paired by sample
------------------------------

The first model records set the model's trimmed offset of each mismatch sample beside the
transistors' trimmed offset of the sample with the same number. The block runs and the front end
share the seed but not the draws, because ngspice draws each device's mismatch in netlist order and
the extracted core splits every device into its fingers, so the pairs meant nothing.

Fix: mahlok/records.py compares the model and the transistors as populations (median, 99 %,
99.9 % and largest of each), and doc/model_records.rst says why.

Block runs that stopped in ngspice
----------------------------------

Three of the model bench's block runs stopped before they gave a figure:

- ``setplot noise1`` found no plot after four AC runs, because ngspice numbers its plots across all
  analyses. The decks now take the spectrum with ``setplot previous`` after each ``noise``.
- The DAC's noise run named the supply as its input source, which has no AC value, and its
  operating point did not converge. A 1 V AC source on a noiseless 1 kOhm now serves as the input.
- The front end's noise run gave no data because the deck saved only outp and outn. The deck saves
  nothing by name, as benches/noise.sp does.

First-stage loads near triode at 80 uA
--------------------------------------

With Rl and its switch in place and the second-stage loads at 80 um, the operating bench in the
second range (80 uA, trim at plus and minus 31) gave 29.3 mV of headroom at fast_hot, and 26.4 mV
at worst over 40 samples (``signoff sim signoff/mahlok.toml operating --corner fast_hot --at
rng=1``, core schematic). At 80 uA the driver on the high output carries about 105 uA less than in
the dark, so its VGS falls, and the first-stage load whose drain sits at that VGS loses its margin.

Fix: the second-stage PMOS loads grew from 80 to 100 um (12.5 times the pb diode), about 25% more
current in both drivers. The same command gives 49.9 mV at fast_hot, and 47.0 mV at worst over 40
samples. The main range's headroom at slow_hot, where the drivers set it, fell from 70.1 to
66.8 mV, and the supply current at tt rose from 0.69 to 0.82 mA.

Reference values lost across a reset
------------------------------------

The first range bench read both operating points with ``let`` and set them aside only after the
second ``op``. ngspice then stopped with "low_p equals what?", because the vectors of the first
operating point belong to a plot that the second run replaces.

Fix: each reference is copied into a shell variable with ``set`` right after its own ``op``, as the
wake-up bench does.

Fault builds that deleted each other's PCell file
-------------------------------------------------

The first clean-clone run of CI with the second range's fault failed the fault check of
signoff/mahlok.toml: the build of range_resistor_to_own_side stopped in the kit's PCell library with
"No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds the two faults that run
``make gds`` side by side, and the library writes each preprocessed module to one fixed name in the
temporary folder and deletes it after loading, so one build deleted the other's file. The earlier
runs in the work tree had passed by their timing.

Fix: the layout script gives the library a temporary folder of its own for each run and removes
it at exit (now in layout/drawing.py, which the three cell scripts share). Four builds started together all finish.

Model records that found two hot runs
-------------------------------------

``make model-records`` with the second range's rows in place stopped at its report step with
"build/records/hot/spec/model should hold exactly one run folder, not 2". ``signoff sim`` runs every
row of a bench at the chosen corner, so the run at 125 C also ran model_bandwidth_low and
model_transimpedance_low and left a second folder, tt_rng_1_temp_125.0, beside the main range's.

Fix: mahlok/records.py takes the records from the main range's folder and leaves out those of the
second range; ``tests/test_records.py`` holds both cases. The report step, run again on the same
runs, gave a largest trimmed offset of 0.893 mV over 20,000 model parts.

pb current lost to the finger split of the nb mirror
----------------------------------------------------

The first cut of the drawn bias block split the reference diode into two 1.25 um fingers, its
2x mirror to the pb diode into four and the pb diode into two of 4 um, so that they could be
interdigitated. The sizes in the netlist followed (``ng=``). At tt the trim span fell from 31.1 to
27.0 mV (trim bench, bias block as schematic, ``--samples 0``), so every PMOS source mirrored from pb
ran about 12% low. On a copy with the 5 um mirror device split into two 2.5 um fingers and the rest
as before, the operating bench showed pb at 22.0 uA instead of 24.9 uA: the single wide device had
carried more than twice the diode's current through its width as well as its drain voltage, and
with matched fingers only the drain voltage was left. Splitting the pb diode also changed its
finger width from the 8 um of the core's tail fingers.

Fix: the pb diode stays one 8 um finger. The nb mirror uses a 0.625 um finger as its unit: four for
the reference diode, nine for the pb mirror and two for the vb2 sink, placed symmetrically about
the row's centre finger. pb is 24.4 uA at tt (operating bench on a copy with the bias block as
schematic), 2% under the earlier single devices, and the supply current is 0.801 mA (supply bench,
``make signoff``).

Metal1 notch and off-grid stubs on narrow dummies
-------------------------------------------------

The first DRC run of the drawn trim DAC found 32 M1.b errors at its dummy units, whose fingers are
0.7 um wide. A dummy's source stub stopped at half the finger width and its shorting plate started
0.3 um under the top, which leaves a notch under 0.18 um for widths between 0.6 and 0.96 um. The core
has no dummy in that range. The bias block's 0.625 um nb mirror then gave 128 off-grid Metal1
shapes, because half of 0.625 um is not on the 5 nm grid.

Fix: layout/drawing.py runs the dummy's stub on up to its plate for those widths, and snaps the
start of every source and drain stub down to the 5 nm grid. The core's GDS is unchanged by either
(compared shape by shape before and after), and both new cells pass the kit's DRC deck.

Crossing report that found no figure for the second range
---------------------------------------------------------

``make crossings`` with the second range's rows in place wrote "no figure" beside a verdict of met
for every row with rng high, at all six crossings. signoff records such a row's figures at places
named like "sf_cold rng=1", and crossings/run.py looked them up by the crossing's name alone.

Fix: the report takes every place of a row whose first word is the crossing, and
tests/test_crossings.py holds a row at rng = 1. The report was written again from the same run, and
all second-range rows read their figures.

Bias current read with the wrong sign
-------------------------------------

The operating bench, once it read the drawn bias block's current at the block's own supply pin,
printed i_bias = -40.5 uA at tt, and the remainder of the supply current after the named branches
came out 81 uA instead of about zero (``signoff sim signoff/mahlok.toml operating --corner tt``).
The zero-volt source runs from vdd to the block's pin, and ngspice counts a source's current as
flowing into its positive node, so the block's current is +i(vbias), not its negative.

Fix: benches/operating.sp reads i(vbias) as it is. The bench prints 40.5 uA for the bias block at tt.

Servo that rose where it should fall
------------------------------------

The first servo with PMOS transconductors on vc kept the integrator's polarity from the plan, in
which a positive output raises vc. A PMOS transconductor delivers less current as its gate rises,
so the loop turned positive, and a sweep of the ambient current at tt left vc at its floor and the
output at -830 mV (a development deck of the top with the servo, outside the tree).

Fix: the integrator's inputs were exchanged, so that a positive output lowers vc. The planted fault
ambient_pins_swapped (tests/faults/ambient_pins_swapped.patch) turns the loop positive the other
way round, and ambient_residual catches it.

Integrator that stopped integrating at fast_hot
-----------------------------------------------

The plan's integrator, a PMOS pair in weak inversion with an NMOS mirror, worked at tt and
slow_cold, and at fast_hot left vc at 41 mV and the output 348 mV from zero with 40 uA of ambient
(development deck, outside the tree). The mirror's NMOS devices, 2 by 8 um, carry 13 nA at fast_hot
with their gate at their source, against the pair's 4 to 8 nA there. A device sweep gave 1.3 to
23 nA for every lv NMOS from 0.15 by 40 um to 1 by 1 um, because long devices have the lower
threshold in this kit, while a PMOS of the same size gives 10 to 800 pA.

Fix: the integrator is an NMOS pair with a PMOS mirror. The pair's current is bounded by its tail,
whatever its off current, and the node that integrates carries only the mirror's PMOS and the pair.

Residual that grew with the ambient current
-------------------------------------------

With a single-stage integrator the residual rose by about 0.2 mV per uA of ambient current, to
10.7 mV at 40 uA at tt (development deck, outside the tree), because the integrator's gain of
about 40 could not hold its input while vc moved by 0.45 V.

Fix: Ci became a Miller capacitor around a PMOS second stage, which keeps the pair's output node
still. The residual is now 1.4 to 3.6 mV over the corners and flat across the ambient range
(ambient_residual, ``make signoff``).

Sink and source that parted at low current
------------------------------------------

With a plain NMOS mirror between the second transconductor and the sink, the sink ran 14% above
the source at 10 uA at fast_hot and 21% at 20 uA at tt in an earlier version, because the mirror's
diode sat at 0.1 to 0.3 V of drain voltage and the sink at the summing node's 0.4 V (development
deck, outside the tree). Gating the cascodes from a fixed bias does not help, because the diode's
gate falls to a few tens of mV at low current at fast_hot.

Fix: cascodes on both sides take their gate from the mirror's own gate node, twelve times the
mirror's W/L, so the diode and the sink see the same drain voltage at every current. A replica
clamp on vc sets the servo's maximum near 57 uA at the slow corners, below the point where the
sink's cascode runs out of room at the summing node. The worst difference is now 3.9% from 10 uA to
the maximum (ambient_match, ``make signoff``).

Servo noise over the limit
--------------------------

The first servo that met its residual and match gave 20.9 nA rms of input noise at tt with 40 uA
(22.7 nA at 125 C), against 20 nA (development deck, outside the tree). Most of the excess was the
noise of vc, which reaches the inputs through Gx: the second stage ran at 1 uA, so vc's impedance
was about 45 kOhm up to the TIA's bandwidth.

Fix: the second stage runs at 9 uA and vc has 5 pF to VDD. ambient_noise gives 15.8 and 17.6 nA at
27 C and 125 C (``make signoff``).

Range switch figures that the bench could not reproduce
-------------------------------------------------------

The datasheet gave the range switch's on-resistance as 76 Ohm at slow_cold and 14 Ohm at tt from a
deck outside the tree. Its bench, benches/rangeswitch.sp, gives 56 and 16 Ohm with the drain 100 mV
above the output common mode and Rl's 60 uA share of the current. The old figures come back only
with the drain near 0.48 V, so the old deck was not at the operating point it named.

Fix: the datasheet quotes the bench's figures and names ``make range-switch``.

Operating points that left the servo unsettled
----------------------------------------------

The first plot of the ambient sweep showed single points with the output 100 to 580 mV from zero
at tt and slow_cold, between neighbours at -1.6 mV (ambient bench, ``make plots``). An operating
point at one of them, 21 uA at slow_cold, gave the same state from scratch: the integrator's diode
node near VDD while the pair drew the whole tail from it. Newton had failed there, gmin and source
stepping too, and ngspice had fallen back to its transient operating point, which by default runs
10 us, while the servo needs milliseconds. The state it kept was a snapshot of a transient. With
the servo in place the loop-break bench also took 13 minutes at slow_cold, against 40 s, for the
same fallbacks, and the wake-up bench's presets sat at 33 mV instead of VDD at slow_cold, because its
power-down operating point fell back in the same way.

Fix: the spice options of signoff/mahlok.toml add rshunt = 1e12, 1 TOhm from every node to ground,
which stands for the junction leakage of the servo's inner nodes that float in power-down, and every
deck that runs the servo lengthens the fallback transient to 30 ms with ``optran``. The sweep at the
four corners then leaves the servo's residual only beyond its maximum, the presets hold (27 mV at
worst, fast_hot), and the loop-break bench takes 40 s at slow_cold again. More Newton iterations
(itl1 2000, itl2 200) also removed the bad points but tripled the loop-break bench's time.
The deeper fix, a defined state for every inner node of the servo in power-down (vc, y, the
header and the switches' inner nodes), was made later with the acquisition window, and rshunt left
the options then (Dark operating points without rshunt, below).

Servo corner just over its window at one crossing
-------------------------------------------------

``make crossings`` with the servo's rows gave ambient_corner 2002 Hz at fast MOS, slow passives,
-40 C and 1.32 V, against at most 2000 Hz; the four sign-off corners give 514 to 1328 Hz. The
integrator's gm is highest cold, where the thermal voltage is smallest, and slow resistors raise
the transimpedance in the servo's loop.

Not fixed then: a tail current about 10% lower (a 53-unit diode in the tail divider for 48) would
bring the corner near 1.8 kHz there and leave the second range's lowest corner, 129 Hz at slow_hot,
near 117 Hz. With the transconductors' wells on vdd, Gx fell and ``make crossings`` gives 1860 Hz
at that crossing, so the tail stays as it is.

Acquisition window losing 400 ns to the integrator's parked state
-----------------------------------------------------------------

The first window raised the acquisition to a fast stage but left the servo's off state as it was:
with amb low the integrator's steering drives y down to 0.38 V and vc up to VDD. When amb rose, the
fast stage first had to pull y up by 0.4 V through Ci while the second stage held vc at VDD, and the
outputs did not move for 400 ns; the acquisition took 885 ns at tt (a development deck of the top,
schematic, outside the tree).

Fix: a narrow PMOS (XMpk) joins y and vc while the servo is off, so the second stage parks as a
diode near its own bias, and vc starts 0.3 V from its working point. The same deck then gave 226 ns.

Ringing of the window's loop with the 9 uA second stage
-------------------------------------------------------

With the park switch and the second stage at its old 9 to 19 uA, the window's loop rang for more
than a microsecond and left 34 mV at the handover at fast_hot (a development run of the window,
not kept). Its gm of about 0.25 mS puts the
Miller capacitor's right-half-plane zero near 3 MHz, beside the window's 2 MHz crossover, and the
same current limits vc's downward slew to about 0.5 V/us.

Fix: XMl at about 40 uA (only while amb and en are high) and XMdp widened to 450/1 um, so the zero
moves near 11 MHz and vc slews with the fast stage. The wider XMdp also keeps y where the pair's
mirror needs it: at 40 uA with the old XMdp the residual moved by -1.9 mV at tt.

Junction leakage of the switch on y
-----------------------------------

A 2 um PMOS between the fast stage and y, its far side pulled to vss, moved the servo's residual by
-3.6 mV at slow_hot and -1.4 mV at fast_hot (development deck). The kit's PSP model gives its drain
on y about 0.2 nA of gate-edge junction current at 125 C, 0.29 nA with the far side at vss against
0.07 nA with both sides at y's voltage; an NMOS junction leaks about a hundredth of that. A dummy
PMOS on the mirror's diode node did not cancel it, because that node sits 0.14 V higher and the
leakage depends steeply on the junction voltage.

Fix: the switch is 1 um wide and the park switch 0.3 um, with the far side of the switch held at
vss by XMzd, so its gate is at least 0.3 V above both ends. The remaining shift is about -0.5 mV.

Systematic offset of the fast stage
-----------------------------------

The first fast stage left the outputs 4 to 9 mV apart at the end of the window, against the slow
integrator's -2 to -6 mV, so the handover moved each output by up to 7.6 mV. Its NMOS mirrors ran
in weak inversion at 0.35 V of drain voltage while their copies sat at 0.66 and 0.78 V, and gained
8 to 11% of current from it.

Fix: the PMOS mirror of the fast stage at XMdp's current density, so its diode sits at y's voltage
and both NMOS copies see the same drain voltage, and 10 kOhm of rppd in each NMOS mirror's source.
The fast stage's offset fell to 0.3 to 0.7 mV (operating point with the window held open, same deck).
The rppd resistors were taken out again while the solver failures below were searched for, and were
not put back: the NMOS mirrors are 8/4 um without degeneration. The fast stage's offset was not
measured again on its own; the acquire bench's 10 mV band includes the step at the handover.

Second range too slow in the window
-----------------------------------

At a quarter of the transimpedance the window's loop crossed near 0.5 MHz, and the second range
settled in 693 to 1171 ns, over the 1 us row at slow_hot (acquire bench over the four corners, a
development version of the window, not kept). Less degeneration sped the second range up
but made the main range ring.

Fix: rng adds three more output units to the fast stage's mirrors, so its transconductance is four
times as large in the second range and the loop crosses where it does in the main range.

Solver stops in the window's resistor delay
-------------------------------------------

The first window used six rhigh segments (1.7 MOhm) into 2 pF. The acquire bench stopped at tt and
at slow_cold with "timestep too small" while the delay node ramped, the overrange bench's operating
point failed with every node voltage NaN, amb and en included, and the dc bench's transient operating
point failed at slow_cold with amb high. A single 600 um segment had failed the same way. With the
body terminal at VDD instead of vss the overrange operating point converged, but the acquire bench
still stopped at slow_cold. With the six segments replaced by ideal resistors the failing acquire run
went through; with rppd segments it stopped as well. A tighter truncation-error tolerance
(trtol = 1) or a 0.2 us step limit let one failing acquire run through and were not tried further.

Fix: a transistor current from the bias empties or fills the 2 pF instead. It needs no resistor. The
cause inside the resistor models was not found.

No operating point with the park switch
---------------------------------------

With the park switch XMpk, the operating point with amb low failed at slow_cold: dynamic and true
gmin stepping and source stepping all failed, and ngspice's transient operating point took about
90 s or stopped with "timestep too small". Holding the fast stage's inner nodes with small pulls and
putting an NMOS enable (XMns) in its mirrors' sources did not help. Taking devices out one at a time
in a development deck at slow_cold (acquire deck, amb low) found it: without XMpk the operating point
converged by dynamic gmin stepping. With the servo off, the header XMhd is open, so the node behind
it (hdr), the replica and XMl's gate were defined by leakage only; without XMpk, vc was held at VDD
by the second stage anyway, but with y joined to vc the pair y, vc rested on that leakage too.

Fix: XMhz, a 0.3/0.13 um NMOS, holds hdr at vss while the servo is off. The same deck then
converged by dynamic gmin stepping in seconds, and the dc bench at slow_cold with amb high took 24 s
instead of 5 min 48 s.

No operating point with amb high while the delay rested at VDD
--------------------------------------------------------------

The first delay charged the 2 pF from vss with 0.6 uA and closed the window when it reached the
inverter's threshold, so with amb high the DC state had dly at VDD. Every gmin stepping of ngspice
starts with large conductances from every node to ground, which hold a node driven by 0.6 uA near
vss long after the logic gates have resolved: on the way, the solver saw the window open, the fast
stage running and a latch (XMdk) that flipped as gmin fell, and it failed. The dc bench with amb high
at slow_cold in the second range then failed its operating point after the sign bit changed.

Fix: the delay inverted. XMdd fills dly to VDD while act is low, a sink mirrored from the tail
divider empties it when act rises, and the window closes with dly at vss, where the gmin steps also
pull it. The same operating points then converged by dynamic gmin stepping (development deck of the
dc bench at slow_cold, amb high, second range: 33 s for both).

Stop after a long step inside the window
----------------------------------------

In the second range at tt and slow_cold, the acquire bench (``signoff sim``, three cells
extracted) stopped inside the window with "timestep
too small" at the node ibias. The loop had settled, the step had grown to 0.5 us, and from the next
point no step converged. With the step limited to 0.1 us the same run went through, and so did it
with the trapezoidal method (the tt run's deck rerun by hand); the acquire_ns figures agreed within 2 ns.

Fix: a bench source with a corner every 0.1 us from 1 to 4 us, so that ngspice puts a breakpoint
there and the step stays short through the window; the rest of the run keeps its 5 us limit. The
source left the acquire bench together with the window (below), and goes back with it.

Minutes of fallback operating points with amb high at tt
--------------------------------------------------------

With the second stage at about 40 uA, ngspice's Newton steps (dynamic and true gmin stepping, source
stepping) failed for most operating points with amb high at tt, and every one fell back to the
30 ms transient operating point, about 100 s each: the stb bench at tt took 884 s, the loop-break
bench 404 s (``signoff sim`` of the ac, noise, stb, pulse, loopbreak, range and supply benches with
amb high at the four corners). The other corners converged by Newton in nearly every run. In a
development deck of the stb bench at tt, the operating point converged by gmin stepping with XMl at
4 um (about 9 uA) and failed from 6 um up; the wider XMdp, the clamp's width, more iterations
(itl1 1000), more gmin or source steps (100 each) and a nodeset on y and vc did not change that.
The 40 uA was needed by the window's loop (above).

Tried: a 5 ms fallback instead of 30 ms. The window takes the servo near its state within
microseconds, and the handover decays with at most 1.2 ms; the same deck gave -3.00086 mV with 5 ms
against -3.00085 mV with 30 ms, in 47 s instead of 215 s for its two operating points. But the
ambient bench's sweep of the ambient current then stopped at slow_cold ("Transient op failed,
timestep too small" at its second point) and printed no match_pct at fast_hot, so ambient_match and
ambient_leakage would no longer have been measured, and one sign-off run of the whole front end
was heading for more than an hour on 8 cores against 22.5 minutes before.

Not fixed then: the window stayed out of the top. Its netlist was kept as spice/ambient_window.spice
(subcircuit mahlok_ambient_window, removed once the window went into the top), with the 5 ms
fallback taken out again, and the rows of the
acquisition and of the wake-up with amb high stay on signoff/pending with the figures of the servo
as built and the best figures of the window. The next attempt starts at the second stage's current:
a window loop that keeps its margin with about 9 uA (a nulling resistor in series with Ci, for
instance), or an operating point that ngspice finds with 40 uA.

The dc bench's sweep of the photodiode current also fell back at nearly every point with amb high,
minutes a run and more than ten minutes for the 40 mismatch runs at fast_hot, with the window and,
less often, without it (a development deck of the dc bench at tt with the servo as built). With amb
high the servo removes the sweep's current too, so the sweep measures nothing there and no row
reads it: the deck now runs the sweep and the sign bit's pair of operating points with amb low only.

The wakeup bench had taken the 30 ms fallback too, for its runs with amb high; its dark runs over
mismatch at slow_cold then took about 4 minutes each instead of seconds, because their enabled
operating point falls back as well. With the window out of the top, the wakeup deck keeps ngspice's
own 10 us fallback.

Window in the top with a steered branch
---------------------------------------

The fourth attempt kept the second stage at 9 uA (XMdp and XMl as in the servo without the window)
and added a branch beside it: a PMOS on y at XMdp's current density and an NMOS on pr at XMl's,
about 31 uA, conducting whenever act is high. While the window is open the branch's drain current
goes to vc, and the stage runs near 40 uA; otherwise it goes elsewhere, so y keeps its voltage
across the window's edges and every operating point with amb high is one of the servo without the
window plus a branch that pours its current aside. The acquire bench then met its row at tt in both
ranges, 241 and 176 ns, with no operating point by the transient fallback (``signoff sim`` of the
acquire bench at tt).

Handover glitch from the dump node
----------------------------------

In the first cut of that branch each half's drain was steered to a dump node held by a 4/1 um NMOS
diode with a 3 uA bleed, about 0.31 V, while vc rested near 0.8 V at fast_hot. When the window
closed, the branch's drains swung by 0.5 V, the 210 um PMOS's gate-drain capacitance put that step on
y (19 mV), and the outputs parted by 21 mV for about 30 ns: the acquisition at fast_hot took 951 ns
against 241 to 372 ns at the other corners (``signoff sim`` of the acquire bench at the four
corners).

Fix: the two halves share one output node, bx, which a single switch joins to vc while the window
is open. With the window closed bx rests where the copy balances, within tens of mV of vc, so the
switch's edge moves it little. The step at the closing edge fell to about 4.5 mV of common mode
(development run of the acquire deck at fast_hot, outside the tree), and the acquisition at fast_hot
to 287 ns (acquire bench at the four corners, with the repairs of the next note).

Dark operating points without rshunt
------------------------------------

With rshunt taken out of the spice options, the dc bench's dark operating points at slow_cold fell
back to the transient operating point in both ranges (``signoff sim`` of the dc bench at the four
corners). With amb low the branch's output bx, the integrator's switch node between XM1 and the
tail, the sink's cascode node ndd, the replica's gate rg, the clamp's gate gc, pr and the fast
stage's mirror sources had no driver.

Fix: each is held while act is low (XMgm, XMrz, XMcz and XMpz in the servo, XMbu in the window's
candidate, whose fast stage lost its mirror footer), the integrator's series switch left (vc and y
are now held by XMvu and XMpk, so it had nothing left to do), and the integrator's diode node nd is
pulled to VDD while act is low (XMnu), since it carries no current once the outputs part. The operating points at the four corners then converged by Newton (operating points
of development decks of the dc bench, outside the tree). With the window in the top, the dark runs
over 40 samples at slow_cold converged by Newton in the wakeup and loopbreak benches (``signoff sim
--samples 40`` of both at slow_cold); with the servo as built, 3 of the 40 dark wake-up samples
still reach their enabled reference by ngspice's own 10 us fallback, against 25 of 40 before, and
no loop-break sample does (``make signoff``).

Before XMnu and the sleep-current repairs below, 7 of the first 33 dark wake-up samples and 7 of
the first 9 loop-break samples at slow_cold still fell back, and each loop-break sample then took
about 11 minutes instead of 40 s. A 1 TOhm resistor on any one of several nodes, or any change of
the netlist, moved which samples failed, so these were marginal Newton runs and not one undriven
node; more iterations (itl2 500) rescued some and cost 80 s on others. Which of the repairs removed
them was not isolated.

Wake-up reference seeded at the preset
--------------------------------------

The wakeup bench preset its outputs and inputs with .ic, which also seeds the enabled reference
operating point. With amb high, Newton then started from both outputs at one voltage, the
integrator ran to a rail from there, and no operating point was found; the transient fallback left
a snapshot with the servo unacquired, so settle_ns read 1e5 at tt while the outputs had settled
within 0.6 us (``signoff sim`` of the wakeup bench at tt). Bench switches that hold the presets
through the power-down operating point only removed that case, but the reference at slow_cold with
amb high still failed Newton, and the 30 ms transient fallback then stopped with every node at NaN.

Fix: the presets are held by bench switches that open 1 ps into the run, and the enabled operating
point is computed without them. With the window in the top, the runs with amb high then took each
output's final value at the end of their own 100 us instead, but with the servo as built that end
is still on the way to the acquired state, and the bench read 289 ns at two corners for outputs
that had not acquired (``signoff run``). So every run keeps the enabled operating point as its
reference, and with amb high the deck lengthens ngspice's fallback to 30 ms, where the slow servo
settles (``make signoff``).

Sleep current of the window's devices
-------------------------------------

With the window and the power-down state in place, supply_sleep read 2.96 uA at fast_hot against
the 2 uA stretch row (supply bench, ``signoff run``). The device currents of a power-down operating
point at fast_hot (development deck of the supply bench, outside the tree) showed the paths, each
an off device with most of VDD across it: the branch's NMOS under bx held at VDD (570 nA), the tail
precharge's sink under XMt4 (313 nA), the header XMhd into the pull-down on hdr (250 to 310 nA), the
delay's sink under XMdd (200 nA), the fast stage's mirror under XMoc (200 nA) and XMl under vc
(163 nA).

Fix: a footer XMlf under the second stage's NMOS side, on whenever act is high; the precharge sink
and the delay's sink switched in their sources; XMpw, like XMpu, pulls only while en is high. The
same operating point gave 1.45 uA with a 40/0.5 um header. A header held at VDD in power-down
instead turned the replica's PMOS on (10.7 uA), and a 40/0.5 um footer leaked 471 nA against
121 nA for a 40/0.13 um one in the same deck, so the footer stays short. The longer header also
lowered Gx by adding its resistance to both transconductors' degeneration: without the window,
ambient_corner_low fell from 129 to 106 Hz at slow_hot against at least 100 Hz (``signoff sim`` of
the ac bench at the four corners), so the header is 20/0.13 um again. Without the window the
servo's footer and XMpw's gating stay, and supply_sleep is 1.02 uA at fast_hot with the long
header (same runs).

Newton misses with the window in the top
----------------------------------------

With the window in the top, ngspice's Newton missed the operating point with amb high in 9 to 17 of
about 45 runs of the ac, dc, noise, pulse, range and stb benches at the four corners (operating
points of those runs' decks alone, outside the tree), and the transient fallback then stopped
with "timestep too small" and every node at NaN at slow_cold (ac, dc, pulse, range and stb in a
``signoff run``, which was stopped), and the overrange bench found no operating point at 80 uA at
tt; that bench now raises amb 1 us into its run instead. Which runs missed changed with any change
of the netlist,
down to a 1 TOhm resistor on one node. Taking out the switch XMsz between the fast stage and y
gave 0 misses of 42 in three batteries run with different solver settings, and taking out the
whole fast stage gave 0 as well. Every other way of joining the fast stage to y missed 2 to 11 of
42: XMsz with its terminals exchanged, with its well on y, narrower or longer, with its gate tied to
VDD; an NMOS switch or a transmission gate; the fast stage's output devices straight on y; z held at
vc instead of vss. The fast stage's wells on vdd instead of on their sources lowered the misses
from 17 to 9. Node hints on vc and y, more Newton iterations (itl1 400, itl2 500), a smaller
pivot tolerance, ideal resistors in place of the servo's rppd, stronger off-state pulls and a
ramped transient fallback with a 0.1 us step did not remove them; the ramped fallback also gave
outputs 20 mV from the Newton solution at tt.

Not fixed then: the window left the top again. spice/ambient_window.spice (subcircuit
mahlok_ambient_window, removed once the window went into the top) held it as it stood, with the findings of its review built in, and the
rows of the acquisition and of the wake-up with amb high stay on signoff/pending. The next attempt
starts at the path into y: a window stage that reaches y through no device of its own, for example
boost devices beside the pair and its mirror, switched at their sources, or the model evaluation
that returns NaN once found.

Charge into y through a capacitor
---------------------------------

A fifth attempt kept every device off y: the fast stage drove a node w that joins y through a
10.5 pF MIM, w was held at vss in power-down and left floating after the window. In the acquire
bench at tt (``signoff sim``) y fell about 0.35 V when the second stage biased itself after act
rose, which took w to -0.3 V through the capacitor, and at the end of the window the loop wanted w
below vss: the outputs were left parted the other way, and acquire_ns read 754 us against at most
1000 ns. With y parked on vc for about 80 ns after the edge it read 377 us. The off currents of the devices on w, read
in a development deck at fast and 125 C (outside the tree), are 13 to 55 nA for the NMOS and 1.4 to
3 nA for the PMOS sizes the node needs, against the integrator's 1.5 nA, so a floating w would
also have handed the acquired charge back within about 100 us.

Not kept: the injection capacitor, the park delay and w left the netlist.

Switch into y turned on by ngspice's stepping
---------------------------------------------

The Newton misses of the window in the top were traced with a battery of 72 operating points with
amb high: the four corners, both ranges, 20, 40 and 55 uA of ambient and the corner's supply
-20, 0 and +20 mV, each a development deck made from the acquire bench's configured netlist with the
amb source held high and only ``op`` run (outside the tree). Gmin stepping failed in 3 of the 72 with
the servo without a window, in 33 with the window, and in 2 with the window but XMsz's gate tied to
vdd, so the window's only fault was the switch's gate: driven by logic, it sat low while ngspice
stepped gmin or the sources, and the switch joined the fast stage to y. Removing the delay's
regenerative pull-down XMdk brought the 33 down to 14; a stronger inverter on the gate gave 35, and
a gate held by a capacitor and a weak pull-up 17 to 48.

Fix: no logic gate reaches XMsz's gate at DC. Its gate gs is held at VDD by XMsr, whose own gate
gp rests at vss, and the window's edges move both through MIM capacitors (winb to gs, win to gp).
The battery then failed gmin stepping in 2 of 72, and in 1 of a second battery of 72 (10, 30 and
50 uA, supply -30, +10 and +30 mV), against 3 and 1 without a window.

Two further failures came up in the configured benches and were fixed on the way:

- With the operating point forced through ngspice's transient fallback (``optran 0 0 0 1u 30m 0``
  in the same development decks), 4 of 8 failed with "timestep too small" at slow_hot and fast_hot,
  against 0 of 16 without a window. Without the window's tail precharge (XMq1 to XMq5) all 8
  converged to the Newton solution. The wake-up rows with amb high met without it (below), so the
  precharge that finding 34 allows where the 100 us wake-up run shows a step was not needed.
- Without XMdk the window closed on a slow crossing of the delay's inverters, and one of 48 window
  closings stopped ngspice's transient with "timestep too small" (a battery of wake-up runs with amb
  high to 1.5 us, both presets, four corners, both ranges, supply -20, 0 and +20 mV, outside the
  tree). XMdk is back at 0.3/4 um, pulling only towards the closed state: 0 of 128 closings stopped
  in a second battery (25 and 55 uA, supply -30, -10, +10 and +30 mV), and the operating-point
  batteries failed gmin stepping in 4 and 3 of 72. The forced transient fallback still failed in
  1 of 8 with XMdk (tt, main range), so an operating point that needs the fallback with amb high
  remains the weak spot of the window.

Steps across the window's close
-------------------------------

In ``make signoff`` with the window in the top, 7 of the 40 mismatch samples of the acquire bench at
slow_cold stopped with "timestep too small" about 0.8 us after amb rose, where the window closes:
the bench's 5 us step limit let ngspice try long steps across the edge. The same deck of one of
them ran through with a 5 ns limit, and with a breakpoint every 5 ns for 3 us after the edge.

Fix: the acquire and overrange benches add those breakpoints from a source that drives nothing
else. The wake-up bench gets them for its first 3 us, and its step limit with amb high went from
10 ns to 100 ns for the rest of its 100 us. The acquire bench's runs went from 16 and 20 ms to 3 and
7 ms, at least five of the integrator's time constants after the window's close, since the window
leaves only a few mV to settle. ``signoff sim signoff/mahlok.toml acquire wakeup --samples 40`` then
met every acquisition and wake-up row, the 40 samples at slow_hot included.

ambient_acquire_mismatch moved from slow_cold to slow_hot: with the window the slowest of the four
corners is slow_hot (402 against 321 ns in the main range, same run), where the fast stage's gm and
the transconductors' Gx are lowest, while the servo without its window was slowest at slow_cold.

A fault's sweep stopped on fallbacks
------------------------------------

In the same ``make signoff``, the fault check vb2_switch_on_vb2_loopbreak ran the loop-break bench
at slow_cold with the patch applied for more than 27 minutes: sweep points of the broken circuit
failed Newton, and each fell back to the bench's 30 ms transient operating point. The run was
stopped there. The loop-break bench now sets the 30 ms fallback only with amb high, as the wake-up
bench does, since a dark run settles within ngspice's own 10 us: the same deck then ran in 2 min 9 s,
with four fallbacks.

Power-down operating points by the transient fallback
-----------------------------------------------------

In the clean-clone CI run with the window in the top, 5 of the 40 dark wake-up samples at slow_cold
reached an operating point only by ngspice's 10 us transient fallback (3 of 40 before the window),
each at the power-down operating point of its second preset run, where en is low. In power-down
four inner nodes of the servo sit between off devices with nothing driving them: dsk and dsr, the
switches' inner nodes, which rest in their off stacks by design (finding 32); sl, under XMl and the
branch's sink with the footer XMlf off; and dcs, new with the window, between the delay's mirror
XMdc (gate d1, off with the divider) and its switch XMdf (gate act). The other three fallback runs
of that CI run have amb high and no such node (the ambient bench at slow_cold and slow_hot, one dc
sample at fast_hot); all eight converged.

Not fixed: a defined state for dcs and sl (for example the delay's switch on the dly side, so that
dcs stays on the mirror) was not made or run, since there was no time left for the clean-clone run
that any change of the servo needs. The runs are named in the datasheet's list of what is not covered.

No window when en and amb rise with the supply
----------------------------------------------

dly is refilled through XMdd only while act is low, and with act high nothing pulls it up, so that
the window's only DC state is closed. When en and amb rise with VDD, for example both tied high, dly
starts at 0 V with act and the window never opens: the servo acquires on its integrator alone, in
milliseconds. No bench of the project raises both with the supply; they raise en or amb with the
supply up.

Not fixed in the circuit: the datasheet and README say that the window opens only when en or amb
rises with the supply up, and that en or amb must rise after the supply has settled.

Residual with no ambient current
--------------------------------

With amb high and no ambient current the sink and source rest at their floor, and the residual is
-2.45 to -8.86 mV over the four corners and -12.6 to -7.60 mV over 40 mismatch samples at fast_hot,
6 of them outside ±10 mV (residual_mv of the dc bench, ``signoff sim signoff/mahlok.toml dc --at
amb=1 --at iamb=0 --samples 40``, three cells extracted, servo schematic). The residual rows run at
40 uA, where the same bench gives -1.62 to -4.68 mV.

Not fixed in the circuit: the datasheet gives these figures and says that with amb high the servo,
not the trim, sets the output's DC level.
