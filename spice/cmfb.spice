* Common-mode feedback: resistive sense and error amplifier
.subckt mahlok_cmfb outp outn vcmref cmo pb nb vdd vss

* SENSE
XRsp outp cms vss rhigh w=0.5u l=36u                    ; 100 kOhm, 2% extra load on Rf
XRsn outn cms vss rhigh w=0.5u l=36u
XCsp cms outp cap_cmim w=8u l=8u                        ; 0.1 pF bypass
XCsn cms outn cap_cmim w=8u l=8u

* ERROR AMPLIFIER
XMt ecs pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2      ; half the OTA tail (48 uA at tt), so balance needs a load ratio of exactly 2
XMa cmo cms ecs ecs sg13_lv_pmos w=20u l=0.5u ng=4      ; PMOS pair works with the sense node at either rail
XMb cmx vcmref ecs ecs sg13_lv_pmos w=20u l=0.5u ng=4
XMda cmo cmo vss vss sg13_lv_nmos w=12u l=1u ng=2       ; diode loads keep the error amplifier pole high; half the first-stage cmg load
XMdb cmx cmx vss vss sg13_lv_nmos w=12u l=1u ng=2
XMra cmo nb vss vss sg13_lv_nmos w=0.75u l=1u           ; half the fixed nb load, so the nb share drops out of the balance
XMrb cmx nb vss vss sg13_lv_nmos w=0.75u l=1u
.ends mahlok_cmfb
