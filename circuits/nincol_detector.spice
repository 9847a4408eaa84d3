* NINCOL amplitude detector

.subckt nincol_detector vcc gnd bp bn idet det detref

* BIAS
xrlift idet ref gnd rppd w=1u l=15u      ; 4 kohm: detref near 0.44 V, bleed out of saturation
xqr ref ref eref gnd npn13G2 Nx=1
xrref eref gnd gnd rppd w=1u l=1.6u      ; 500 ohm, matches the bleed degeneration
xcbias idet gnd cap_cmim w=14u l=14u     ; 300 fF

* COLLECTOR FEED
* The followers share a collector node 0.1 V under vcc to keep their Vce
* under 1.5 V at 1.89 V. Lifting the hold node instead would need more
* headroom at idet than the bias block has at 1.71 V.
xrcol vcc col gnd rppd w=2u l=1.6u       ; 250 ohm at 400 uA
xccol col gnd cap_cmim w=14u l=14u

* DETECTOR
xccp bp basep cap_cmim w=2.7u l=2.7u     ; 11 fF over 4 fF of base: 5.4 fF tank load
xccn bn basen cap_cmim w=2.7u l=2.7u
xrbp idet basep gnd rppd w=1u l=20u      ; 5.3 kohm: base bias settles in 0.1 ns
xrbn idet basen gnd rppd w=1u l=20u
xq1 col basep det gnd npn13G2 Nx=1       ; Nx 1: 4 fF base when off
xq2 col basen det gnd npn13G2 Nx=1
xchold det gnd cap_cmim w=11.5u l=11.5u  ; 200 fF: 4 mV ripple, 0.35 ns to 1%
xqbleed det ref ebleed gnd npn13G2 Nx=2  ; Nx 2: 200 uA bleed
xrbleed ebleed gnd gnd rppd w=2u l=1.6u

* REPLICA
* Its two halves carry no RF and never separate, so they are one instance
* of twice the size. Its coupling cap goes to gnd so the replica base sees
* the same RC as the detector.
xcr gnd rbase cap_cmim w=2.7u l=2.7u m=2
xrr idet rbase gnd rppd w=1u l=20u m=2
xq3 col rbase detref gnd npn13G2 Nx=1 m=2
xcrhold detref gnd cap_cmim w=11.5u l=11.5u
xqrbleed detref ref erbleed gnd npn13G2 Nx=2
xrrbleed erbleed gnd gnd rppd w=2u l=1.6u

* WIRE LOADS
xwbp bp gnd cparasitic c=1f
xwbn bn gnd cparasitic c=1f
xwip basep gnd cparasitic c=0.5f
xwin basen gnd cparasitic c=0.5f
xwr rbase gnd cparasitic c=1f
.ends nincol_detector
