* Signed 6-bit trim DAC, sign-magnitude, trim5 the sign
.subckt mahlok_trimdac trim0 trim1 trim2 trim3 trim4 trim5 inp inn pb vdd vss

* BIT DRIVERS
XMi0p b0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=1u        ; long devices for low leakage, the code is static
XMi0n b0 trim0 vss vss sg13_lv_nmos w=0.3u l=1u
XMi1p b1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=1u
XMi1n b1 trim1 vss vss sg13_lv_nmos w=0.3u l=1u
XMi2p b2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=1u
XMi2n b2 trim2 vss vss sg13_lv_nmos w=0.3u l=1u
XMi3p b3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=1u
XMi3n b3 trim3 vss vss sg13_lv_nmos w=0.3u l=1u
XMi4p b4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=1u
XMi4n b4 trim4 vss vss sg13_lv_nmos w=0.3u l=1u
XMi5p b5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=1u
XMi5n b5 trim5 vss vss sg13_lv_nmos w=0.3u l=1u

* UNIT SOURCES
* One instance per unit, so that each unit draws its own mismatch.
XMu0 u0 pb vdd vdd sg13_lv_pmos w=0.7u l=8u  ; long unit for a fine step: 0.20 uA at tt, 1.0 mV at the output; 0.7 um keeps 22 mV of span at slow MOS, 125 C, 1.08 V and fast rppd

XMu1_1 u1 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu1_2 u1 pb vdd vdd sg13_lv_pmos w=0.7u l=8u

XMu2_1 u2 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu2_2 u2 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu2_3 u2 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu2_4 u2 pb vdd vdd sg13_lv_pmos w=0.7u l=8u

XMu3_1 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_2 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_3 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_4 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_5 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_6 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_7 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu3_8 u3 pb vdd vdd sg13_lv_pmos w=0.7u l=8u

XMu4_1 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_2 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_3 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_4 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_5 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_6 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_7 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_8 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_9 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_10 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_11 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_12 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_13 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_14 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_15 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
XMu4_16 u4 pb vdd vdd sg13_lv_pmos w=0.7u l=8u
* BIT SWITCHES
XMs0 sum b0 u0 vdd sg13_lv_pmos w=2u l=1u          ; an off unit's node sits at VDD; 1 um keeps their leakage to 0.08 mV at fast_hot
XMs1 sum b1 u1 vdd sg13_lv_pmos w=2u l=1u
XMs2 sum b2 u2 vdd sg13_lv_pmos w=2u l=1u
XMs3 sum b3 u3 vdd sg13_lv_pmos w=2u l=1u
XMs4 sum b4 u4 vdd sg13_lv_pmos w=2u l=1u

* SIGN STEERING
XMsp inp trim5 sum vdd sg13_lv_pmos w=2u l=0.13u        ; positive codes into inp
XMsn inn b5 sum vdd sg13_lv_pmos w=2u l=0.13u
.ends mahlok_trimdac
