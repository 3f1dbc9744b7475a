Mahlok ambient servo: sink against source over the ambient current, and leakage with amb low
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.param amb=1 iamb=0 rng=0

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
Rtrim tsrc t0 1k

* THE PRODUCT TOP, SERVO PINS METERED
Xbias ibias en enb nb pb vcmref vb2 vdd 0 mahlok_bias
Xdac t0 t0 t0 t0 t0 t0 inp inn pb vdd 0 mahlok_trimdac
Xcore inp inn inp inn outp outn cm cm vb2 pb nb vcmref enb rng vdd 0 mahlok_core
Xamb outp outn inp_amb inn_amb amb en rng pb vdd 0 mahlok_ambient
Vsink inp inp_amb 0
Vsource inn_amb inn 0
Clp outp 0 0.5p
Cln outn 0 0.5p

* WIRE LOADS BETWEEN THE CELLS
XCpb pb 0 cparasitic c=30f
XCnb nb 0 cparasitic c=20f
XCvr vcmref 0 cparasitic c=20f
XCvb vb2 0 cparasitic c=15f
XCen enb 0 cparasitic c=20f
XCip inp 0 cparasitic c=5f
XCin inn 0 cparasitic c=5f
XCap outp 0 cparasitic c=5f
XCan outn 0 cparasitic c=5f
XCsp inp 0 cparasitic c=3f
XCsn inn 0 cparasitic c=3f
XCpa pb 0 cparasitic c=10f
XCam amb 0 cparasitic c=10f
XCea en 0 cparasitic c=10f

* PHOTODIODE, DARK, AND THE AMBIENT
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn vsink#branch vsource#branch

* SERVO ON, AMBIENT SWEPT
alterparam amb=1
reset
dc iamb 0 60u 0.5u
let ambient = "i-sweep"
let residual = v(outp)-v(outn)
let sink = i(vsink)
let source = i(vsource)
wrdata ambient.txt residual sink source

* The servo follows the ambient while the residual stays within 10 mV; the first point beyond
* that ends the match, the dark end aside, where the servo can't cancel an offset of the other sign. Below 10 uA the sink's off current at fast and hot, about 0.5 uA, is a
* large part of the sink, so those points give an absolute figure instead.
let following = abs(residual) le 10m
let beyond = ambient+following+(ambient lt 1u)
let lost = vecmin(beyond)
let last = length(ambient)-1
let maximum = vecmax(sink)*1e6
if following[last]
  echo "# the servo still follows the ambient at 60 uA, so its maximum lies beyond the sweep"
  let maximum = 60
end
echo "max_ua = $&maximum"

let counted = (ambient ge 10u)*(ambient lt lost)
let mismatch = counted*abs(sink-source)/(sink+1-counted)*100
if vecmax(counted) gt 0
  let match = vecmax(mismatch)
  echo "match_pct = $&match"
else
  echo "# the servo follows the ambient at no point from 10 uA, so there is no match figure"
end
let low = (ambient lt 10u)*(ambient lt lost)
let floor = vecmax(low*abs(sink-source))*1e6
echo "match_floor_ua = $&floor"

meas dc residual_at_40 find residual at=40u
let residual_mv = residual_at_40*1000
echo "residual_at_40_mv = $&residual_mv"

* SERVO OFF, DARK
alterparam amb=0
alterparam iamb=0
reset
op
let leak = max(abs(i(vsink)), abs(i(vsource)))*1e9
echo "leak_na = $&leak"
.endc
.end
