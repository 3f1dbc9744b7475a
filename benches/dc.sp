Mahlok DC transimpedance
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param tmag=0 tsgn=0 rng=0 amb=0 iamb=0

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
Vambon ambon 0 {amb}

* TRIM, MAGNITUDE BITS TOGETHER
Vmag tm 0 {vdd*tmag}
Vsign ts 0 {vdd*tsgn}
Rt0 tm t0 1k
Rt1 tm t1 1k
Rt2 tm t2 1k
Rt3 tm t3 1k
Rt4 tm t4 1k
Rt5 ts t5 1k

Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

save outp outn

* With amb high the servo removes the sweep's current as well, so the sweep's slope says nothing of
* the transimpedance, and the rows of the sign bit hold amb low: the deck then gives the residual
* alone. The sweep with amb high also cost ngspice a fallback transient operating point at nearly
* every point, minutes a run.
let servo = @vambon[dc]
if servo lt 0.5
  dc ipd -20u 20u 1u
  let vd = v(outp)-v(outn)
  let last = length(vd)-1
  let zt = (vd[last]-vd[0])/40u/1000
  echo "zt_kohm = $&zt"
end

* RESIDUAL, THEN THE ZERO CODES: MAGNITUDE 0 WITH THE SIGN BIT LOW, THEN HIGH
op
let zero_low = v(outp)-v(outn)
let residual = zero_low*1000
echo "residual_mv = $&residual"
if servo lt 0.5
  set zero_low = $&zero_low
  alterparam tsgn=1
  reset
  op
  let split = abs(v(outp)-v(outn)-$zero_low)*1000
  echo "trim_zero_split_mv = $&split"
end
.endc
.end
