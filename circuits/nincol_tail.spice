* Core tail current source with binary DAC, enable and tuning term

.subckt nincol_tail vcc gnd tail itail vtune en cur0 cur1 cur2

* SCALING
* I0 is ten main units of imain, dI is one DAC unit of idac. Emitter
* resistors and switch widths follow these values.
.param imain=1.3m
.param idac=698u         ; fitted for dI of 634 uA at 27 C
.param iref=281u          ; fitted for I0 at vtune 0.6 V and 27 C
.param vdeg=0.1           ; drop on every emitter resistor
.param wsw={4.3u/500u}    ; switch width per ampere, about 85 mV on

* LOGIC RAIL
* The enable driver swings to vlogic, which also gates the reference replica,
* so the switch resistance of the main branch cancels in the mirror ratio.
* At 0.62 of vcc every pair the rail sets stays under 1.25 V, edges included.
xrltop vcc vlogic gnd rhigh w=1u l=100u
xrlbot vlogic gnd gnd rhigh w=1u l=163u
xclogic vlogic gnd cap_cmim w=100u l=100u                 ; supplies the gate charge at an edge

* ENABLE DRIVER
xmenp enb en vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1
xmenn enb en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmonp gon enb vlogic vlogic sg13_lv_pmos w=24u l=0.13u ng=4    ; drives 196 um of switch gate
xmonn gon enb gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2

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

* MAIN BRANCH
* The ten units are always on together, so they share one instance and
* one mismatch draw.
xq0 tail itail e0 gnd npn13G2 Nx=10 m=10                        ; 130 uA per Nx, low Vce at 0.55 V tail
xr0 e0 f0 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260} m=10
xm0 f0 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1 m=10

* DAC BITS
* Each bit is one, two or four units in one instance. The enable and the
* code pin each switch the bit in series, at twice the unit width, so the
* pair matches the replica in the reference. The code switch sits at the
* bottom, so the emitter node, which floats high while en is low, cannot
* kick the code pin above its level at the enable edge. Its gate takes the
* pin level itself, up to 1.26 V, as the band switches of the core do.
xqd0 tail itail d0 gnd npn13G2 Nx=5 m=1                         ; 130 uA per Nx
xqd1 tail itail d1 gnd npn13G2 Nx=5 m=2
xqd2 tail itail d2 gnd npn13G2 Nx=5 m=4
xrd0 d0 g0 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260} m=1
xrd1 d1 g1 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260} m=2
xrd2 d2 g2 gnd rppd w=2u l={(vdeg/idac-66/2)*2u/260} m=4
xme0 g0 gon h0 gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=1
xme1 g1 gon h1 gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=2
xme2 g2 gon h2 gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=4
xmc0 h0 cur0 gnd gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=1
xmc1 h1 cur1 gnd gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=2
xmc2 h2 cur2 gnd gnd sg13_lv_nmos w={2*wsw*idac} l=0.13u ng=1 m=4
.ends nincol_tail
