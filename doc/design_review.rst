Design review
=============

The plan was reviewed six times: before any circuit existed, again before the core was drawn,
once more on the first-cut circuit and its benches, then on the plan of the second range and of
the rest drawn, on the plan of the ambient-light servo, and last on the servo as built with its
acquisition window and on the plan for drawing it. Each table gives the failing case as it was found, its severity, the fix in the
tree and the bench, row or test that covers it. Rows named here are those of the configurations in
``signoff/`` with their included limits. The
plan-review figures were hand estimates. The runs named in the last column give the measured ones,
listed in the README.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Differential phase margin of 36 to 47 degrees at fast_hot, because the feedback zero of a
       0.9 pF Cf and the Rz zero both moved onto the 20 MHz crossover.
     - Fails a row
     - Cf of 1.5 pF (``spice/feedback.spice``) puts its zero below crossover. The second stage
       alone sets p2 against the 1.7 pF output load, and Rz only moves its zero into the left half
       plane (``spice/ota.spice``).
     - ``benches/stb.sp`` at every corner (rows phase_margin_dm, phase_margin_cm);
       ``benches/ac.sp`` (row bandwidth).
   * - 2
     - One Tian probe at a single gate split reads T/(2+T) for the differential loop, so a poor
       loop reads as a good one or shows no crossing at all.
     - Blocks a bench
     - Antiphase probes at both gate splits for the differential loop and one probe at cmo/cmg for
       the common-mode loop (``benches/stb.sp``). The loop gain is computed in ``mahlok/tian.py``,
       which refuses a one-sided or in-phase probe.
     - ``tests/test_tian.py``: an ideal fully differential loop at 60 and 30 degrees, each read
       within 2 degrees, and the one-sided and in-phase probes refused.
   * - 3
     - At slow_cold with the outputs at VDD the anti-lockup branch returns too little current
       against a fixed half of the first-stage load, so wake-up is slow and the state at VDD can
       stay stable.
     - Fails rows
     - The fixed nb bias carries 12% of the first-stage load (5.6 of 48 uA at tt). vb2 is VDD less
       a PMOS diode with the branch's length and well (``spice/bias.spice``).
     - ``benches/operating.sp`` prints the branch and nb currents at Vt = VDD and the branch share
       at Vt = vcmref (own rows antilock_strength, at least 2, and antilock_share, at most 10%);
       rows crossings and rail_crossings in ``benches/loopbreak.sp``; ``benches/wakeup.sp`` from
       VDD.
   * - 4
     - Tying the shared vb2 net to VDD for the bare sweep lifts vcmref, so the bare and fitted
       sweeps compare different operating points.
     - Blocks a bench
     - The bare sweep ties only the core's vb2 pin to VDD. Its bias copy drives an equal dummy
       anti-lockup pair on its own vb2 net.
     - ``benches/loopbreak.sp`` prints vcmref in both runs (own row bare_vcmref_shift, at most
       5 mV); row bare_rail_crossings.
   * - 5
     - At slow_hot with 20 uA and full-scale trim the low output nears the VDSAT of the NMOS
       second-stage driver.
     - Forces a redesign
     - vcmref is a fixed fraction of VDD and the input pair runs at 0.5 uA/um. The fraction was
       raised from 4/13 to 1/3 of VDD after the first cut missed the headroom at slow_hot (see
       the failures log).
     - ``benches/operating.sp`` prints VDS less VDSAT of the drivers and first-stage loads at 20 uA
       with trim at plus and minus 31 (own row output_headroom, at least 30 mV), and the tail's.
   * - 6
     - The sleep-current budget left out NMOS leakage of the en and mirror paths at fast_hot, and a
       bench drawing ibias from vdd would read 10 uA.
     - Stretch row
     - Every analog branch has an en-gated device in series, the logic devices are long and
       narrow, and ibias comes from the bench's own supply.
     - ``benches/supply.sp`` prints each branch, with ibias on and off (row supply_sleep at
       fast_hot).
   * - 7
     - The wake-up budget left out the restart of vcmref, vb2 and pb, which takes the 300 ns
       stretch at slow_cold.
     - Stretch row
     - The vcmref divider is switched from a PMOS and sized for a short time constant, and pb is
       held at VDD in power-down. No enable-time boost on pb was built, because both wake-up rows
       are met without it.
     - ``benches/wakeup.sp`` prints when vcmref and pb settle beside settle_ns (rows wakeup,
       wakeup_fast).

Layout plan
-----------

Before the core was drawn, the plan's layout section was read against the core's netlists as built,
the kit's DRC deck and the sign-off tool's rules for drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - With the core extracted, its devices are renumbered. Decks that probe an inner core device
       by name (dc, loopbreak, supply) fail in ngspice, which voids every row of those decks.
     - Blocks a bench
     - No deck that runs on the extracted core probes an inner device. Device figures come from
       ``benches/operating.sp``, which wires the core's children itself under the name
       ``mahlok_core_schematic``, so it always runs on the schematic and says so.
     - Every row of ``signoff/mahlok.toml`` at its corners with the core extracted; own rows
       output_headroom, antilock_strength and antilock_share on the operating bench.
   * - 9
     - The anti-lockup fault patched ``spice/mahlok_core.spice``, which the extracted core no
       longer reads, so the fault would stop reaching the simulation.
     - Hides a failure
     - The fault now patches ``spice/bias.spice``, which stays schematic. The vb2 generator's
       enable switch has its drain on vb2 instead of vbs, which holds vb2 at VDD.
     - Faults vb2_switch_on_vb2_loopbreak (row rail_crossings) and vb2_switch_on_vb2_wakeup (row
       wakeup), both caught by ``signoff run signoff/mahlok.toml``.
   * - 10
     - Cc was written with the output second and Cf and Cs with the output first, while LVS takes
       a MIM's first node as its TopMetal1 plate.
     - Fails LVS
     - Cf and Cs are rewritten with the output second (``spice/feedback.spice``,
       ``spice/cmfb.spice``), so the summing and sense nodes carry the top plates, and the
       layout script draws every MIM that way.
     - LVS of the core in ``signoff run signoff/core.toml``.
   * - 11
     - One n-well tie row cannot keep every P+ point of the two-row input well within 20 um of a
       tie (LU.a).
     - Fails DRC
     - Every n-well has tie strips along both long sides, drawn by ``layout/mahlok_core.py``.
     - DRC of the core in ``signoff run signoff/core.toml``.
   * - 12
     - A dropped driver tie row and a second row drawn ABBA instead of BAAB pass every check, so
       neither serves as a layout fault.
     - Hides a failure
     - The layout fault is a slip that LVS sees (input device M2 gated from gp). The dropped tie
       row is a known-answer case of the project's own rule script.
     - Fault input_pair_gated_from_one_side in ``signoff/core.toml``; ``tests/test_rules.py``
       (N+ at 19.9 and 20.1 um from the next tie after a dropped row).

First cut
---------

The first-cut circuit was run over 40 mismatch samples at the corners and read against its own
comments. Figures below are from ``signoff run signoff/mahlok.toml`` with the core extracted,
except where the operating bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At fast_hot over 40 samples the enabled output common mode lay 18.1 mV from vcmref on
       average and 28.4 mV at worst, and output_headroom fell to 29.6 mV. The CMFB diode carried
       13.0 uA against 11.0 uA on the other side at tt, because the first-stage loads had to
       carry 3.6 times the diode's current while they were 3.4 times its width, and the fixed
       nb share did not scale with the tail.
     - Fails rows
     - The CMFB tail is half the OTA tail (both mirrored from pb), the cmg loads are exactly twice
       the CMFB diode, and each diode has a replica of half the nb load beside it, so the nb
       share drops out of the balance. The loads were widened to 24 um (1.8 uA/um), which lowers
       their VDSAT at fast_hot.
     - Own rows wakeup_reference (4 corners, at most 5.1 mV) and wakeup_reference_mismatch (40
       samples at slow_cold and fast_hot, at most 13.8 mV); output_headroom (at least 48.3 mV)
       and output_headroom_mismatch (40 samples at fast_hot, at least 45.8 mV), both on the
       operating bench.
   * - C2
     - Comments stated untrue figures: the tail as 80 uA and 8x the pb diode, the second-stage
       loads as 200 uA and 20x, the CMFB tail as 20 uA and 2x, the trim LSB as 0.19 uA.
     - Misleads
     - Each comment now gives the ratio by width and the current of the op point at tt (tail
       97 uA at 4x, loads 254 uA at 10x, CMFB tail 48 uA at 2x, pb 25 uA, LSB 0.18 uA).
     - ``benches/operating.sp`` at tt prints the branch currents.
   * - C3
     - One trim LSB moved the output by 1.75 mV against untrimmed offsets of -2.6 to +2.2 mV at
       tt, so the step set the residue (0.97 mV at tt, 1.35 mV at fast_hot). The unit
       sources carried ``m=``, which gives each binary weight a single mismatch draw.
     - Weakens a row
     - The unit is 0.6 by 8 um, half the former current, and every unit is its own instance
       (31 in all). The span is still at least 24.6 mV (fast_hot) against 20 mV.
     - Rows trim_span and offset_trimmed (0.55 mV at tt); own rows offset_trimmed_fast_hot
       (0.76 mV) and offset_trimmed_slow_cold (0.50 mV), each over 40 samples.
   * - C4
     - Inner-device probes in decks that carry rows (finding 8).
     - Blocks a bench
     - As finding 8.
     - As finding 8.
   * - C5
     - The anti-lockup fault would not reach the extracted core (finding 9).
     - Hides a failure
     - As finding 9.
     - As finding 9.
   * - C6
     - MIM plate order (finding 10).
     - Fails LVS
     - As finding 10.
     - As finding 10.
   * - C7
     - The wake-up bench took its final value from the end of the same transient. A core whose
       anti-lockup branch never acts stays at VDD from a preset to VDD and reads as settled at once.
     - Hides a failure
     - Both preset runs are measured against the enabled operating point, and that point's output
       common mode must lie within 20 mV of vcmref.
     - ``benches/wakeup.sp`` (own row wakeup_reference, and wakeup_preset, which checks that each
       preset still sits within 50 mV of its rail at the enable edge); fault
       vb2_switch_on_vb2_wakeup, which holds vb2 at VDD and must fail row wakeup.


Second range
------------

The plan of the second range was read against the circuit and benches as they stood, with the
model run on the drawn core's block parameters and Rf divided by 4. The findings below were then
built and run. Figures are from ``make signoff`` with the core extracted, except where the
operating bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The operating bench's own copy of the core instantiated the feedback block with the nodes it
       had before rng, so ngspice would stop and void antilock_strength, antilock_share and the
       headroom rows. The same bench reads bias devices by name, which extraction would rename
       once the bias block is drawn.
     - Fails rows
     - Every copy of the core and of the top in ``benches/operating.sp`` carries the rng pin,
       driven from {rng*vdd} through 1 kOhm. The bias block is still a schematic, so its device
       names hold. A renamed copy of it is needed when it is drawn.
     - ``benches/operating.sp`` at every corner in both ranges (rows antilock_strength,
       antilock_share, output_headroom and output_headroom_low).
   * - 15
     - At 80 uA with full-scale trim, the driver on the high output carries about 105 uA less
       than in the dark, and the first-stage load beside it kept only 29.3 mV beyond VDSAT at
       fast_hot, and 26.4 mV at worst over 40 samples, against the design's 30 mV (operating
       bench with rng high, core schematic, before the fix).
     - Fails a row
     - The second-stage loads grew from 80 to 100 um (12.5 times the pb diode), about 25% more
       second-stage current. Supply current is 0.816 mA at tt.
     - Own rows output_headroom_low (at least 49.9 mV, fast_hot) and output_headroom_low_mismatch
       (47.0 mV at worst over 40 samples at fast_hot), operating bench at 80 uA; supply_active.
   * - 16
     - The loop-break and stability benches instantiate the core, not the top, so a deck rule
       that gave the rng parameter only to decks of ``mahlok`` left them without it, and signoff
       refused crossings_low, rail_crossings_low, phase_margin_dm_low and phase_margin_cm_low.
     - Blocks rows
     - Every deck that instantiates ``mahlok``, ``mahlok_core`` or a renamed copy defines
       ``.param rng=0`` and drives the pin from {rng*vdd} through 1 kOhm, both cores of the
       loop-break bench included.
     - ``benches/loopbreak.sp`` and ``benches/stb.sp`` with rng high at every corner (rows
       crossings_low, rail_crossings_low, crossing_slope_low, bare_rail_crossings_low,
       phase_margin_dm_low at least 61.2 degrees and phase_margin_cm_low at least 60.0 degrees).

The review's estimates held on the built circuit. With the switch's drift the transimpedance lies
at 2.28 to 2.80 kOhm against 1.875 to 3.125 kOhm, the bandwidth at 39.7 to 58.6 MHz, and the
trimmed offset with the main range's code is at most 2.02 mV over 40 samples. Finding 13 and the
second half of finding 14 concern the bias block once it is drawn, and are given below.

The rest drawn
--------------

Findings 13 and 14 came from the review of the plan to draw the bias block and the trim DAC. Findings
26 and 27 came from runs of the whole front end at points and codes that the benches did not reach,
on the DAC as it stood. All four were fixed before or while the two cells were drawn. Figures are
from ``make signoff`` with the three cells extracted, except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Once the bias block is drawn, a patch to ``spice/bias.spice`` changes neither its GDS nor its
       extracted netlist, so the two vb2 faults would pass rail_crossings and wakeup and the faults
       check would fail.
     - Hides a failure
     - The vb2 fault patches the netlist and the layout script's device table alike (the switch's
       drain on vb2, and a vb2 track in the PMOS row), with ``build = "make gds"``, so LVS still
       matches and the extracted bias block carries the slip.
     - Faults vb2_switch_on_vb2_loopbreak and vb2_switch_on_vb2_wakeup, signoff/mahlok.toml.
       ``signoff sim`` on a patched copy, three cells extracted, gives crossings 3 and
       rail_crossings 1 at tt (loopbreak bench) and settle_ns 3000 at slow_cold (wakeup bench).
   * - 14
     - The operating bench read the currents of the pb diode, the vb2 diode and the vcmref switch
       by name, which extraction renames once the bias block is drawn, so ngspice would void
       antilock_strength, antilock_share and the headroom rows.
     - Fails rows
     - The bench's copy of the top feeds the drawn bias block from a supply pin of its own and
       reads the block's whole current there. The core stays a renamed schematic copy.
     - ``benches/operating.sp`` at every corner in both ranges (rows antilock_strength,
       antilock_share, output_headroom, output_headroom_low and their mismatch rows).
   * - 26
     - At slow MOS, 125 C and 1.08 V with rppd at bcs, a point none of the four corners holds, the
       trim span was 20.76 mV, and 3 of 40 mismatch samples fell below 20 mV.
     - Misses the specification's span
     - The DAC's unit source is 0.7 um wide instead of 0.6 um, about 17% more unit current
       (``spice/trimdac.spice``). The step at tt is about 1.0 mV and the residue after trim stays
       within half a step.
     - ``make span-record`` (signoff/records/span.toml, corner slow_hot_bcs, 40 samples, three
       drawn cells): 22.99 to 25.12 mV. Rows trim_span and trim_span_drawn, at least 29.2 mV at the
       four corners; trim_verified over 40 samples at tt.
   * - 27
     - With magnitude 0 the sign bit moved the output by 0.84 mV at fast_hot, because the off bit
       switches, 2 by 0.13 um with their unit's node at VDD, leak into the sum node. At 27 C the
       trim cannot see it.
     - Drift the trim cannot see
     - The bit switches are 2 by 1 um. The split is 0.077 mV at fast_hot.
     - Own row trim_zero_split (at most 0.2 mV at fast_hot), which the dc bench prints from two
       operating points of one run; offset_trimmed_fast_hot (0.57 mV at worst over 40 samples).

Ambient light
-------------

Findings 17 to 20 came from the review of the plan's ambient-light servo, which ran short decks of
single devices and legs and built no servo. All four were fixed in the servo as built, which also
departs from the plan where the plan failed on the kit (doc/failures.rst). Finding 21 came from the
servo as built, and is fixed by the acquisition window in the top. Figures are from ``make signoff``
with the servo as a schematic beside the three extracted cells, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A sink wide enough for 55 uA at slow_cold leaks 643 nA at fast_hot with its gate at vss, and
       the PMOS source 46 to 181 nA, so the trimmed offset would drift by about 2.8 mV with amb low.
     - Fails offset_trimmed_fast_hot
     - Each summing node reaches its sink or source through an NMOS switch. With amb or en low the
       switch's inner node is pulled to VDD, so its gate sits at least 0.36 V below the summing
       node, and the sink's pull-up acts only while en is high. A shared header cuts both
       transconductors off.
     - Own row ambient_leakage: 0.045 nA at fast_hot (ambient bench, amb low). Rows
       offset_trimmed_fast_hot (0.57 mV, 40 samples) and supply_sleep (1.21 uA at
       fast_hot), both with amb low.
   * - 18
     - Off NMOS devices on vc leak 0.36 to 14.7 nA at fast_hot, 3.6 to 12.4 mV of residual at the
       integrator's gm, on top of the pair's offset.
     - Misses the plan's 10 mV
     - Only the off state's narrow PMOS pulls touch y and vc while amb is high (XMpk parks y on vc
       and XMvu holds vc at VDD while act is low), and XMnu puts an equal drain on the mirror's
       other node nd. The integrator is an NMOS pair with a PMOS mirror, because an lv NMOS
       mirror on the integrating node leaks more than the pair's current at fast_hot. The pair
       and mirror have 32 and 16 um2 a device.
     - Own rows ambient_residual and ambient_residual_low (-3.5 to -1.4 mV over the corners in both
       ranges) and ambient_residual_mismatch (-6.4 to -1.0 mV over 40 samples at fast_hot). The current
       into y is not measured on its own.
   * - 19
     - Gx is about 0.2 mS, so the plan's gm_i of 100 nS with 10 pF put the corner at 2.9 to 3.8 kHz.
     - Misses the plan's window
     - gm_i near 40 nS (about 1.5 nA a side from a divider of pb) and Ci of 14 pF.
     - Own rows ambient_corner (514 to 1328 Hz) and ambient_corner_low (129 to 337 Hz) at every corner.
   * - 20
     - The plan's source leg (VDD, PMOS degeneration, PMOS diode, NMOS copy, NMOS degeneration,
       vss) runs out of headroom at slow_cold, so sink and source part by 28 to 40 uA when vc
       rails in the loop-break sweep.
     - Misses the plan's match
     - vc drives two matched PMOS transconductors with 2.7 kOhm of degeneration. One is the source.
       The other feeds a cascoded NMOS mirror whose output is the sink, so no leg stacks a PMOS
       diode on an NMOS copy. A replica clamp on vc sets the maximum at 57 uA at slow_cold and
       beyond 60 uA elsewhere, where sink and source still follow each other.
     - Own rows ambient_match (3.9% at worst from 10 uA to the maximum) and ambient_crossings
       (1 at every corner). The loopbreak bench prints servo_split_ua with amb high.
   * - 21
     - With amb high, the integrator's tail slews vc at about 0.2 V per ms, so after every enable and
       every rise of amb the outputs stay overloaded for milliseconds. Holding vc through sleep
       fails: 1 nA droops it by 0.1 V per ms at fast_hot.
     - Misses the 1 us wake-up with amb high
     - A window of about 1 us opens whenever amb and en are both high after either was low: a unit
       current of the tail divider empties 2 pF, held at VDD while act is low, to an inverter's
       threshold. For its length a degenerated PMOS pair at 10 uA a side drives the integrator's
       node y through the PMOS switch XMsz, and a branch joins the second stage (findings 28 and
       30). XMsz's gate is held at VDD by a pull-up whose gate rests at vss, and the window's edges
       move both through MIM capacitors, so no logic gate reaches the switch at DC, where a gate
       driven by logic had made ngspice's Newton miss operating points with amb high
       (doc/failures.rst).
     - Own rows ambient_acquire (220 to 402 ns), ambient_acquire_low (176 to 284 ns),
       ambient_acquire_mismatch (380 to 459 ns over 40 samples at slow_hot), ambient_wakeup (310 to 512 ns)
       and ambient_wakeup_low (277 to 415 ns), every limit 1000 ns, from ``signoff sim signoff/mahlok.toml acquire wakeup --samples 40``. Fault window_polarity_inverted (the
       window's gate and inverter exchange their outputs) fails ambient_acquire.

The servo's acquisition window
------------------------------

Findings 28 and 29 came from a review of the servo as built and of the first attempts at its
acquisition window, findings 30 to 34 from a review of the plan for the window, the power-down
state and the drawn servo, and finding 35 from a held-out mismatch run. The power-down repairs and
the window with the repairs of findings 28 and 30 are in the servo as built. Findings 33 and 35
concern the drawn servo and its matching, and are not taken up yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - An earlier window ran the second stage at about 40 uA whenever amb and en were high, so
       every operating point with amb high was of another circuit, and stepping it back to 9 uA at
       the window's close would move y by about 55 mV.
     - Breaks the plan's "outside the window nothing changes"
     - The second stage keeps 9 uA, and a branch at the densities of XMdp and XMl (210/1 and
       14/1 um) conducts whenever act is high and joins vc only while the window is open.
     - ambient_acquire and ambient_acquire_low (above, finding 21). Every row with amb high runs
       the servo with the branch in place.
   * - 29
     - With en low, vc, y, nd, the header and the switches' inner nodes had no driver; 1 TOhm from
       every node to ground (rshunt) stood in for their leakage, and 25 of 40 dark wake-up samples
       at slow_cold fell back to ngspice's transient operating point.
     - Undefined state at every wake-up
     - vc pulled to VDD, y parked on vc, nd pulled to VDD, the header, pr, the replica's and the
       clamp's gates and the sink cascode's inner node held low while act is low; the integrator's
       series switch left; rshunt left the spice options.
     - Every configuration without rshunt. Wake-up rows in the dark at every corner and over 40
       samples at slow_cold (3 of 40 by ngspice's own 10 us fallback), ``make signoff``.
   * - 30
     - A source switch in the branch drops 15 to 30 mV at slow_cold, so y moves at the handover;
       the clamp sized for 9 uA lets vc pass the replica limit while the window is open.
     - Fails ambient_acquire
     - The branch's devices sit on their rails and only their shared output is
       switched to vc; a steered dump node was tried first and coupled 19 mV into y at the closing
       edge. The clamp gains a device for the branch's share, gated with the window.
     - Same runs as finding 28.
   * - 31
     - The transconductors' wells on their own sources forward-bias the drain held at VDD once the
       header is held low, and one shared well would join two sources.
     - Forces a redesign
     - XMg1, XMg2 and the replica XMr have their bodies on vdd.
     - supply_sleep 1.22 uA at fast_hot; ambient_match, ambient_corner and max_ua at the four
       corners (``make signoff``). LVS waits for the drawn servo.
   * - 32
     - dsk held at VDD in power-down leaks microamperes into inp through the off sink.
     - Fails wakeup_preset
     - dsk and the source switch's inner node dsr are pulled up only while en is high, and rest in
       their off stacks in power-down.
     - wakeup_preset (28.7 mV at fast_hot), supply_sleep (``make signoff``).
   * - 33
     - One finger of XMg2 gated from the other side changes no connection, so the suggested layout
       fault passes LVS.
     - Faults check fails
     - Not yet: the servo is not drawn.
     - None yet.
   * - 34
     - The integrator's tail divider restarts tens of microseconds after an enable, after the
       wake-up bench has stopped looking.
     - Hides a failure
     - The wake-up runs with amb high last 100 us. No step leaves the 10 mV band there, so the divider is not
       precharged: a precharge while the window was open made ngspice's transient fallback fail at
       the hot corners (doc/failures.rst).
     - ambient_wakeup and ambient_wakeup_low over 100 us runs (finding 21).
   * - 35
     - Sink and source part by up to 5.40% in 4 of 40 mismatch samples at fast_hot.
     - Misses ambient_match over mismatch
     - Not yet.
     - None yet.
   * - 36
     - No window opens when en and amb rise with the supply; a pulse inside the window is taken
       for ambient; the dark residual leaves ±10 mV at fast_hot over mismatch.
     - Documents claimed more
     - Datasheet and README state it.
     - None.

Minor points
------------

- The noise budget left out the OTA voltage noise through Rf. The recomputed total stays well
  below the limit, and ``benches/noise.sp`` measures it at 27 C and 125 C.
- The trim span is smallest with rppd at bcs. ``mahlok/trim.py`` measures it at every corner.
- The CI time must also count the configuration of the drawn core. The whole of CI is timed in the
  README.
- The project's own rule script measures LU.b at every point of N+, which is stricter than the
  kit's deck, whose LU.b flags only an N+ shape that no sized tie touches. It can fail a layout
  that the kit's DRC passes.
- TM2.bR runs in the kit's deck only in its recommended mode, so the project's own rule script is
  the check that measures it.
- Noise in the second range is about 16 nA at 27 C and 19 nA at 125 C, not 10 to 12 nA. The
  noise bench gives 16.2 and 19.3 nA with rng high (own row noise_low, at most 40 nA).
- The range switch's off capacitance reaches the summing node only through Rl, because the switch
  sits at Rl's output end.
- The model and trim command benches read SIGNOFF_RNG, which signoff sets only for rows that name
  rng, and take its absence as 0. Any other value stops them with an error
  (``tests/test_trim.py``).
