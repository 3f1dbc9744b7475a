Mahlok input-referred noise, 1 kHz to 10 MHz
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

* TRIM AT FULL SCALE, THE NOISIEST CODE
Vmag tmag 0 {vdd}
Vsign tsgn 0 0
Rt0 tmag t0 1k
Rt1 tmag t1 1k
Rt2 tmag t2 1k
Rt3 tmag t3 1k
Rt4 tmag t4 1k
Rt5 tsgn t5 1k

Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE; ITS 10 MOHM IS PART OF THE SOURCE AND NOISES TOO
Ipd inn inp dc 0 ac 1
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
noise v(outp,outn) ipd dec 50 1k 10meg
wrdata noise_spectrum.txt noise1.inoise_spectrum
setplot noise2
let in_na = inoise_total*1e9
let out_uv = onoise_total*1e6
echo "out_rms_uv = $&out_uv"
echo "in_rms_na = $&in_na"
.endc
.end
