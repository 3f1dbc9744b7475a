* Feedback network, Rf in parallel with Cf on each side, Rl switched in by rng
.subckt mahlok_feedback outp outn sp sn rng vss
XRfp outp sn vss rppd w=2u l=38.3u                      ; 5 kOhm
XRfn outn sp vss rppd w=2u l=38.3u
XCfp sn outp cap_cmim w=31.6u l=31.6u                   ; 1.5 pF, zero below the loop crossover
XCfn sp outn cap_cmim w=31.6u l=31.6u

* SECOND RANGE
* The switch sits at the output end of Rl, so its junctions load the output and not the summing node.
XRlp lp sn vss rppd w=2u l=12.7u                        ; 1.65 kOhm, Rf's width so both drift alike; with Ron, Rf || Rl is 1.25 kOhm
XRln ln sp vss rppd w=2u l=12.7u
XMgp outp rng lp vss sg13_lv_nmos w=160u l=0.13u ng=16 ; 56 Ohm at 0.46 V, 1.08 V, slow and cold; 16 Ohm at tt
XMgn outn rng ln vss sg13_lv_nmos w=160u l=0.13u ng=16
.ends mahlok_feedback
