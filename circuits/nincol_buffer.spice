* NINCOL LO buffer

.subckt nincol_buffer vcc gnd bp bn vbuf vcas en lop lon

* REFERENCE
xqr vbuf vbuf er gnd npn13G2 Nx=1
xrr er gnd gnd rppd w=1u l=3.21u         ; 900 ohm: 7.9 mA in the pair at rest, for the LO at slow and 1.71 V

* INPUT COUPLING
xccp bp inp cap_cmim w=2.2u l=2.2u       ; 7.3 fF: 6.4 fF tank load with the wire
xccn bn inn cap_cmim w=2.2u l=2.2u
xrbp vbuf inp gnd rppd w=1u l=6u         ; 1.6 kohm, 7 mV of base current drop
xrbn vbuf inn gnd rppd w=1u l=6u

* CASCODE
xq1 cp inn tail gnd npn13G2 Nx=4         ; Nx 4: 4.0 mA each at rest
xq2 cn inp tail gnd npn13G2 Nx=4
xq3 lop vcas cp gnd npn13G2 Nx=4
xq4 lon vcas cn gnd npn13G2 Nx=4
xcas vcas vcc cap_cmim w=20u l=20u       ; 600 fF: CB bases quiet at 62 GHz

* ENABLE
* The switch sits under the pair, not on the reference, so vbuf and the
* coupling caps stay charged while the buffer is off, and it is on within 0.5 ns.
xmen tail en gnd gnd sg13_lv_nmos w=64u l=0.13u ng=16 ; 11 ohm, 85 mV at 7.9 mA

* DE-Q
xrqp vcc lop gnd rppd w=2u l=1.2u        ; 190 ohm: loaded Q 2.3, flat over the LO port spread
xrqn vcc lon gnd rppd w=2u l=1.2u

* WIRE LOADS
xwbp bp gnd cparasitic c=1.5f
xwbn bn gnd cparasitic c=1.5f
xwip inp gnd cparasitic c=1f
xwin inn gnd cparasitic c=1f
xwcp cp gnd cparasitic c=1f
xwcn cn gnd cparasitic c=1f
xwlp lop gnd cparasitic c=2f
xwln lon gnd cparasitic c=2f
.ends nincol_buffer
