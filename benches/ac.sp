Mahlok differential transimpedance bandwidth
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* TRIM CODE 0
Vtrim tsrc 0 0
Rt0 tsrc t0 1k
Rt1 tsrc t1 1k
Rt2 tsrc t2 1k
Rt3 tsrc t3 1k
Rt4 tsrc t4 1k
Rt5 tsrc t5 1k

Xdut inp inn outp outn ibias en rng t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE
Ipd inn inp dc 0 ac 1
Cpd inp inn 1p
Rpd inp inn 10meg

.control
set wr_singlescale
set wr_vecnames
save outp outn
ac dec 100 10k 1g
let zt = abs(v(outp)-v(outn))
wrdata ac_zt.txt zt
meas ac zt_low find zt at=10k
let zt_corner = zt_low/sqrt(2)
meas ac f3db when zt=zt_corner fall=1
meas ac zt_peak max zt
let peaking = db(zt_peak/zt_low)
let bw = f3db/1e6
echo "peaking_db = $&peaking"
echo "bw_mhz = $&bw"
.endc
.end
