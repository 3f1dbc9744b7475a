Mahlok range change with the photodiode lit, low to high and back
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

* RANGE: FROM RNG, TO THE OTHER AT 1 US, BACK AT 3 US, 1 NS EDGES
Vrng rng_src 0 pwl(0 {rng*vdd} 1u {rng*vdd} 1.001u {(1-rng)*vdd} 3u {(1-rng)*vdd} 3.001u {rng*vdd})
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

* PHOTODIODE, 10 UA DC
Ipd inn inp dc 10u
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn rng

* FINAL VALUES: THE OPERATING POINT IN EACH RANGE
op
let low_p = v(outp)
let low_n = v(outn)
let low_mv = (low_p-low_n)*1000
echo "out_main_range_mv = $&low_mv"
set low_p = $&low_p
set low_n = $&low_n
alterparam rng=1
reset
op
let high_p = v(outp)
let high_n = v(outn)
let high_mv = (high_p-high_n)*1000
echo "out_second_range_mv = $&high_mv"
set high_p = $&high_p
set high_n = $&high_n

alterparam rng=0
reset
tran 0.5n 5u 0 0.5n
wrdata range.txt v(outp) v(outn) v(rng)
let off_high = (abs(v(outp)-$high_p) gt 5m) + (abs(v(outn)-$high_n) gt 5m)
let off_low = (abs(v(outp)-$low_p) gt 5m) + (abs(v(outn)-$low_n) gt 5m)
let up_window = (time ge 1u) * (time lt 3u)
let down_window = time ge 3u
let up_off = (off_high gt 0) * up_window
let down_off = (off_low gt 0) * down_window
let settle_up = (vecmax(time*up_off)-1u)*1e9
let settle_down = (vecmax(time*down_off)-3u)*1e9
let last = length(time)-1
if down_off[last]
  echo "# outputs not within 5 mV of the operating point in the main range at the end of the window"
end
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
let settle = max(settle_up, settle_down)
echo "settle_ns = $&settle"
.endc
.end
