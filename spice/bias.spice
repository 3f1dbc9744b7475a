* Bias mirrors, reference generators and enable inverter
.subckt mahlok_bias ibias en enb nb pb vcmref vb2 vdd vss

* ENABLE INVERTER
XMie enb en vdd vdd sg13_lv_pmos w=0.3u l=1u           ; long devices, NMOS off-state leakage at fast and hot
XMne enb en vss vss sg13_lv_nmos w=0.3u l=1u

* REFERENCE DIODE AND NB
XMbd ibias ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=4 ; 10 uA from the bench, 4 uA/um; 0.625 um fingers are the unit of the nb mirror
XMnp ibias en nb vss sg13_lv_nmos w=1u l=0.13u          ; nb pass switch, the diode keeps the bench current in power-down
XMnd nb enb vss vss sg13_lv_nmos w=0.3u l=0.5u

* PB DIODE
XMpd pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u             ; unit for every PMOS source, 25 uA at tt; pulled off in power-down, so it blocks the sink's leakage
XMpn pb nb vss vss sg13_lv_nmos w=5.625u l=1u ng=9      ; 9 units against the diode's 4; its drain sits 0.25 V above the diode, so 2.45x at tt
XMpu pb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* VB2: VDD LESS A PMOS DIODE
XMvs vbs enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMvd vb2 vb2 vbs vbs sg13_lv_pmos w=2u l=0.5u          ; 2.5 uA/um puts vb2 0.1 to 0.2 V above vcmref; same L and well as the anti-lockup pair
XMvn vb2 nb vss vss sg13_lv_nmos w=1.25u l=1u ng=2      ; 5 uA
XMvp vb2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u

* VCMREF: 1/3 OF VDD
XMrs vrt enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XRt1 vrt vr1 vss rhigh w=0.5u l=2.8u                    ; 12 units of about 8.5 kOhm, 8 above and 4 below
XRt2 vr1 vr2 vss rhigh w=0.5u l=2.8u
XRt3 vr2 vr3 vss rhigh w=0.5u l=2.8u
XRt4 vr3 vr4 vss rhigh w=0.5u l=2.8u
XRt5 vr4 vr5 vss rhigh w=0.5u l=2.8u
XRt6 vr5 vr6 vss rhigh w=0.5u l=2.8u
XRt7 vr6 vr7 vss rhigh w=0.5u l=2.8u
XRt8 vr7 vcmref vss rhigh w=0.5u l=2.8u
XRb1 vcmref vr10 vss rhigh w=0.5u l=2.8u
XRb2 vr10 vr11 vss rhigh w=0.5u l=2.8u
XRb3 vr11 vr12 vss rhigh w=0.5u l=2.8u
XRb4 vr12 vss vss rhigh w=0.5u l=2.8u
.ends mahlok_bias
