Mahlok pulse response to a full-scale photodiode pulse, 20 uA or 80 uA by range
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0 amb=0 iamb=0 ipk={20u*(1+3*rng)}

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* AMBIENT SERVO
Vamb amb_src 0 {amb*vdd}
Ramb amb_src amb 1k

* TRIM CODE 0
Vtrim tsrc 0 0
Rt0 tsrc t0 1k
Rt1 tsrc t1 1k
Rt2 tsrc t2 1k
Rt3 tsrc t3 1k
Rt4 tsrc t4 1k
Rt5 tsrc t5 1k

Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE, 1 us PULSE INTO INP
Ipd inn inp pwl(0 0 500n 0 501n {ipk} 1501n {ipk} 1502n 0)
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn @ipd[current]
tran 0.5n 2u
wrdata pulse.txt v(outp) v(outn)
let vd = v(outp)-v(outn)
meas tran vd_dark avg vd from=300n to=490n
meas tran vd_lit avg vd from=1300n to=1490n
let ipd = @ipd[current]
meas tran ipd_lit avg ipd from=1300n to=1490n
let zt = (vd_lit-vd_dark)/ipd_lit/1000
echo "zt_kohm = $&zt"
.endc
.end
