Mahlok acquisition of the ambient current after amb rises
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0 amb=1 iamb=40u enop=0

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* AMB RISES AT 100 US WITH A 1 NS EDGE; ENOP HOLDS IT HIGH FOR THE FINAL OPERATING POINT
Vamb amb_src 0 pwl(0 {enop*amb*vdd} 100u {enop*amb*vdd} 100.001u {amb*vdd})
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

* PHOTODIODE, DARK, ON THE AMBIENT CURRENT
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn

* FINAL VALUES: THE OPERATING POINT WITH AMB HIGH
alterparam enop=1
reset
op
let final_p = v(outp)
let final_n = v(outn)
set final_p = $&final_p
set final_n = $&final_n

* AMB LOW UNTIL 100 US, THEN THE SERVO ACQUIRES
alterparam enop=0
reset
tran 1u 10m 0 2u
wrdata acquire.txt v(outp) v(outn)
let off = (abs(v(outp)-$final_p) gt 10m) + (abs(v(outn)-$final_n) gt 10m)
let late = (off gt 0)*(time gt 100u)
let last = length(time)-1
if late[last]
  echo "# outputs not within 10 mV of the operating point with amb high at the end of the run"
end
let acquire = (vecmax(time*late)-100u)*1e9
echo "acquire_ns = $&acquire"
.endc
.end
