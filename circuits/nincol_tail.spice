* Core tail current source with binary DAC, enable and tuning term

.subckt nincol_tail vcc gnd tail itail vtune en cur0 cur1 cur2

* SCALING
* I0 is ten main branches of imain, dI is one DAC unit of idac. Emitter
* resistors and switch widths follow these values.
.param imain=1.3m
.param idac=736u         ; fitted for dI of 650 uA
.param iref=281u          ; fitted for I0 at vtune 0.6 V and 27 C
.param vdeg=0.1           ; drop on every emitter resistor
.param wsw={4.3u/500u}    ; switch width per ampere, about 85 mV on

* LOGIC RAIL
* The switch gates swing to vlogic, which also gates the reference replica,
* so the switch resistance cancels in the mirror ratio whatever the pin
* levels. At 0.62 of vcc every MOS pair stays under 1.25 V, edges included.
xrltop vcc vlogic gnd rhigh w=1u l=100u
xrlbot vlogic gnd gnd rhigh w=1u l=163u
xclogic vlogic gnd cap_cmim w=100u l=100u                 ; supplies the gate charge at an edge

* ENABLE AND CODE DRIVERS
xmenp enb en vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1
xmenn enb en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmonp gon enb vlogic vlogic sg13_lv_pmos w=12u l=0.13u ng=2    ; drives 43 um of switch gate
xmonn gon enb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
xma0p nand0 en vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xmb0p nand0 cur0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xma0n nand0 en mid0 gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmb0n mid0 cur0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmg0p gate0 nand0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xmg0n gate0 nand0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xma1p nand1 en vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xmb1p nand1 cur1 vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xma1n nand1 en mid1 gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmb1n mid1 cur1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmg1p gate1 nand1 vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1
xmg1n gate1 nand1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xma2p nand2 en vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xmb2p nand2 cur2 vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1
xma2n nand2 en mid2 gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmb2n mid2 cur2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmg2p gate2 nand2 vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1
xmg2n gate2 nand2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1

* REFERENCE
xqref itail itail eref gnd npn13G2 Nx=3                          ; 95 uA per Nx, near the outputs
xrref eref fref gnd rppd w=1u l={(vdeg/iref-66)*1u/260}
xmref fref vlogic gnd gnd sg13_lv_nmos w={wsw*iref} l=0.13u ng=1 ; replica of the branch switches
xcline itail gnd cap_cmim w=80u l=80u                            ; holds the base line at an enable edge

* TUNING TERM
* Steals from the reference as vtune rises. The term is flat below about
* 0.3 V, where the NMOS is off.
xmtune itail vtune stune gnd sg13_lv_nmos w=3u l=1u ng=1
xrtune stune gnd gnd rppd w=1.5u l=80u                    ; 15 % over the vtune range

* MAIN BRANCHES
xq0 tail itail e0 gnd npn13G2 Nx=10                          ; 130 uA per Nx, low Vce at 0.55 V tail
xq1 tail itail e1 gnd npn13G2 Nx=10
xq2 tail itail e2 gnd npn13G2 Nx=10
xq3 tail itail e3 gnd npn13G2 Nx=10
xq4 tail itail e4 gnd npn13G2 Nx=10
xq5 tail itail e5 gnd npn13G2 Nx=10
xq6 tail itail e6 gnd npn13G2 Nx=10
xq7 tail itail e7 gnd npn13G2 Nx=10
xq8 tail itail e8 gnd npn13G2 Nx=10
xq9 tail itail e9 gnd npn13G2 Nx=10
xr0 e0 f0 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr1 e1 f1 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr2 e2 f2 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr3 e3 f3 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr4 e4 f4 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr5 e5 f5 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr6 e6 f6 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr7 e7 f7 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr8 e8 f8 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xr9 e9 f9 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260}
xm0 f0 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm1 f1 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm2 f2 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm3 f3 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm4 f4 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm5 f5 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm6 f6 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm7 f7 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm8 f8 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1
xm9 f9 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1

* DAC UNITS
xqd0 tail itail d0 gnd npn13G2 Nx=5                          ; 130 uA per Nx
xqd1 tail itail d1 gnd npn13G2 Nx=5
xqd2 tail itail d2 gnd npn13G2 Nx=5
xqd3 tail itail d3 gnd npn13G2 Nx=5
xqd4 tail itail d4 gnd npn13G2 Nx=5
xqd5 tail itail d5 gnd npn13G2 Nx=5
xqd6 tail itail d6 gnd npn13G2 Nx=5
xrd0 d0 g0 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd1 d1 g1 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd2 d2 g2 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd3 d3 g3 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd4 d4 g4 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd5 d5 g5 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xrd6 d6 g6 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260}
xmd0 g0 gate0 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd1 g1 gate1 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd2 g2 gate1 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd3 g3 gate2 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd4 g4 gate2 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd5 g5 gate2 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
xmd6 g6 gate2 gnd gnd sg13_lv_nmos w={wsw*idac} l=0.13u ng=1
.ends nincol_tail
