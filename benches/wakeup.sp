Mahlok wake-up from outputs preset to either rail
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.include ../spice/mahlok_core.spice
.include ../spice/mahlok.spice
.param vpre=1 enop=0 rng=0 amb=0 iamb=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u

* ENABLE RISES AT 20 NS WITH A 1 NS EDGE
* Leakage at fast and hot drains the preset by about 1 V/us, so the edge comes early.
Ven en_src 0 pwl(0 {enop*vdd} 20n {enop*vdd} 21n {vdd})
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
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

* PHOTODIODE, DARK
Ipd inn inp dc 0
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

* SETTLING BAND: 5 MV IN THE DARK, 10 MV WITH THE SERVO ON
Vtol tol 0 {5m+5m*amb}
Vambon ambon 0 {amb}

* RUN LENGTH AND STEP LIMIT
* With the servo on, the run lasts 100 us, past the restart of the integrator's tail tens of
* microseconds after the edge, with a 100 ns step limit; a breakpoint every 5 ns for the first
* 3 us keeps the steps short through the enable, the acquisition window and its close.
Vtstop tstop 0 {3.02u+amb*97u}
Vtmax tmax 0 {1n+amb*99n}
Vbrk brk 0 pulse(0 1 20n 5n 5n 5n 20n 150)
Rbrk brk 0 1meg

* PRESET: THE POWERED-DOWN FRONT END HOLDS THESE AS CHARGE UNTIL EN RISES
* Bench switches hold the four nodes at the preset through the power-down operating point and open
* 1 ps into the run. They stay open for the enabled reference: an .ic there seeds Newton with inputs
* and outputs at one voltage, the servo's integrator runs to a rail from it, and with amb high Newton
* found no operating point from there.
Vpre pre 0 {vpre*vdd}
Vhold hold 0 pwl(0 {1-enop} 1p 0)
Shp outp pre hold 0 preset_switch
Shn outn pre hold 0 preset_switch
Ship inp pre hold 0 preset_switch
Shin inn pre hold 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)

.control
* OPERATING POINT FALLBACK LONG ENOUGH FOR THE SERVO TO SETTLE
* Only with amb high: a dark run's fallback settles within ngspice's own 10 us.
let servo = @vambon[dc]
if servo gt 0.5
  optran 1 1 1 1u 30m 0
end

set wr_singlescale
set wr_vecnames
save vdd outp outn en xdut.vcmref xdut.pb

* REFERENCE: THE ENABLED OPERATING POINT
alterparam enop=1
reset
op
let ref_p = v(outp)
let ref_n = v(outn)
let ref_vcmref = v(xdut.vcmref)
let ref_pb = v(xdut.pb)
let ref_tol = v(tol)
let run_stop = v(tstop)
let run_max = v(tmax)
let ref_cm_error = abs((ref_p+ref_n)/2-ref_vcmref)*1000
echo "ref_cm_error_mv = $&ref_cm_error"
let supply = v(vdd)
set supply = $&supply
set ref_p = $&ref_p
set ref_n = $&ref_n
set ref_vcmref = $&ref_vcmref
set ref_pb = $&ref_pb
set tol = $&ref_tol
set run_stop = $&run_stop
set run_max = $&run_max

* PRESET HIGH, THEN LOW
alterparam enop=0
foreach preset 1 0
  alterparam vpre=$preset
  reset
  tran 0.5n $run_stop 0 $run_max
  wrdata wakeup_{$preset}.txt v(outp) v(outn) v(en)
  let edge = 20n
  let at_edge = time ge edge
  let idx = 0
  while at_edge[idx] eq 0
    let idx = idx+1
  end
  let held_p = v(outp)[idx]
  let held_n = v(outn)[idx]
  echo "preset_$preset: outputs $&held_p $&held_n V at the edge"
  let off_p = abs(v(outp)-$ref_p) gt $tol
  let off_n = abs(v(outn)-$ref_n) gt $tol
  let off_out = (off_p + off_n) gt 0
  let settle = (vecmax(time*off_out)-edge)*1e9
  let off_vcmref = abs(v(xdut.vcmref)-$ref_vcmref) gt 5m
  let vcmref_settle = (vecmax(time*off_vcmref)-edge)*1e9
  let off_pb = abs(v(xdut.pb)-$ref_pb) gt 5m
  let pb_settle = (vecmax(time*off_pb)-edge)*1e9
  let last = length(time)-1
  if off_out[last]
    echo "# preset_$preset: outputs not within the settling band of the enabled operating point at the end of the window"
  end
  if $preset eq 1
    let held = min(held_p, held_n)
  else
    let held = max(held_p, held_n)
  end
  set held_$preset = $&held
  set settle_$preset = $&settle
  set vcmref_$preset = $&vcmref_settle
  set pb_$preset = $&pb_settle
  destroy all
end

let settle = max($settle_1, $settle_0)
let vcmref_settle = max($vcmref_1, $vcmref_0)
let pb_settle = max($pb_1, $pb_0)
echo "preset_high_v = $held_1"
echo "preset_low_v = $held_0"
let sag = max($supply - $held_1, $held_0)*1000
echo "preset_sag_mv = $&sag"
echo "settle_high_ns = $settle_1"
echo "settle_low_ns = $settle_0"
echo "settle_ns = $&settle"
echo "vcmref_settle_ns = $&vcmref_settle"
echo "pb_settle_ns = $&pb_settle"
.endc
.end
