* Mahlok core: OTA, feedback, CMFB and anti-lockup, loop pins kept apart
.subckt mahlok_core gp gn sp sn outp outn cmo cmg vb2 pb nb vcmref enb rng vdd vss
Xota gp gn o1p o1n tail outp outn cmg nb pb enb vdd vss mahlok_ota
Xfb outp outn sp sn rng vss mahlok_feedback
Xcmfb outp outn vcmref cmo pb nb vdd vss mahlok_cmfb
Xal tail o1p o1n vb2 mahlok_antilock
.ends mahlok_core
