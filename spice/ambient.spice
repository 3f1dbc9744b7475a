* Ambient-light servo with its acquisition window
* A weak-inversion integrator (y, Ci, second stage to vc) sets two degenerated transconductors that
* sink the ambient current from inp and source it into inn. For about 1 us after amb or en rises, a
* window joins a fast stage to y and a branch to the second stage, so the servo acquires within the
* window instead of slewing vc at the integrator's 0.2 V per ms.
.subckt mahlok_ambient outp outn inp inn amb en rng pb vdd vss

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
* divider empties 2 pF to the inverter's threshold. The window closes with dly at vss; with act high
* nothing pulls dly up, so the window's only DC state is closed. The kit's rhigh and rppd models
* stopped ngspice while such a delay ramped, so the delay uses no resistor.
XMdc dly d1 dcs vss sg13_lv_nmos w=8u l=4u              ; eight units of the divider's 1/4 um mirror, about 0.6 uA
XMdf dcs act vss vss sg13_lv_nmos w=1u l=0.13u
XCd dly vss cap_cmim w=36.5u l=36.5u                    ; 2 pF
XMdd dly act vdd vdd sg13_lv_pmos w=1u l=0.13u          ; refills the delay while act is low, so a short sleep still gets a full window
XMdi dlyb dly vdd vdd sg13_lv_pmos w=0.3u l=1u
XMdn dlyb dly vss vss sg13_lv_nmos w=0.3u l=1u
XMdk dly dlyb vss vss sg13_lv_nmos w=0.3u l=4u          ; weak regeneration: a slow crossing of the inverters stopped ngspice's transient at the window's close; pulls only towards the closed state
XMdj dlyd dlyb vdd vdd sg13_lv_pmos w=0.3u l=1u
XMdm dlyd dlyb vss vss sg13_lv_nmos w=0.3u l=1u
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
XM1 nd outp tail vss sg13_lv_nmos w=2u l=16u              ; weak inversion, gm about 40 nS at 1.5 nA; 32 um2 for the offset
XM2 y outn tail vss sg13_lv_nmos w=2u l=16u
XM3 nd nd vdd vdd sg13_lv_pmos w=1u l=16u               ; 16 um2 for the offset; PMOS off current is tens of pA at fast and hot
XM4 y nd vdd vdd sg13_lv_pmos w=1u l=16u
XMdp vc y vdd vdd sg13_lv_pmos w=60u l=1u ng=8          ; wide, so y stays near nd at 9 uA
XMl vc pr sl vss sg13_lv_nmos w=4u l=1u ng=2           ; about 9 uA; vc's noise reaches the inputs through Gx, so the second stage runs at this current
XCi1 y vc cap_cmim w=48u l=48u                          ; four units, 14 pF
XCi2 y vc cap_cmim w=48u l=48u
XCi3 y vc cap_cmim w=48u l=48u
XCi4 y vc cap_cmim w=48u l=48u
XCf vc vdd cap_cmim w=57.7u l=57.7u                     ; 5 pF, filters vc's noise above the servo's band

* WINDOW BRANCH OF THE SECOND STAGE
* A copy of the second stage at the densities of XMdp and XMl conducts whenever act is high, so y
* keeps its voltage across the window's edges. While the window is open its output joins vc, which
* raises the stage to about 40 uA and moves the Miller zero from about 3 MHz to above 10 MHz.
* Otherwise its output rests where the copy balances, within tens of mV of vc, so the switch's
* edge couples little charge into y through the copy's drain.
XMbp bx y vdd vdd sg13_lv_pmos w=210u l=1u ng=28        ; 3.5 times XMdp, about 31 uA
XMbn bx pr sl vss sg13_lv_nmos w=14u l=1u ng=7          ; 3.5 times XMl
XMlf sl act vss vss sg13_lv_nmos w=10u l=0.13u ng=2    ; carries both halves, 40 uA whenever act is high, so its drop never steps; cuts their leakage in power-down
XMbv bx win vc vss sg13_lv_nmos w=10u l=0.13u ng=2

* TRANSCONDUCTORS
* Bodies on vdd: with the header held low, a body on its own source would forward-bias the drain
* that XMpw holds at VDD.
XMhd hdr actb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   ; shared header, equal drop on both sides
XRg1 hdr sg1 vss rppd w=2u l=20.7u                      ; 2.7 kOhm, 0.15 V at 55 uA
XMg1 dg1 vc sg1 vdd sg13_lv_pmos w=80u l=2u ng=8
XRg2 hdr sg2 vss rppd w=2u l=20.7u
XMg2 dsr vc sg2 vdd sg13_lv_pmos w=80u l=2u ng=8

* SWING LIMIT: VC NEVER BELOW A REPLICA AT A SIXTEENTH OF THE MAXIMUM
XRr hdr sr vss rppd w=0.5u l=82.8u                      ; 16 times Rg
XMr rg rg sr vdd sg13_lv_pmos w=5u l=2u                 ; a sixteenth of Mg
XMri pr pb hdr hdr sg13_lv_pmos w=2.2u l=0.5u           ; about 5 uA, a maximum of 55 to 60 uA at the slow corners
XMrd pr pr vss vss sg13_lv_nmos w=2u l=1u
XMrs rg pr vss vss sg13_lv_nmos w=2u l=1u
XMgi gc pb hdr hdr sg13_lv_pmos w=0.3u l=0.5u           ; about 0.8 uA, the clamp's own current
XMgn gc gc rg vss sg13_lv_nmos w=1u l=1u
XMcl vdd gc vc vss sg13_lv_nmos w=11u l=1u              ; at XMgn's density while it carries XMl's current
XMcw vdd gw vc vss sg13_lv_nmos w=38u l=1u              ; the branch's share, gated on with it
XMgp gw winb gc vdd sg13_lv_pmos w=0.5u l=0.13u
XMgz gw winb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OFF STATE
* Every inner node is held while act is low. vc at VDD keeps the transconductors off, and y is
* parked on it so that the second stage starts the window near its own bias.
XMvu vc act vdd vdd sg13_lv_pmos w=0.3u l=1u
XMpk y act vc vdd sg13_lv_pmos w=0.3u l=0.13u           ; narrow, for its junction leakage on y
XMbu bx act vdd vdd sg13_lv_pmos w=0.3u l=1u
XMnu nd act vdd vdd sg13_lv_pmos w=0.3u l=1u           ; nd carries no current once the outputs part, so it is held too; its drain matches XMpk's on y
XMhz hdr actb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpz pr actb vss vss sg13_lv_nmos w=0.3u l=1u
XMrz rg actb vss vss sg13_lv_nmos w=0.3u l=1u
XMcz gc actb vss vss sg13_lv_nmos w=0.3u l=1u
XMgm ndd actb vss vss sg13_lv_nmos w=0.3u l=1u

* SINK AT INP
* Cascodes on both sides, gated from the mirror's own gate, hold the diode and the sink at the
* same drain voltage down to the leakage floor, so they track in or out of saturation alike.
XMcd dg1 dg1 ndd vss sg13_lv_nmos w=180u l=1u ng=18     ; twelve times the mirror's W/L, so the diode keeps some drain voltage near the floor
XMnd ndd dg1 sn1 vss sg13_lv_nmos w=30u l=2u ng=4       ; W/L 15, a compromise of headroom at slow_hot and floor at fast_hot
XRn1 sn1 vss vss rppd w=2u l=19.1u                      ; 2.5 kOhm
XMsk dsk dg1 sn2 vss sg13_lv_nmos w=30u l=2u ng=4
XRn2 sn2 vss vss rppd w=2u l=19.1u
XMss inp dg1 dsk vss sg13_lv_nmos w=180u l=1u ng=18      ; cascode and switch: dg1 is pulled to vss while off
XMpu dsk pub vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pulls only while en is high; at VDD in power-down it would leak into inp
XMgd dg1 actb vss vss sg13_lv_nmos w=0.3u l=1u

* SOURCE AT INN
XMsw inn act dsr vss sg13_lv_nmos w=5u l=0.13u          ; NMOS, because a PMOS at 0.36 V would not turn on at slow_cold
XMpw dsr pub vdd vdd sg13_lv_pmos w=1u l=0.13u          ; with dsr at VDD the switch's gate is 0.36 V or more below inn; off in power-down, as XMpu

* FAST STAGE, ON FOR THE WINDOW
* A PMOS pair with source degeneration into mirrors, so about 100 uS in the main range and four
* times that in the second (rng adds three output units): the window's loop crosses near 2 MHz in
* both ranges. Its output reaches y through XMsz, a narrow PMOS, because every micron of drain
* on y leaks about 0.15 nA at 125 C.
XMfs ft winb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMfa sa pb ft ft sg13_lv_pmos w=3.2u l=0.5u             ; 10 uA, 0.4 pb units; 20 uA into 14 pF slews vc at 1.4 V/us
XMfb sb pb ft ft sg13_lv_pmos w=3.2u l=0.5u
XRf sa sb vss rppd w=1u l=47u                           ; 12.8 kOhm between the sources, no drop at balance
XMpa da outn sa vdd sg13_lv_pmos w=40u l=0.5u ng=8      ; wells on vdd: on their own sources, held at vss while the window is closed, Newton missed many operating points with amb high
XMpb db outp sb vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMfn1 da da vss vss sg13_lv_nmos w=8u l=4u
XMfn2 dc da vss vss sg13_lv_nmos w=8u l=4u
XMfn3 db db vss vss sg13_lv_nmos w=8u l=4u
XMfn4 z db vss vss sg13_lv_nmos w=8u l=4u
XMfp1 dc dc vdd vdd sg13_lv_pmos w=60u l=1u ng=8        ; at XMdp's density, so dc sits at y and both NMOS copies see the same drain voltage
XMfp2 z dc vdd vdd sg13_lv_pmos w=60u l=1u ng=8

* SECOND RANGE: THREE MORE OUTPUT UNITS
XMfp3 z3 dc vdd vdd sg13_lv_pmos w=180u l=1u ng=24
XMfr1 z rngb z3 vdd sg13_lv_pmos w=4u l=0.13u
XMfn5 z5 db vss vss sg13_lv_nmos w=24u l=4u ng=3
XMfr2 z rng z5 vss sg13_lv_nmos w=2u l=0.13u
XMz3 z3 rng vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMz5 z5 rngb vss vss sg13_lv_nmos w=0.3u l=0.13u

* OFF STATE OF THE FAST STAGE
XMft ft winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsa sa winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsb sb winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMoc dc win vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMoa da winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMob db winb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMzd z winb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; z low, so XMsz's gate sits 0.3 V or more above both its ends

* SWITCH INTO Y, GATED BY COUPLING
* A gate that logic drives can sit low while ngspice steps gmin or the sources, and the switch then
* joins the fast stage to y: the operating points with amb high failed Newton about four times as
* often. So no logic gate reaches gs or gp at DC. gs is held at VDD by XMsr, whose gate gp rests at
* vss; the window's edges move both through capacitors, gp up to turn XMsr off and gs down to turn
* XMsz on, and back when the window closes.
XMsz y gs z vdd sg13_lv_pmos w=1u l=0.13u
XCg winb gs cap_cmim w=25.8u l=25.8u                    ; 1 pF, twenty times gs's other capacitance: the edge takes gs to within 50 mV of vss
XMsr gs gp vdd vdd sg13_lv_pmos w=0.3u l=1u             ; strong enough to hold gs at VDD while the window is closed
XCp win gp cap_cmim w=14u l=14u                         ; 0.3 pF, takes gp to about VDD, so XMsr stays off for the window
XMsp gp d1 vss vss sg13_lv_nmos w=0.3u l=40u            ; about 2 nA from the divider's first mirror: rests gp at vss against XMsr's gate leakage
XMsq gp actb vss vss sg13_lv_nmos w=0.3u l=1u           ; holds gp at vss in power-down, where the divider is off
.ends mahlok_ambient
