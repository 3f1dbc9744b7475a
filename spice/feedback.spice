* Feedback network, Rf in parallel with Cf on each side
.subckt mahlok_feedback outp outn sp sn vss
XRfp outp sn vss rppd w=2u l=38.3u                      ; 5 kOhm
XRfn outn sp vss rppd w=2u l=38.3u
XCfp sn outp cap_cmim w=31.6u l=31.6u                   ; 1.5 pF, zero below the loop crossover
XCfn sp outn cap_cmim w=31.6u l=31.6u
.ends mahlok_feedback
