Mahlok range switches alone: on-resistance and rng gate capacitance
.param rng=1
.param vcm={vdd/3}

* RANGE
Vrng rng 0 dc {rng*vdd} ac 1

* SWITCHES AS IN THE FEEDBACK NETWORK, BOTH ENDS AT THE OUTPUT COMMON MODE
Vdp outp 0 {vcm}
Vsp lp 0 {vcm}
Vdn outn 0 {vcm}
Vsn ln 0 {vcm}
XMgp outp rng lp 0 sg13_lv_nmos w=160u l=0.13u ng=16
XMgn outn rng ln 0 sg13_lv_nmos w=160u l=0.13u ng=16

.control
save outp vrng#branch vsp#branch vsn#branch

* GATE CAPACITANCE, SWITCHES ON
ac lin 1 1meg 1meg
let cg_on = -imag(i(vrng))/(2*pi*real(frequency))*1e12
echo "cg_on_pf = $&cg_on"

* DARK: 100 UV ACROSS ONE SWITCH
op
let dark_drain = v(outp)+50u
let dark_source = v(outp)-50u
set dark_drain = $&dark_drain dark_source = $&dark_source
alter vdn dc = $dark_drain
alter vsn dc = $dark_source
op
let ron_dark = 100u/i(vsn)
echo "ron_dark_ohm = $&ron_dark"

* HIGH OUTPUT AT FULL SCALE
* At 80 uA the high output sits 100 mV above the common mode (2.5 kOhm differential), 0.46 V at
* 1.08 V, and Rl carries Rf/(Rf+Rl) of the current, 60 uA. The drain is held there and the source
* swept down until the switch carries that share.
let high = v(outp)+0.1
let low = high-20m
let share = 80u*5/6.65
set high = $&high low = $&low share = $&share
alter vdp dc = $high
dc vsp $low $high 10u
meas dc high_source_v when i(vsp)=$share
let ron_high = (v(outp)[0]-high_source_v)/$share
echo "ron_high_ohm = $&ron_high"

* GATE CAPACITANCE, SWITCHES OFF
alterparam rng=0
reset
ac lin 1 1meg 1meg
let cg_off = -imag(i(vrng))/(2*pi*real(frequency))*1e12
echo "cg_off_pf = $&cg_off"
.endc
.end
