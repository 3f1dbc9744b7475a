* Ambient-light servo
.subckt mahlok_ambient outp outn inp inn amb en pb vdd vss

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
XM1 nd outp tail vss sg13_lv_nmos w=2u l=16u            ; weak inversion, gm about 40 nS at 1.5 nA; 32 um2 for the offset
XM2 y outn tail vss sg13_lv_nmos w=2u l=16u
XM3 nd nd vdd vdd sg13_lv_pmos w=1u l=16u               ; 16 um2 for the offset; PMOS off current is tens of pA at fast and hot
XM4 y nd vdd vdd sg13_lv_pmos w=1u l=16u
XMdp vc y vdd vdd sg13_lv_pmos w=60u l=1u ng=8          ; wide, so y stays near nd at 9 uA
XMl vc pr sl vss sg13_lv_nmos w=4u l=1u               ; about 9 uA; vc's noise reaches the inputs through Gx, so the second stage runs at this current
XMlf sl act vss vss sg13_lv_nmos w=10u l=0.13u ng=2    ; cuts XMl's leakage from vc in power-down
XCi1 y vc cap_cmim w=48u l=48u                          ; four units, 14 pF
XCi2 y vc cap_cmim w=48u l=48u
XCi3 y vc cap_cmim w=48u l=48u
XCi4 y vc cap_cmim w=48u l=48u
XCf vc vdd cap_cmim w=57.7u l=57.7u                     ; 5 pF, filters vc's noise above the servo's band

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

* OFF STATE
* Every inner node is held while act is low. vc at VDD keeps the transconductors off, and y is
* parked on it, so that the second stage rests as a diode near its own bias.
XMvu vc act vdd vdd sg13_lv_pmos w=0.3u l=1u
XMpk y act vc vdd sg13_lv_pmos w=0.3u l=0.13u           ; narrow, for its junction leakage on y
XMnu nd act vdd vdd sg13_lv_pmos w=0.3u l=1u            ; nd carries no current once the outputs part; its drain matches XMpk's on y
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
.ends mahlok_ambient
