* Bias distribution from the bench reference current

.subckt nincol_bias vcc gnd iref en vb vvarlow vvarhigh vbank vbuf vcas idet itail

* SUPPLY DECOUPLING
* The series resistor damps the package inductance against the on-chip
* capacitance at the enable step.
xrdamp vcc vdec gnd rppd w=100u l=0.9u                ; 3 ohm
xcdec vdec gnd cap_cmim w=100u l=90u m=4

* INPUT MIRROR
xmin iref iref gnd gnd sg13_lv_nmos w=40u l=8u ng=8   ; long for matching, Vgs near 0.52 V
xmnz nz iref gnd gnd sg13_lv_nmos w=40.7u l=8u ng=8  ; makes up the current lost in the bench shunt
xmnb gb iref gnd gnd sg13_lv_nmos w=40u l=8u ng=8
xmnc gc iref gnd gnd sg13_lv_nmos w=40u l=8u ng=8
xmnk vbank iref gnd gnd sg13_lv_nmos w=40u l=8u ng=8

* ZERO-TC PMOS RAIL
xrnz pz nz gnd rppd w=1u l=11u                        ; keeps the sink under 1.25 V
xmpz pz pz vcc vcc sg13_lv_pmos w=40u l=2u ng=8
xmdet idet pz vcc vcc sg13_lv_pmos w=40u l=2u ng=8    ; 100 uA
xmw1 w1 pz vcc vcc sg13_lv_pmos w=20u l=2u ng=4       ; 50 uA
xrfz pz pzt gnd rhigh w=1u l=368u                     ; 500 kohm, as xrfw
xcfz pzt vcc cap_cmim w=82u l=82u                     ; 10 pF
xmzt itail pzt vcc vcc sg13_lv_pmos w=144u l=2u ng=72 ; 360 uA zero-TC share of itail, for the TC of the tail
xmx nb pz vcc vcc sg13_lv_pmos w=4u l=2u ng=2         ; 10 uA
xmv vs pz vcc vcc sg13_lv_pmos w=4u l=2u ng=2         ; 10 uA

* PTAT SHARE OF ITAIL
* Widlar pair from the 50 uA zero-TC current; delta-Vbe over xrw sets the
* current, so its TC comes from the rppd film alone. With the zero-TC
* share itail runs near +1920 ppm/K, and the tail mirror, at a ratio of 10
* to 14, passes that on nearly unchanged.
* The tail mirror multiplies every noise current in itail by that ratio, so
* the PMOS mirrors here are degenerated or filtered at their gates. Gate
* leakage drops a few millivolts across each filter resistor, which is why
* the resistors are not larger.
xrw1 w1 wb gnd rppd w=1u l=22u                        ; keeps the PMOS under 1.25 V
xqw1 wb wb gnd gnd npn13G2 Nx=1
xqw2 pw wb we gnd npn13G2 Nx=10 m=3                   ; three of Nx 10 against Nx 1
xrw we gnd gnd rppd w=2u l=18.68u                     ; 38 uA, sets itail
xrsw vcc sw gnd rppd w=1u l=30u                       ; 0.3 V at 38 uA, cuts the channel noise of the pair
xmpw pw pw sw sw sg13_lv_pmos w=16u l=2u ng=4
xrfw pw pwf gnd rhigh w=1u l=368u                     ; 500 kohm, 3.8 mV of gate leakage at fast
xcfw pwf vcc cap_cmim w=82u l=82u                     ; 10 pF, a pole near 32 kHz
xrst vcc st gnd rppd w=36u l=30u                      ; xrsw over 36
xmwt itail pwf st st sg13_lv_pmos w=576u l=2u ng=144  ; 36 times the Widlar current
* The LO buffer's reference takes the PTAT current too. Through the buffer's
* 900 ohm it holds the pair's rest current near 7.9 mA from 0 to 85 C, where a
* zero-TC reference gave 10.4 mA at 0 C: the LO swing then grew cold and took the
* cascode past the npn13G2 Vce limit (design notes, "LO cascode past the
* npn13G2 Vce limit when cold").
xrsb vcc sb2 gnd rppd w=5u l=30u                      ; xrsw over 5
xmbuf vbuf pwf sb2 sb2 sg13_lv_pmos w=80u l=2u ng=20  ; five times the Widlar current, 182 to 224 uA from 0 to 85 C

* BASE BIAS
* A replica sets the shunt PMOS gate so that vb sits one resistor drop
* under vcc; the shunt then holds vb against the base current.
xrab vcc sb gnd rppd w=2u l=11.4u                     ; 0.15 V at 100 uA, for the tail's headroom at slow
xmpb gb gb sb sb sg13_lv_pmos w=40u l=2u ng=8
xrpb vcc vb gnd rppd w=4u l=11.4u                     ; half of xrab
xmob ob gb vb vb sg13_lv_pmos w=80u l=2u ng=16        ; twice the replica
xrob ob gnd gnd rppd w=1u l=13.2u                     ; holds the drain above 0.45 V
xcvb vb vcc cap_cmim w=52u l=52u

* CASCODE BIAS
xrac vcc sc gnd rppd w=2u l=7.6u                      ; 0.1 V at 100 uA: the cascode emitters high, for Vce
xmpc gc gc sc sc sg13_lv_pmos w=40u l=2u ng=8
xrpc vcc vcas gnd rppd w=6u l=7.6u                    ; a third of xrac
xmoc oc gc vcas vcas sg13_lv_pmos w=120u l=2u ng=24   ; three times the replica, for 100 uA of load
xroc oc gnd gnd rppd w=1u l=8.7u                      ; holds the drain above 0.4 V
xcvc vcas vcc cap_cmim w=52u l=52u

* BAND-BANK OFF BIAS
* vbank is a fixed fraction of vcc plus 55 mV from the 10 uA into the
* divider, so the rppd tolerance moves it by a few millivolts only.
xrkt vcc nk gnd rppd w=1u l=76u
xrkb nk gnd gnd rppd w=1u l=29u
xqkd nb nb nk gnd npn13G2 Nx=1                        ; 10 uA
xqkf vcc nb vbank gnd npn13G2 Nx=10                   ; 100 uA idle, as xqkd per Nx
xckb nb gnd cap_cmim w=20u l=20u
xckv vbank gnd cap_cmim w=40u l=40u

* VARACTOR GATE BIASES
* The 10.4 uA into a tapped rppd string sets 0.75 V and 0.65 V. Each tap
* reaches its gates through rhigh into a MIM, a pole near 6 kHz.
xrvs vs va gnd rppd w=1u l=115u                       ; keeps the PMOS under 1.25 V
xrvt va vl gnd rppd w=1u l=36.7u                      ; 9.6 kohm
xrvb vl gnd gnd rppd w=1u l=240u                      ; 62.5 kohm
xrfh va vvarhigh gnd rhigh w=1u l=735u                ; 1 Mohm, its own noise sets the line
xrfl vl vvarlow gnd rhigh w=1u l=735u
xcvh vvarhigh gnd cap_cmim w=130u l=130u              ; 25 pF
xcvl vvarlow gnd cap_cmim w=130u l=130u
.ends nincol_bias
