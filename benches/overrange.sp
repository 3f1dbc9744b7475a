Mahlok ambient current falling from beyond the servo's maximum back into its range
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0 amb=1 iamb=40u iover=80u

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE AND AMBIENT SERVO
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k
Vamb amb_src 0 pwl(0 0 1u 0 1.001u {amb*vdd})
Ramb amb_src amb 1k

* STEP LIMIT THROUGH THE ACQUISITION WINDOW
* The window closes about 1 us after amb rises. In the acquire bench, whose step limit is 5 us as
* here, a step across that edge stopped ngspice ("timestep too small") in 7 of 40 mismatch samples
* at slow_cold; a breakpoint every 5 ns for 3 us after the edge keeps the steps short there. brk
* drives nothing else.
Vbrk brk 0 pulse(0 1 1u 5n 5n 5n 20n 150)
Rbrk brk 0 1meg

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

* PHOTODIODE, DARK; AMBIENT FROM IOVER TO IAMB AT 10 MS
* amb rises at 1 us with the ambient beyond the servo's maximum, and the integrator has 10 ms to run
* into its limit, so the run starts from the operating point with amb low: with an earlier version
* of the acquisition window, Newton found no operating point with amb high and the servo at its
* limit, and ngspice's transient fallback stopped.
Ipd inn inp dc 0
Iamb inn inp pwl(0 {iover} 10m {iover} 10.00001m {iamb})
Cpd inp inn 1p
Rpd inp inn 10meg

.control
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn

* The slow integrator alone brings the servo back from its limit, so the run lasts milliseconds.
op
tran 1n 18m 0 5u
wrdata overrange.txt v(outp) v(outn)
let last = length(time)-1
let final_p = v(outp)[last]
let final_n = v(outn)[last]
let off = (abs(v(outp)-final_p) gt 10m) + (abs(v(outn)-final_n) gt 10m)
let late = (off gt 0)*(time gt 10.00001m)
let recover = (vecmax(time*late)-10.00001m)*1e6
echo "recover_us = $&recover"
.endc
.end
