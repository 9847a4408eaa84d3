* Mixer LO port fixture

.subckt mixer_lo vcc gnd lop lon

* LO LINE
xwlp lop gnd cparasitic c=5f
xwln lon gnd cparasitic c=5f

* LO COUPLING
* The port sits at vcc through the LO load coils, so a mixer on the same
* supply takes it through a series cap, six times its quad's base load.
xccp lop lp cap_cmim w=14u l=14u         ; 300 fF
xccn lon ln cap_cmim w=14u l=14u
xwbp lp gnd cparasitic c=3f              ; bottom plate and wire
xwbn ln gnd cparasitic c=3f

* QUAD BIAS
* The bases sit at 0.7 of vcc. The IF outputs sit 0.4 V under vcc, so Vbc
* stays under 0.35 V at a 0.9 V LO peak and the tails keep 0.4 V for the
* transconductor.
xrtop vcc mid gnd rppd w=1u l=21.2u      ; 5.6 kohm
xrbot mid gnd gnd rppd w=1u l=49.7u      ; 13 kohm, 100 uA in the divider
xcmid mid gnd cap_cmim w=20u l=20u
xrbp mid lp gnd rppd w=1u l=7.4u         ; 2 kohm, 10 times the de-Q of the LO load
xrbn mid ln gnd rppd w=1u l=7.4u

* SWITCHING QUAD
xq1 outp lp tailp gnd npn13G2 Nx=4
xq2 outn ln tailp gnd npn13G2 Nx=4
xq3 outn lp tailn gnd npn13G2 Nx=4
xq4 outp ln tailn gnd npn13G2 Nx=4

* RF PORT
itailp tailp gnd dc 2m
itailn tailn gnd dc 2m
xwtp tailp gnd cparasitic c=10f          ; transconductor output
xwtn tailn gnd cparasitic c=10f

* IF LOADS
rifp vcc outp 200
rifn vcc outn 200
.ends mixer_lo
