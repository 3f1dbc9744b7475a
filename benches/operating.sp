Mahlok operating point on the core schematic: headroom, anti-lockup branch and supply branches
.include ../spice/ota.spice
.include ../spice/feedback.spice
.include ../spice/cmfb.spice
.include ../spice/antilock.spice
.include ../spice/bias.spice
.include ../spice/trimdac.spice
.include ../spice/ambient.spice
.param tmag=0 tsgn=0 rng=0 lit=0 amb=0 iamb=0

* CORE AND FRONT END AS SCHEMATIC
* These copies keep the wiring of mahlok_core and mahlok under other names, so that the sign-off
* finds no listed cell to replace by its extracted netlist and the inner devices keep their names.
* The core copy keeps its estimated wire loads, which the drawn cell leaves to extraction. The bias
* block stays the drawn cell, so its current is read at its own supply pin (vddbias).
.subckt mahlok_core_schematic gp gn sp sn outp outn cmo cmg vb2 pb nb vcmref enb rng vdd vss
Xota gp gn o1p o1n tail outp outn cmg nb pb enb vdd vss mahlok_ota
Xfb outp outn sp sn rng vss mahlok_feedback
Xcmfb outp outn vcmref cmo pb nb vdd vss mahlok_cmfb
Xal tail o1p o1n vb2 mahlok_antilock

* WIRE LOADS
XCgp gp vss cparasitic c=10f
XCgn gn vss cparasitic c=10f
XCsp sp vss cparasitic c=20f
XCsn sn vss cparasitic c=20f
XCop outp vss cparasitic c=30f
XCon outn vss cparasitic c=30f
XC1p o1p vss cparasitic c=10f
XC1n o1n vss cparasitic c=10f
XCt tail vss cparasitic c=10f
XCcmo cmo vss cparasitic c=10f
XCcmg cmg vss cparasitic c=10f
.ends mahlok_core_schematic

.subckt mahlok_schematic inp inn outp outn ibias en rng amb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss vddbias
Xbias ibias en enb nb pb vcmref vb2 vddbias vss mahlok_bias
Xdac trim0 trim1 trim2 trim3 trim4 trim5 inp inn pb vdd vss mahlok_trimdac
Xcore inp inn inp inn outp outn cm cm vb2 pb nb vcmref enb rng vdd vss mahlok_core_schematic
Xamb outp outn inp inn amb en rng pb vdd vss mahlok_ambient

* WIRE LOADS BETWEEN THE CELLS
XCpb pb vss cparasitic c=30f
XCnb nb vss cparasitic c=20f
XCvr vcmref vss cparasitic c=20f
XCvb vb2 vss cparasitic c=15f
XCen enb vss cparasitic c=20f
XCip inp vss cparasitic c=5f
XCin inn vss cparasitic c=5f

* AMBIENT SERVO WIRING
XCap outp vss cparasitic c=5f
XCan outn vss cparasitic c=5f
XCsp inp vss cparasitic c=3f
XCsn inn vss cparasitic c=3f
XCpa pb vss cparasitic c=10f
XCam amb vss cparasitic c=10f
XCea en vss cparasitic c=10f
.ends mahlok_schematic

* SUPPLY, REFERENCES AND ENABLE
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Iib2 ibsup ibias2 10u
Ven en_src 0 {vdd}
Ren en_src en 1k

* RANGE
Vrng rng_src 0 {rng*vdd}
Rrng rng_src rng 1k

* AMBIENT SERVO
Vamb amb_src 0 {amb*vdd}
Ramb amb_src amb 1k

* FRONT END, TRIM MAGNITUDE BITS TOGETHER
Vmag tm 0 {vdd*tmag}
Vsign ts 0 {vdd*tsgn}
Rt0 tm t0 1k
Rt1 tm t1 1k
Rt2 tm t2 1k
Rt3 tm t3 1k
Rt4 tm t4 1k
Rt5 ts t5 1k
Vbias vdd vddbias 0
Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 vddbias mahlok_schematic
Clp outp 0 0.5p
Cln outn 0 0.5p
Ipd inn inp dc {lit*20u*(1+3*rng)}
Iamb inn inp dc {iamb}
Cpd inp inn 1p
Rpd inp inn 10meg

* CORE WITH THE COMMON-MODE LOOP BROKEN AT THE GATES, TRIM CODE 0
Vtrim tsrc 0 0
Rtrim tsrc tz 1k
Vt vt 0 0
Xbias2 ibias2 en enb2 nb2 pb2 vcmref2 vb2b vdd2 0 mahlok_bias
Xdac2 tz tz tz tz tz tz sp2 sn2 pb2 vdd2 0 mahlok_trimdac
Xcore2 vt vt sp2 sn2 outp2 outn2 cm2 cm2 vb2b pb2 nb2 vcmref2 enb2 rng vdd2 0 mahlok_core_schematic
Cpd2 sp2 sn2 1p
Rpd2 sp2 sn2 10meg
Iamb2 sn2 sp2 dc {iamb}
Clp2 outp2 0 0.5p
Cln2 outn2 0 0.5p

* ITS AMBIENT SERVO
Xamb2 outp2 outn2 sp2 sn2 amb en rng pb2 vdd2 0 mahlok_ambient
XCap2 outp2 0 cparasitic c=5f
XCan2 outn2 0 cparasitic c=5f
XCsp2 sp2 0 cparasitic c=3f
XCsn2 sn2 0 cparasitic c=3f
XCpa2 pb2 0 cparasitic c=10f
XCam2 amb 0 cparasitic c=10f
XCea2 en 0 cparasitic c=10f

.control
save vdd vdd#branch vbias#branch vcmref2
save @n.xdut.xcore.xota.xmt.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xota.xmlp.nsg13_lv_pmos[ids] @n.xdut.xcore.xota.xmln.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xcmfb.xmt.nsg13_lv_pmos[ids]
save @n.xcore2.xal.xmap.nsg13_lv_pmos[ids] @n.xcore2.xota.xmbp.nsg13_lv_nmos[ids] @n.xcore2.xota.xm1.nsg13_lv_pmos[ids]

* SUPPLY BY BRANCH, ENABLED AND DARK
tran 5n 3u
let idd = -i(vdd)
let i_tail = abs(@n.xdut.xcore.xota.xmt.nsg13_lv_pmos[ids])
let i_stage2 = abs(@n.xdut.xcore.xota.xmlp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcore.xota.xmln.nsg13_lv_pmos[ids])
let i_cmfb = abs(@n.xdut.xcore.xcmfb.xmt.nsg13_lv_pmos[ids])
let i_bias = i(vbias)
meas tran tail_a avg i_tail from=2u to=3u
meas tran stage2_a avg i_stage2 from=2u to=3u
meas tran cmfb_a avg i_cmfb from=2u to=3u
meas tran bias_a avg i_bias from=2u to=3u
meas tran idd_on avg idd from=2u to=3u
foreach branch tail stage2 cmfb bias
  let branch_ua = {$branch}_a*1e6
  echo "i_$branch = $&branch_ua uA"
end
let rest = (idd_on-tail_a-stage2_a-cmfb_a-bias_a)*1e6
echo "other_ua = $&rest"

* ANTI-LOCKUP BRANCH AT VT = VDD AND VT = VCMREF
op
let supply = v(vdd)
let vcm_ref = v(vcmref2)
set supply = $&supply
set vcm_ref = $&vcm_ref
dc vt 0 $supply 5m
let last = length(v(vdd))-1
let ib_rail = abs(@n.xcore2.xal.xmap.nsg13_lv_pmos[ids][last])*1e6
let inb_rail = abs(@n.xcore2.xota.xmbp.nsg13_lv_nmos[ids][last])*1e6
echo "branch_ua_at_vdd = $&ib_rail"
echo "nb_load_ua_at_vdd = $&inb_rail"
let branch_to_nb = ib_rail/inb_rail
echo "branch_to_nb = $&branch_to_nb"
let ibranch = abs(@n.xcore2.xal.xmap.nsg13_lv_pmos[ids])
let ipair = abs(@n.xcore2.xota.xm1.nsg13_lv_pmos[ids])
let share = ibranch/(ibranch+ipair)*100
meas dc branch_share_pct find share at=$vcm_ref

* HEADROOM AT FULL SCALE, 20 UA OR 80 UA BY RANGE, TRIM AT +31 AND -31
foreach sign 0 1
  alterparam tmag=1
  alterparam tsgn=$sign
  alterparam lit=1
  reset
  op
  let m_drvp = @n.xdut.xcore.xota.xmdp.nsg13_lv_nmos[vsat]
  let m_drvn = @n.xdut.xcore.xota.xmdn.nsg13_lv_nmos[vsat]
  let m_ldp = @n.xdut.xcore.xota.xmcp.nsg13_lv_nmos[vsat]
  let m_ldn = @n.xdut.xcore.xota.xmcn.nsg13_lv_nmos[vsat]
  let m_tail = @n.xdut.xcore.xota.xmt.nsg13_lv_pmos[vsat]
  echo "trim_sign $sign: drivers $&m_drvp $&m_drvn loads $&m_ldp $&m_ldn tail $&m_tail V beyond saturation"
  let worst = min(min(m_drvp, m_drvn), min(m_ldp, m_ldn))*1000
  set worst_$sign = $&worst
end
let headroom = min($worst_0, $worst_1)
echo "headroom_mv = $&headroom"
.endc
.end
