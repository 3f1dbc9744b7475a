Mahlok loop gains by Tian's method, differential and common-mode
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.param vdm=0 idm=0 vcm=0 icm=0 rng=0 amb=0 iamb=0

* SUPPLY, REFERENCE, ENABLE, TRIM CODE 0
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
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

* THE PRODUCT TOP WITH ITS THREE LOOP PIN PAIRS OPENED
Xbias ibias en enb nb pb vcmref vb2 vdd 0 mahlok_bias
Xdac t0 t0 t0 t0 t0 t0 sp sn pb vdd 0 mahlok_trimdac
Xcore gp gn sp sn outp outn cmo cmg vb2 pb nb vcmref enb rng vdd 0 mahlok_core
Cpd sp sn 1p
Rpd sp sn 10meg
Iamb sn sp dc {iamb}
Clp outp 0 0.5p
Cln outn 0 0.5p

* AMBIENT SERVO ON THE SUMMING NODES
Xamb outp outn sp sn amb en rng pb vdd 0 mahlok_ambient
XCap outp 0 cparasitic c=5f
XCan outn 0 cparasitic c=5f
XCsp sp 0 cparasitic c=3f
XCsn sn 0 cparasitic c=3f
XCpa pb 0 cparasitic c=10f
XCam amb 0 cparasitic c=10f
XCea en 0 cparasitic c=10f

* DIFFERENTIAL PROBES, ANTIPHASE AT BOTH GATE SPLITS
Vprobe_p gp sp dc 0 ac {vdm}
Iprobe_p 0 ip_p dc 0 ac {idm}
Vmeter_p ip_p gp 0
Vprobe_n gn sn dc 0 ac {-vdm}
Iprobe_n 0 ip_n dc 0 ac {-idm}
Vmeter_n ip_n gn 0

* COMMON-MODE PROBE AT THE CMFB SPLIT
Vprobe_cm cmg cmo dc 0 ac {vcm}
Iprobe_cm 0 ip_cm dc 0 ac {icm}
Vmeter_cm ip_cm cmg 0

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_vecnames
set wr_singlescale
save gp sp gn sn cmg cmo outp outn vprobe_p#branch vprobe_n#branch vmeter_p#branch vmeter_n#branch
save vprobe_cm#branch vmeter_cm#branch

op
let vcm_out = (v(outp)+v(outn))/2
echo "# output common mode $&vcm_out V"

alterparam vdm=1
reset
ac dec 40 1k 10g
wrdata stb_dm_v.txt v(gp) v(sp) v(gn) v(sn) i(vprobe_p) i(vprobe_n) i(vmeter_p) i(vmeter_n)

alterparam vdm=0
alterparam idm=1
reset
ac dec 40 1k 10g
wrdata stb_dm_i.txt v(gp) v(sp) v(gn) v(sn) i(vprobe_p) i(vprobe_n) i(vmeter_p) i(vmeter_n)

alterparam idm=0
alterparam vcm=1
reset
ac dec 40 1k 10g
wrdata stb_cm_v.txt v(cmg) v(cmo) i(vprobe_cm) i(vmeter_cm)

alterparam vcm=0
alterparam icm=1
reset
ac dec 40 1k 10g
wrdata stb_cm_i.txt v(cmg) v(cmo) i(vprobe_cm) i(vmeter_cm)
.endc
.end
