* NINCOL Colpitts core

.subckt nincol_core vcc gnd bp bn emp emn xp xn vtune vvar vbank band0 band1 band2

* PAIR
xq1 vcc bp emp gnd npn13G2 Nx=6          ; Nx 6: min NFmin at 7 mA, 15 mA/um2
xq2 vcc bn emn gnd npn13G2 Nx=6
xc1p bp emp cap_cmim w=7u l=7u           ; C1 75 fF, sets the negative conductance
xc1n bn emn cap_cmim w=7u l=7u
xc2p xp gnd cap_cmim w=8u l=8u           ; C2 98 fF, best -G with LE 20 pH
xc2n xn gnd cap_cmim w=8u l=8u

* VARACTORS
xccp bp gp cap_cmim w=15u l=15u          ; coupling 340 fF
xccn bn gn cap_cmim w=15u l=15u
xvp vtune gp vtune gnd sg13_lv_nmos w=32u l=0.25u ng=16   ; 2 um fingers, Q about 20
xvn vtune gn vtune gnd sg13_lv_nmos w=32u l=0.25u ng=16
xrgp gp vvar gnd rppd w=0.5u l=5u        ; gate feed 2.6 kohm, under 6 kohm for noise
xrgn gn vvar gnd rppd w=0.5u l=5u

* BAND BANK
xcb0p bp s0p cap_cmim w=2.85u l=2.85u   ; LSB
xcb0n bn s0n cap_cmim w=2.85u l=2.85u
xsw0 s0p band0 s0n gnd sg13_lv_nmos w=20u l=0.13u ng=12
xpd0 s0p band0 gnd gnd sg13_lv_nmos w=3u l=0.13u        ; 10 mV against the off bias, so the switch is fully on
xrb0p s0p vbank gnd rppd w=0.5u l=40u          ; off bias 21 kohm
xrb0n s0n vbank gnd rppd w=0.5u l=40u

xcb1p bp s1p cap_cmim w=4u l=4u
xcb1n bn s1n cap_cmim w=4u l=4u
xsw1 s1p band1 s1n gnd sg13_lv_nmos w=40u l=0.13u ng=24
xpd1 s1p band1 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb1p s1p vbank gnd rppd w=0.5u l=40u
xrb1n s1n vbank gnd rppd w=0.5u l=40u

xcb2p bp s2p cap_cmim w=5.7u l=5.7u     ; MSB, 23 fF step per side
xcb2n bn s2n cap_cmim w=5.7u l=5.7u
xsw2 s2p band2 s2n gnd sg13_lv_nmos w=80u l=0.13u ng=48  ; Q about 10 when on
xpd2 s2p band2 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb2p s2p vbank gnd rppd w=0.5u l=40u
xrb2n s2n vbank gnd rppd w=0.5u l=40u

* WIRE LOADS
xwbp bp gnd cparasitic c=3f
xwbn bn gnd cparasitic c=3f
xwep emp gnd cparasitic c=2f
xwen emn gnd cparasitic c=2f
.ends nincol_core
