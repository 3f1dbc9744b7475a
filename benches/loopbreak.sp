Mahlok common-mode loop broken at the input-pair gates
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.param rng=0 amb=0 iamb=0

* SUPPLY, REFERENCE, ENABLE, TRIM CODE 0
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Iib2 ibsup ibias2 10u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim tsrc 0 0
Rtrim tsrc t0 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* AMBIENT SERVO
Vamb amb_src 0 {amb*vdd}
Ramb amb_src amb 1k

* TEST VOLTAGE ON BOTH GATES OF BOTH COPIES
Vt vt 0 0

* FITTED: THE CORE AS IN THE PRODUCT
Xbias ibias en enb nb pb vcmref vb2 vdd 0 mahlok_bias
Xdac t0 t0 t0 t0 t0 t0 sp sn pb vdd 0 mahlok_trimdac
Xcore vt vt sp sn outp outn cm cm vb2 pb nb vcmref enb rng vdd 0 mahlok_core
Cpd sp sn 1p
Rpd sp sn 10meg
Iamb sn sp dc {iamb}
Clp outp 0 0.5p
Cln outn 0 0.5p

* FITTED SERVO, ITS SINK AND SOURCE METERED
Xamb outp outn sp_amb sn_amb amb en rng pb vdd 0 mahlok_ambient
Vsink sp sp_amb 0
Vsource sn_amb sn 0
XCap outp 0 cparasitic c=5f
XCan outn 0 cparasitic c=5f
XCsp sp 0 cparasitic c=3f
XCsn sn 0 cparasitic c=3f
XCpa pb 0 cparasitic c=10f
XCam amb 0 cparasitic c=10f
XCea en 0 cparasitic c=10f

* BARE: CORE VB2 PIN AT VDD, A DUMMY PAIR KEEPS THE BIAS VB2 LOAD
Xbias2 ibias2 en enb2 nb2 pb2 vcmref2 vb2x vdd 0 mahlok_bias
Xdac2 t0 t0 t0 t0 t0 t0 sp2 sn2 pb2 vdd 0 mahlok_trimdac
Xcore2 vt vt sp2 sn2 outp2 outn2 cm2 cm2 vdd pb2 nb2 vcmref2 enb2 rng vdd 0 mahlok_core
Xdummy vdd vdd vdd vb2x mahlok_antilock
Cpd2 sp2 sn2 1p
Rpd2 sp2 sn2 10meg
Iamb2 sn2 sp2 dc {iamb}
Clp2 outp2 0 0.5p
Cln2 outn2 0 0.5p

* BARE SERVO
Xamb2 outp2 outn2 sp2 sn2 amb en rng pb2 vdd 0 mahlok_ambient
XCap2 outp2 0 cparasitic c=5f
XCan2 outn2 0 cparasitic c=5f
XCsp2 sp2 0 cparasitic c=3f
XCsn2 sn2 0 cparasitic c=3f
XCpa2 pb2 0 cparasitic c=10f
XCam2 amb 0 cparasitic c=10f
XCea2 en 0 cparasitic c=10f

* SERVO ON OR OFF, FOR THE CONTROL SECTION
Vambon ambon 0 {amb}

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
* Only with amb high: a dark run's fallback settles within ngspice's own 10 us, and a sweep point
* that falls back costs 10 us of transient instead of 30 ms.
let servo = @vambon[dc]
if servo gt 0.5
  optran 1 1 1 1u 30m 0
end

save vdd sp sn sp2 sn2 vcmref vcmref2 vb2 vt amb_src vsink#branch vsource#branch
op
let supply = v(vdd)
let vcm_ref = v(vcmref)
let vcm_ref_bare = v(vcmref2)
let vcm_mv = vcm_ref*1000
let vcm_bare_mv = vcm_ref_bare*1000
echo "vcmref_mv = $&vcm_mv"
echo "vcmref_bare_mv = $&vcm_bare_mv"
let vcm_shift_mv = abs(vcm_mv-vcm_bare_mv)
echo "vcmref_shift_mv = $&vcm_shift_mv"
let vb2_over_mv = (v(vb2)-v(vcmref))*1000
echo "vb2_over_vcmref_mv = $&vb2_over_mv"
set supply = $&supply
set vcm_ref = $&vcm_ref
let ambon = v(amb_src) gt 0.5*v(vdd)
set ambon = $&ambon

* UP, THEN DOWN FROM VDD
dc vt 0 $supply 5m
let vf = (v(sp)+v(sn))/2
let vf_bare = (v(sp2)+v(sn2))/2
wrdata fitted_up.txt vf
wrdata bare_up.txt vf_bare
if $ambon
  let gap = vf-v(vt)
  let split = abs(i(vsink)-i(vsource))*1e6
  meas dc servo_split_ua find split when gap=0
end

dc vt $supply 0 -5m
let vf = (v(sp)+v(sn))/2
let vf_bare = (v(sp2)+v(sn2))/2
wrdata fitted_down.txt vf
wrdata bare_down.txt vf_bare
.endc
.end
