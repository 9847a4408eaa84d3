Detector reading against tank amplitude at band 4, one current code

* The script fills in the corner header, the current code and the extra
* tail current. vtune steps 1.2, 0.6 and 0 V with a 1.7 ns dwell, so the
* last 0.2 ns of each dwell reads the settled value.

.include header.inc
.include code.inc
.include ../../circuits/nincol_core.spice
.include ../../circuits/nincol_tail.spice
.include ../../circuits/nincol_bias.spice
.include ../../circuits/nincol_buffer.spice
.include ../../circuits/nincol_detector.spice
.include ../../circuits/coil.spice
.include ../../circuits/nincol.spice
.include ../../benches/mixer_lo.spice
.include ../../benches/harness.spice
.include ../../benches/seeds.spice

xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol
xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band=4 cur={cur} on=1 kick=80f
vvt vt 0 pwl(0 1.2 1.9n 1.2 1.95n 0.6 3.6n 0.6 3.65n 0)

* EXTRA TAIL CURRENT
* The slow corner tops out near 0.75 V at code 7, so an ideal sink on the
* tail node carries its amplitude past 1.0 V. It is zero in every other run.
iextra xdut.tail 0 dc {extra}

.tran 0.5p 5.3n 0 0.5p
.control
save v(bp) v(bn) v(det) v(detref)
run
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(bp) v(bn) v(det) v(detref)
.endc
.end
