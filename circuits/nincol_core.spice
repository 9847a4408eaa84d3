* NINCOL Colpitts core

.subckt nincol_core vcc gnd cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 xp xn gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n
+ vtune vvarlow vvarhigh vbank band0 band1 band2

* Every RF terminal is a port of its own, and the route tree of the drawn core joins them
* (circuits/nincol_routes.spice). Extraction gives capacitance only, so a route drawn in
* this cell would be an ideal node in every run.

* PAIR
xq1 cp bp_q emp_q gnd npn13G2 Nx=8          ; Nx 8: min NFmin near 10 mA
xq2 cn bn_q emn_q gnd npn13G2 Nx=8
xc1p bp_c1 emp_c1 cap_cmim w=10u l=10u         ; C1 150 fF and C2 180 fF give the most -G at band 7, vtune 0
xc1n bn_c1 emn_c1 cap_cmim w=10u l=10u
xc2p xp gp_c2 cap_cmim w=11u l=11u
xc2n xn gn_c2 cap_cmim w=11u l=11u

* VARACTORS
* Two segments with offset gate biases spread the C-V over vtune. The
* coupling caps divide the swing that reaches the gates, which keeps both
* biases inside the sg13_lv voltage budget.
xclp bp_cl glp_c cap_cmim w=9.5u l=9.5u
xcln bn_cl gln_c cap_cmim w=9.5u l=9.5u
xvlp vlp glp vlp gnd sg13_lv_nmos w=12u l=0.5u ng=3   ; 0.5 um: less overlap, C ratio near 3
xvln vln gln vln gnd sg13_lv_nmos w=12u l=0.5u ng=3
xrlp glp vvarlow gnd rppd w=0.5u l=5u    ; 2.6 kohm, under 6 kohm for noise
xrln gln vvarlow gnd rppd w=0.5u l=5u

xchp bp_ch ghp_c cap_cmim w=8.5u l=8.5u
xchn bn_ch ghn_c cap_cmim w=8.5u l=8.5u
xvhp vhp ghp vhp gnd sg13_lv_nmos w=14u l=0.5u ng=4
xvhn vhn ghn vhn gnd sg13_lv_nmos w=14u l=0.5u ng=4
xrhp ghp vvarhigh gnd rppd w=0.5u l=5u
xrhn ghn vvarhigh gnd rppd w=0.5u l=5u

* STRAP FEED
* The p and n devices of each segment share one strap across the axis, which carries their
* RF current. The two straps meet at the axis, and vtune reaches them through one resistor,
* so the vtune line carries DC only.
xrfeed vs vtune gnd rppd w=1u l=0.5u     ; about 200 ohm, its noise 10 dB under the tuning path's

* BAND BANK
xcb0p bp_b0 s0p_c cap_cmim w=2.6u l=2.6u      ; LSB
xcb0n bn_b0 s0n_c cap_cmim w=2.6u l=2.6u
xsw0 s0p band0 s0n gnd sg13_lv_nmos w=17u l=0.13u ng=2
xpd0 s0p band0 gnd gnd sg13_lv_nmos w=3u l=0.13u        ; 10 mV against the off bias, so the switch is fully on
xrb0p s0p vbank gnd rppd w=0.5u l=40u    ; off bias 21 kohm
xrb0n s0n vbank gnd rppd w=0.5u l=40u

xcb1p bp_b1 s1p_c cap_cmim w=3.7u l=3.7u
xcb1n bn_b1 s1n_c cap_cmim w=3.7u l=3.7u
xsw1 s1p band1 s1n gnd sg13_lv_nmos w=34u l=0.13u ng=4
xpd1 s1p band1 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb1p s1p vbank gnd rppd w=0.5u l=40u
xrb1n s1n vbank gnd rppd w=0.5u l=40u

xcb2p bp_b2 s2p_c cap_cmim w=5.25u l=5.25u    ; MSB
xcb2n bn_b2 s2n_c cap_cmim w=5.25u l=5.25u
xsw2 s2p band2 s2n gnd sg13_lv_nmos w=68u l=0.13u ng=8   ; Q about 10 when on
xpd2 s2p band2 gnd gnd sg13_lv_nmos w=3u l=0.13u
xrb2p s2p vbank gnd rppd w=0.5u l=40u
xrb2n s2n vbank gnd rppd w=0.5u l=40u

* COLLECTOR DECOUPLING
* Undamped, so the harmonics of the collector current return on chip. The
* bulk decoupling sits behind the damping resistor of the bias block.
xcdec vcc gnd cap_cmim w=36u l=36u       ; 2 pF

.ends nincol_core
