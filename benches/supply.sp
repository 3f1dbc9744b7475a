Mahlok supply current, enabled and in power-down
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0 amb=0 iamb=0

* SUPPLY AND REFERENCE; IBIAS COMES FROM ITS OWN SUPPLY AND STOPS AT 7 US
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias pwl(0 10u 7u 10u 7.01u 0)

* ENABLE FALLS AT 3 US
Ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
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

* PHOTODIODE, DARK
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

save vdd#branch
tran 5n 10u
let idd = -i(vdd)

* ENABLED
meas tran idd_on avg idd from=2u to=3u
let idd_ma = idd_on*1000
echo "idd_ma = $&idd_ma"

* POWER-DOWN, IBIAS ON AND OFF
meas tran sleep_ib avg idd from=6u to=7u
meas tran sleep_noib avg idd from=9u to=10u
let sleep_ib_ua = sleep_ib*1e6
let sleep_noib_ua = sleep_noib*1e6
let sleep = max(sleep_ib_ua, sleep_noib_ua)
echo "sleep_ibias_on_ua = $&sleep_ib_ua"
echo "sleep_ibias_off_ua = $&sleep_noib_ua"
echo "sleep_ua = $&sleep"
.endc
.end
