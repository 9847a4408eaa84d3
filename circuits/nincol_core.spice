* NINCOL Colpitts core

.subckt nincol_core vcc gnd bp bn emp emn xp xn vtune vvarlow vvarhigh vbank band0 band1 band2

* PAIR
xq1 vcc bp emp gnd npn13G2 Nx=6          ; Nx 6: min NFmin near 8 mA
xq2 vcc bn emn gnd npn13G2 Nx=6
xc1p bp emp cap_cmim w=8u l=8u           ; C1 98 fF and C2 123 fF give the most -G
xc1n bn emn cap_cmim w=8u l=8u
xc2p xp gnd cap_cmim w=9u l=9u           ; per fF the pair adds to the tank
xc2n xn gnd cap_cmim w=9u l=9u

* VARACTORS
* Two segments with offset gate biases spread the C-V over vtune. The
* coupling caps divide the swing that reaches the gates, which keeps both
* biases inside the sg13_lv voltage budget.
xclp bp glp cap_cmim w=9.5u l=9.5u
xcln bn gln cap_cmim w=9.5u l=9.5u
xvlp vtune glp vtune gnd sg13_lv_nmos w=12u l=0.5u ng=3   ; 0.5 um: less overlap, C ratio near 3
xvln vtune gln vtune gnd sg13_lv_nmos w=12u l=0.5u ng=3
xrlp glp vvarlow gnd rppd w=0.5u l=5u    ; 2.6 kohm, under 6 kohm for noise
xrln gln vvarlow gnd rppd w=0.5u l=5u

xchp bp ghp cap_cmim w=8.5u l=8.5u
xchn bn ghn cap_cmim w=8.5u l=8.5u
xvhp vtune ghp vtune gnd sg13_lv_nmos w=14u l=0.5u ng=4
xvhn vtune ghn vtune gnd sg13_lv_nmos w=14u l=0.5u ng=4
xrhp ghp vvarhigh gnd rppd w=0.5u l=5u
xrhn ghn vvarhigh gnd rppd w=0.5u l=5u

* BAND BANK
xcb0p bp s0p cap_cmim w=2.6u l=2.6u      ; LSB
xcb0n bn s0n cap_cmim w=2.6u l=2.6u
xsw0 s0p band0 s0n gnd sg13_lv_nmos w=17u l=0.13u ng=2
xpd0 s0p band0 gnd gnd sg13_lv_nmos w=3u l=0.13u        ; 10 mV against the off bias, so the switch is fully on
xrb0p s0p vbank gnd rppd w=0.5u l=40u    ; off bias 21 kohm
xrb0n s0n vbank gnd rppd w=0.5u l=40u

xcb1p bp s1p cap_cmim w=3.7u l=3.7u
xcb1n bn s1n cap_cmim w=3.7u l=3.7u
xsw1 s1p band1 s1n gnd sg13_lv_nmos w=34u l=0.13u ng=4
xpd1 s1p band1 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb1p s1p vbank gnd rppd w=0.5u l=40u
xrb1n s1n vbank gnd rppd w=0.5u l=40u

xcb2p bp s2p cap_cmim w=5.25u l=5.25u    ; MSB
xcb2n bn s2n cap_cmim w=5.25u l=5.25u
xsw2 s2p band2 s2n gnd sg13_lv_nmos w=68u l=0.13u ng=8   ; Q about 10 when on
xpd2 s2p band2 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb2p s2p vbank gnd rppd w=0.5u l=40u
xrb2n s2n vbank gnd rppd w=0.5u l=40u

* COLLECTOR DECOUPLING
* Undamped, so the harmonics of the collector current return on chip. The
* bulk decoupling sits behind the damping resistor of the bias block.
xcdec vcc gnd cap_cmim w=36u l=36u       ; 2 pF

.ends nincol_core
