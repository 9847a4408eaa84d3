* Core tail current source with binary DAC, enable and low-vtune boost

.subckt nincol_tail vcc gnd tail itail vtune en cur0 cur1 cur2

* SCALING
* I0 is ten main units of imain, dI is one DAC unit of idac. Emitter
* resistors and switch widths follow these values.
.param imain=2.27m         ; 1.7 times the lumped-route plan, for the loss of the carried routes
.param idac=1.30m         ; dI of 980 uA at vtune 1.2 V and 27 C, for code 7 at slow
.param iref=2016u         ; fitted to hold the vtune 1.2 V current at 27 C
.param vdeg=0.1           ; drop on every emitter resistor
.param wsw={8.6u/500u}    ; switch width per ampere, about 43 mV on, for the tail's headroom
.param iboost=720u        ; 27 % more tail at vtune 0
.param rvtop=750k         ; vref near 0.25 V from the base line
.param rvbot=250k
.param rdrop=433          ; 0.31 V off the copy
.param rpair=333          ; spreads the boost over 0 to 0.6 V
.param wpair=120u

* LOGIC RAIL
* The enable driver swings to vlogic, which also gates the reference replica,
* so the switch resistance of the main branch cancels in the mirror ratio.
* At 0.62 of vcc every pair the rail sets stays under 1.25 V, edges included.
xrltop vcc vlogic gnd rhigh w=1u l=100u
xrlbot vlogic gnd gnd rhigh w=1u l=163u
xclogic vlogic gnd cap_cmim w=100u l=100u                 ; supplies the gate charge at an edge

* ENABLE DRIVER
xmenp enb en vlogic vlogic sg13_lv_pmos w=8u l=0.13u ng=2
xmenn enb en gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
xmonp gon enb vlogic vlogic sg13_lv_pmos w=48u l=0.13u ng=8    ; drives 700 um of switch gate
xmonn gon enb gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4

* REFERENCE
* The reference runs at about 1.8 mA, so that the mirror ratio stays near
* 12. Its thermal and flicker noise reach the core tail multiplied by the
* ratio, and the noise current in a resistor of a given drop falls with the
* square root of its current.
xqref itail itail eref gnd npn13G2 Nx=6 m=3                     ; 112 uA per Nx, near the outputs
xrref eref fref gnd rppd w=4u l={(vdeg/iref-66/4)*4u/260}          ; one main unit, so the end resistance keeps the same TC
xmrefa fref vlogic mref gnd sg13_lv_nmos w={wsw*iref} l=0.13u ng=1 m=3 ; replica of the branch switches, two in series as in the DAC bits
xmrefb mref vlogic gnd gnd sg13_lv_nmos w={wsw*iref} l=0.13u ng=1 m=3  ; six units cut the flicker of one by 7.8 dB
xcline itail gnd cap_cmim w=80u l=80u                            ; holds the base line at an enable edge

* LOW-VTUNE BOOST
* A PMOS pair compares vtune with vref and the vtune side pushes its share of
* iboost into the reference resistor, which lifts the base line of every
* branch. It restores the tank amplitude at low vtune, where Rp is lowest.
* Tie the pair bulks to the common source, never to vcc: a gate sits at 0 V
* while vcc is at 1.89 V.
* The boost reaches the outputs through the base line and xcline, so it
* settles some nanoseconds after a vtune step.
* The copy switch is held on by vlogic, as in the reference replica, not by
* gon. With en low an idle copy would leave its PMOS and NPN with nearly vcc
* across.
xrvtop itail vref gnd rhigh w=1u l={rvtop*1u/1360}
xrvbot vref gnd gnd rhigh w=1u l={rvbot*1u/1360}
xcvref vref gnd cap_cmim w=60u l=60u                  ; 5.3 pF, filters the divider noise above 160 kHz
xqboost pdiode itail eboost gnd npn13G2 Nx=6                   ; copy of itail, so the boost keeps its TC
xrboost eboost fboost gnd rppd w=4u l={(vdeg/iboost-66/4)*4u/260}
xmboost fboost vlogic gnd gnd sg13_lv_nmos w={wsw*iboost} l=0.13u ng=1
xmpdiode pdiode pdiode vcc vcc sg13_lv_pmos w=192u l=2u ng=48  ; 2 um long against flicker
xmpcopy pcopy pdiode vcc vcc sg13_lv_pmos w=192u l=2u ng=48
xrpcopy pcopy common gnd rppd w=1u l={(rdrop-66)*1u/260}     ; keeps the copy under 1 V across at vtune 0
xmpv eref vtune sv common sg13_lv_pmos w=wpair l=0.5u ng=4
xmpr gnd vref sr common sg13_lv_pmos w=wpair l=0.5u ng=4
xrpv sv common gnd rppd w=1u l={(rpair-66)*1u/260}
xrpr sr common gnd rppd w=1u l={(rpair-66)*1u/260}

* MAIN BRANCH
* The ten units are always on together, so they share one instance and
* one mismatch draw.
xq0 tail itail e0 gnd npn13G2 Nx=17 m=10                        ; 134 uA per Nx, low Vce at 0.55 V tail
xr0 e0 f0 gnd rppd w=4u l={(vdeg/imain-66/4)*4u/260} m=10
xm0 f0 gon gnd gnd sg13_lv_nmos w={wsw*imain} l=0.13u ng=1 m=10

* DAC BITS
* Each bit is one, two or four units in one instance. The enable and the
* code pin each switch the bit in series, at twice the unit width, so the
* pair matches the replica in the reference. The code switch sits at the
* bottom, so the emitter node, which floats high while en is low, cannot
* kick the code pin above its level at the enable edge. Its gate takes the
* pin level itself, up to 1.26 V, as the band switches of the core do.
xqd0 tail itail d0 gnd npn13G2 Nx=9 m=1                         ; 144 uA per Nx
xqd1 tail itail d1 gnd npn13G2 Nx=9 m=2
xqd2 tail itail d2 gnd npn13G2 Nx=9 m=4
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
