* Two-stage fully differential Miller OTA
.subckt mahlok_ota gp gn o1p o1n tail outp outn cmg nb pb enb vdd vss

* TAIL AND INPUT PAIR
XMt tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4     ; 4x the pb diode, 97 uA at tt
XM1 o1p gp tail tail sg13_lv_pmos w=80u l=0.5u ng=8    ; 0.5 uA/um, weak inversion keeps VSG near 0.5 V slow and cold
XM2 o1n gn tail tail sg13_lv_pmos w=80u l=0.5u ng=8

* FIRST-STAGE LOADS
XMcp o1p cmg vss vss sg13_lv_nmos w=24u l=1u ng=4      ; 2x the CMFB diode; 1.8 uA/um keeps VDSAT under the driver VGS at fast and hot
XMcn o1n cmg vss vss sg13_lv_nmos w=24u l=1u ng=4
XMbp o1p nb vss vss sg13_lv_nmos w=1.5u l=1u           ; 5.6 uA at tt on the fixed bias, 12% of the load
XMbn o1n nb vss vss sg13_lv_nmos w=1.5u l=1u

* SECOND STAGE
XMdp outp o1p vss vss sg13_lv_nmos w=80u l=0.25u ng=16 ; 3 uA/um keeps VDSAT under the 0.2 V low output at 125 C; gm2 4.4 mS at tt
XMdn outn o1n vss vss sg13_lv_nmos w=80u l=0.25u ng=16
XMlp outp pb vdd vdd sg13_lv_pmos w=100u l=0.5u ng=8   ; 12.5x the pb diode, 318 uA at tt; the driver then keeps the loads out of triode at 80 uA
XMln outn pb vdd vdd sg13_lv_pmos w=100u l=0.5u ng=8

* MILLER COMPENSATION
XRzp o1p zp vss rppd w=1u l=2.6u                        ; about 800 Ohm, 1.5/gm2 puts the zero in the left half plane
XRzn o1n zn vss rppd w=1u l=2.6u
XCcp zp outp cap_cmim w=34u l=34u                       ; 1.75 pF
XCcn zn outn cap_cmim w=34u l=34u

* POWER-DOWN
XMsp o1p enb vss vss sg13_lv_nmos w=0.5u l=0.5u
XMsn o1n enb vss vss sg13_lv_nmos w=0.5u l=0.5u
XMsc cmg enb vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends mahlok_ota
