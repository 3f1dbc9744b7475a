Mahlok differential transimpedance bandwidth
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

* PHOTODIODE
Ipd inn inp dc 0 ac 1
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn amb_src vdd

* REFERENCE FREQUENCY, ABOVE THE SERVO'S HIGH-PASS WHEN AMB IS HIGH
op
let ambon = v(amb_src) gt 0.5*v(vdd)
set ambon = $&ambon
let fref = 10k+90k*ambon
set fref = $&fref

ac dec 100 10 1g
let zt = abs(v(outp)-v(outn))
wrdata ac_zt.txt zt
meas ac zt_low find zt at=$fref
let zt_corner = zt_low/sqrt(2)
meas ac f3db when zt=zt_corner fall=1
meas ac zt_peak max zt
let peaking = db(zt_peak/zt_low)
let bw = f3db/1e6
echo "peaking_db = $&peaking"
echo "bw_mhz = $&bw"
if $ambon
  meas ac fhp when zt=zt_corner rise=1
  echo "fhp_hz = $&fhp"
end
.endc
.end
