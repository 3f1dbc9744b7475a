Mahlok acquisition of the ambient current when amb rises, and release when it falls
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param rng=0 amb=1 iamb=40u

* The acquisition window acquires within about 0.4 us of the edge. The step left when the window
* closes, a few mV, then settles with the integrator's time constant of at most 0.35 ms (1.4 ms in
* the second range), so amb stays high for 3 ms, 7 ms in the second range, five time constants or
* more, and the final value read is the settled one.
.param thigh={3m+rng*4m}
.param tfall={1u+thigh}
.param tstop={tfall+20u}

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* AMB RISES AT 1 US AND FALLS AT TFALL, 1 NS EDGES
Vamb amb_src 0 pwl(0 0 1u 0 1.001u {amb*vdd} {tfall} {amb*vdd} {tfall+1n} 0)
Ramb amb_src amb 1k

* STEP LIMIT THROUGH THE ACQUISITION WINDOW
* The window closes about 1 us after amb rises. With the run's 5 us step limit, a step across that
* edge stopped ngspice ("timestep too small") in 7 of 40 mismatch samples at slow_cold; a breakpoint
* every 5 ns for 3 us after the edge keeps the steps short there. brk drives nothing else.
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

* PHOTODIODE, DARK, ON THE AMBIENT CURRENT
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

* TIMES FOR THE CONTROL SECTION
Vtfall tfall_v 0 {tfall}
Vtstop tstop_v 0 {tstop}

.control
optran 1 1 1 1u 30m 0

set wr_singlescale
set wr_vecnames
save outp outn tfall_v tstop_v

* The 5 us step limit keeps at least two hundred points a millisecond, and the edges get fine steps
* from the breakpoints.
op
let tfall_op = v(tfall_v)
let tstop_op = v(tstop_v)
set tfall = $&tfall_op
set tstop = $&tstop_op
tran 1n $tstop 0 5u
wrdata acquire.txt v(outp) v(outn)

* FINAL VALUES: THE LAST POINT WITH AMB HIGH, AND THE END OF THE RUN
let tf = $tfall
let high = time lt tf
let last_high = length(time) - 1
while high[last_high] eq 0
  let last_high = last_high - 1
end
let last = length(time) - 1
let high_p = v(outp)[last_high]
let high_n = v(outn)[last_high]
let low_p = v(outp)[last]
let low_n = v(outn)[last]
echo "final_outp_v = $&high_p"
echo "final_outn_v = $&high_n"

* ACQUISITION: AFTER AMB RISES
let off = (abs(v(outp)-high_p) gt 10m) + (abs(v(outn)-high_n) gt 10m)
let late = (off gt 0)*(time gt 1.001u)*high
let acquire = (vecmax(time*late)-1.001u)*1e9
echo "acquire_ns = $&acquire"

* RELEASE: AFTER AMB FALLS
let off_low = (abs(v(outp)-low_p) gt 10m) + (abs(v(outn)-low_n) gt 10m)
let late_low = (off_low gt 0)*(time gt tf+1n)
let release = (vecmax(time*late_low)-tf-1n)*1e9
echo "release_ns = $&release"

.endc
.end
