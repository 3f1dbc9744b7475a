* Ambient-light servo with an acquisition window: a candidate, not in the top
* The top instantiates mahlok_ambient (ambient.spice). This block adds a window of about 1 us after
* amb or en rises, in which a fast stage acquires the ambient current. Put in the top, it met the
* acquisition and wake-up rows with amb high at the four corners, but ngspice's operating points
* with amb high then failed at tt and the ambient bench stopped at slow_cold, so it stays out until
* that is fixed (doc/failures.rst, the notes from "Acquisition window losing 400 ns" on).
.subckt mahlok_ambient_window outp outn inp inn amb en rng pb vdd vss

* CONTROL: ACT = AMB AND EN, PUB LOW WHEN EN AND NOT AMB
XMia ambb amb vdd vdd sg13_lv_pmos w=0.3u l=1u           ; long devices, NMOS off-state leakage at fast and hot
XMna ambb amb vss vss sg13_lv_nmos w=0.3u l=1u
XMa1 actb amb vdd vdd sg13_lv_pmos w=0.3u l=1u
XMa2 actb en vdd vdd sg13_lv_pmos w=0.3u l=1u
XMa3 actb amb an vss sg13_lv_nmos w=0.3u l=1u
XMa4 an en vss vss sg13_lv_nmos w=0.3u l=1u
XMia2 act actb vdd vdd sg13_lv_pmos w=0.3u l=1u
XMna2 act actb vss vss sg13_lv_nmos w=0.3u l=1u
XMu1 pub ambb vdd vdd sg13_lv_pmos w=0.3u l=1u
XMu2 pub en vdd vdd sg13_lv_pmos w=0.3u l=1u
XMu3 pub ambb un vss sg13_lv_nmos w=0.3u l=1u
XMu4 un en vss vss sg13_lv_nmos w=0.3u l=1u
XMri1 rngb rng vdd vdd sg13_lv_pmos w=0.3u l=1u
XMri2 rngb rng vss vss sg13_lv_nmos w=0.3u l=1u

* ACQUISITION WINDOW: WIN HIGH FOR ABOUT 1 US AFTER ACT RISES
* dly is held at VDD while act is low and falls when act rises: a unit mirrored from the tail
* divider empties 2 pF to the inverter's threshold. The window closes with dly at vss, the state
* that ngspice's gmin stepping also pulls a weakly driven node to, so every operating point with amb
* high finds the window closed. The kit's rhigh and rppd models stopped ngspice while such a delay
* ramped, so the delay uses no resistor; the sink also holds the window open until pb is up.
XMdc dly d1 vss vss sg13_lv_nmos w=8u l=4u              ; eight units of the divider's 1/4 um mirror, about 0.6 uA
XCd dly vss cap_cmim w=36.5u l=36.5u                    ; 2 pF
XMdd dly act vdd vdd sg13_lv_pmos w=1u l=0.13u          ; refills the delay while act is low, so a short sleep still gets a full window
XMdi dlyb dly vdd vdd sg13_lv_pmos w=0.3u l=1u
XMdn dlyb dly vss vss sg13_lv_nmos w=0.3u l=1u
XMdk dly dlyb vss vss sg13_lv_nmos w=0.3u l=1u          ; pulls dly down once dlyb rises, so the edge regenerates and dly rests at vss; weak, so XMdd overrides it when act falls
XMdj dlyd dlyb vdd vdd sg13_lv_pmos w=0.3u l=1u         ; the regenerated edge, so the window closes at once: a slow edge left the fast stage
XMdm dlyd dlyb vss vss sg13_lv_nmos w=0.3u l=1u         ; half on and ngspice stopped there at fast_hot
XMw1 winb act vdd vdd sg13_lv_pmos w=0.3u l=1u
XMw2 winb dlyd vdd vdd sg13_lv_pmos w=0.3u l=1u
XMw3 winb act wn vss sg13_lv_nmos w=0.3u l=1u
XMw4 wn dlyd vss vss sg13_lv_nmos w=0.3u l=1u
XMw5 win winb vdd vdd sg13_lv_pmos w=0.3u l=1u
XMw6 win winb vss vss sg13_lv_nmos w=0.3u l=1u

* TAIL DIVIDER FROM PB
XMt1 d1 pb vdd vdd sg13_lv_pmos w=0.5u l=0.5u           ; about 1.5 uA, a sixteenth of the pb unit
XMt2 d1 d1 vss vss sg13_lv_nmos w=20u l=4u ng=10        ; 20 units of 1/4 um
XMt3 d2 d1 vss vss sg13_lv_nmos w=1u l=4u               ; one unit, about 75 nA
XMt4 d2 d2 vdd vdd sg13_lv_pmos w=48u l=4u ng=8         ; 48 units
XMt5 d3 d2 vdd vdd sg13_lv_pmos w=1u l=4u               ; one unit, about 1.5 nA
XMt6 d3 d3 vss vss sg13_lv_nmos w=0.3u l=40u            ; small W/L keeps the off current under 3 nA at fast and hot
XMt7 tail d3 vss vss sg13_lv_nmos w=0.3u l=40u

* INTEGRATOR
* An NMOS pair with a PMOS mirror: no NMOS that carries nanoamperes sits on y, because an NMOS
* leaks more than the pair's current at fast and 125 C even when long. Ci is a Miller capacitor
* around the second stage, so y barely moves and the pair sees the same drain voltages at every
* ambient level.
XM1 nd outp s1 vss sg13_lv_nmos w=2u l=16u              ; weak inversion, gm about 40 nS at 1.5 nA; 32 um2 for the offset
XMst s1 act tail vss sg13_lv_nmos w=0.5u l=0.5u         ; opens M1 while the servo is off, so the tail drives vc to VDD
XM2 y outn tail vss sg13_lv_nmos w=2u l=16u
XM3 nd nd vdd vdd sg13_lv_pmos w=1u l=16u               ; 16 um2 for the offset; PMOS off current is tens of pA at fast and hot
XM4 y nd vdd vdd sg13_lv_pmos w=1u l=16u
XMdp vc y vdd vdd sg13_lv_pmos w=450u l=1u ng=60       ; wide, so y stays near nd; gm of about 1 mS puts the Miller zero near 11 MHz
XMl vc pr vss vss sg13_lv_nmos w=10u l=1u              ; about 40 uA, so vc slews with the fast stage and the window's loop keeps its margin
XCi1 y vc cap_cmim w=48u l=48u                          ; four units, 14 pF
XCi2 y vc cap_cmim w=48u l=48u
XCi3 y vc cap_cmim w=48u l=48u
XCi4 y vc cap_cmim w=48u l=48u
XCf vc vdd cap_cmim w=57.7u l=57.7u                     ; 5 pF, filters vc's noise above the servo's band
XMpk y act vc vdd sg13_lv_pmos w=0.3u l=0.13u           ; parks y on vc while off, so the window starts near the second stage's bias; narrow, for its junction leakage

* TRANSCONDUCTORS
XMhd hdr actb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   ; shared header, equal drop on both sides
XMhz hdr actb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; holds the header's node at VSS while off: floating, it left vc, y and the replica to leakage and ngspice found no operating point
XRg1 hdr sg1 vss rppd w=2u l=20.7u                      ; 2.7 kOhm, 0.15 V at 55 uA
XMg1 dg1 vc sg1 sg1 sg13_lv_pmos w=80u l=2u ng=8
XRg2 hdr sg2 vss rppd w=2u l=20.7u
XMg2 dsr vc sg2 sg2 sg13_lv_pmos w=80u l=2u ng=8

* SWING LIMIT: VC NEVER BELOW A REPLICA AT A SIXTEENTH OF THE MAXIMUM
XRr hdr sr vss rppd w=0.5u l=82.8u                      ; 16 times Rg
XMr rg rg sr sr sg13_lv_pmos w=5u l=2u                  ; a sixteenth of Mg
XMri pr pb hdr hdr sg13_lv_pmos w=2.2u l=0.5u           ; about 5 uA, a maximum of 55 to 60 uA at the slow corners
XMrd pr pr vss vss sg13_lv_nmos w=2u l=1u
XMrs rg pr vss vss sg13_lv_nmos w=2u l=1u
XMgi gc pb hdr hdr sg13_lv_pmos w=0.3u l=0.5u           ; about 0.8 uA, the clamp's own current
XMgn gc gc rg vss sg13_lv_nmos w=1u l=1u
XMcl vdd gc vc vss sg13_lv_nmos w=27.5u l=1u           ; at XMgn's density while it carries XMl's current

* SINK AT INP
* Cascodes on both sides, gated from the mirror's own gate, hold the diode and the sink at the
* same drain voltage down to the leakage floor, so they track in or out of saturation alike.
XMcd dg1 dg1 ndd vss sg13_lv_nmos w=180u l=1u ng=18     ; twelve times the mirror's W/L, so the diode keeps some drain voltage near the floor
XMnd ndd dg1 sn1 vss sg13_lv_nmos w=30u l=2u ng=4       ; W/L 15, a compromise of headroom at slow_hot and floor at fast_hot
XRn1 sn1 vss vss rppd w=2u l=19.1u                      ; 2.5 kOhm
XMsk dsk dg1 sn2 vss sg13_lv_nmos w=30u l=2u ng=4
XRn2 sn2 vss vss rppd w=2u l=19.1u
XMss inp dg1 dsk vss sg13_lv_nmos w=180u l=1u ng=18      ; cascode and switch: dg1 is pulled to vss while off
XMpu dsk pub vdd vdd sg13_lv_pmos w=1u l=0.13u          ; with dsk at VDD the cascode's gate is 0.36 V or more below inp
XMgd dg1 actb vss vss sg13_lv_nmos w=0.3u l=1u

* SOURCE AT INN
XMsw inn act dsr vss sg13_lv_nmos w=5u l=0.13u          ; NMOS, because a PMOS at 0.36 V would not turn on at slow_cold
XMpw dsr act vdd vdd sg13_lv_pmos w=1u l=0.13u          ; with dsr at VDD the switch's gate is 0.36 V or more below inn

* FAST STAGE, ON FOR THE WINDOW
* A PMOS pair with source degeneration into mirrors, so about 100 uS in the main range and four
* times that in the second (rng adds three output units): the window's loop crosses near 2 MHz in
* both ranges. Its output reaches y through XMsz, a narrow PMOS, because every micron of drain
* on y leaks about 0.15 nA at 125 C.
XMfs ft winb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMfa sa pb ft ft sg13_lv_pmos w=3.2u l=0.5u             ; 10 uA, 0.4 pb units; 20 uA into 14 pF slews vc at 1.4 V/us
XMfb sb pb ft ft sg13_lv_pmos w=3.2u l=0.5u
XRf sa sb vss rppd w=1u l=47u                           ; 12.8 kOhm between the sources, no drop at balance
XMpa da outn sa sa sg13_lv_pmos w=40u l=0.5u ng=8       ; own wells; at 0.36 V of output common mode the tails keep 0.2 V at slow_cold
XMpb db outp sb sb sg13_lv_pmos w=40u l=0.5u ng=8
XMfn1 da da ms vss sg13_lv_nmos w=8u l=4u
XMfn2 dc da ms vss sg13_lv_nmos w=8u l=4u
XMfn3 db db ms vss sg13_lv_nmos w=8u l=4u
XMfn4 z db ms vss sg13_lv_nmos w=8u l=4u
XMns ms win vss vss sg13_lv_nmos w=20u l=0.13u ng=4      ; NMOS, so a solver that starts from every node at 0 V finds the stage off
XMfp1 dc dc vdd vdd sg13_lv_pmos w=60u l=1u ng=8        ; at XMdp's density, so dc sits at y and both NMOS copies see the same drain voltage
XMfp2 z dc vdd vdd sg13_lv_pmos w=60u l=1u ng=8

* SECOND RANGE: THREE MORE OUTPUT UNITS
XMfp3 z3 dc vdd vdd sg13_lv_pmos w=180u l=1u ng=24
XMfr1 z rngb z3 vdd sg13_lv_pmos w=4u l=0.13u
XMfn5 z5 db ms vss sg13_lv_nmos w=24u l=4u ng=3
XMfr2 z rng z5 vss sg13_lv_nmos w=2u l=0.13u
XMz3 z3 rng vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMz5 z5 rngb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OFF STATE OF THE FAST STAGE
* Every inner node is held while the window is closed, so that none is left to leakage.
XMft ft winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsa sa winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsb sb winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMoc dc win vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMoa da winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMob db winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMzd z winb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; z low, so XMsz's gate sits 0.3 V or more above both its ends
XMsz y winb z vdd sg13_lv_pmos w=1u l=0.13u
.ends mahlok_ambient_window
