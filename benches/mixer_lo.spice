* Mixer LO port fixture

.subckt mixer_lo vcc gnd lop lon

* SWITCHING QUAD
xq1 outp lop tailp gnd npn13G2 Nx=4
xq2 outn lon tailp gnd npn13G2 Nx=4
xq3 outn lop tailn gnd npn13G2 Nx=4
xq4 outp lon tailn gnd npn13G2 Nx=4

* LO LINE
xwlp lop gnd cparasitic c=5f
xwln lon gnd cparasitic c=5f

* RF PORT
itailp tailp gnd dc 2m
itailn tailn gnd dc 2m
xwtp tailp gnd cparasitic c=10f          ; transconductor output
xwtn tailn gnd cparasitic c=10f

* IF LOADS
* The loads return 0.5 V above vcc. With the LO at vcc the quad would
* otherwise saturate on every LO peak, which no real mixer is built to do.
vrail rail vcc dc 0.5
rifp rail outp 200
rifn rail outn 200
.ends mixer_lo
