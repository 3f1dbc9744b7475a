Mahlok pulse response to a 20 uA photodiode pulse
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* TRIM CODE 0
Vtrim tsrc 0 0
Rt0 tsrc t0 1k
Rt1 tsrc t1 1k
Rt2 tsrc t2 1k
Rt3 tsrc t3 1k
Rt4 tsrc t4 1k
Rt5 tsrc t5 1k

Xdut inp inn outp outn ibias en t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE, 1 us PULSE INTO INP
Ipd inn inp pwl(0 0 500n 0 501n 20u 1501n 20u 1502n 0)
Cpd inp inn 1p
Rpd inp inn 10meg

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.5n 2u
wrdata pulse.txt v(outp) v(outn)
let vd = v(outp)-v(outn)
meas tran vd_dark avg vd from=300n to=490n
meas tran vd_lit avg vd from=1300n to=1490n
let zt = (vd_lit-vd_dark)/20u/1000
echo "zt_kohm = $&zt"
.endc
.end
