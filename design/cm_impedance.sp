Common-mode impedance into the tied bases, 1 to 150 GHz

* Rcm is at its least here: the deck runs on the kit's best-case resistor
* corner. A negative real part anywhere would let the common mode oscillate.

.include header_rmin.inc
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
xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band=4 cur=7 on=1
vvt vt 0 0.6
icmp 0 bp dc 0 ac 0.5
icmn 0 bn dc 0 ac 0.5

.ac dec 40 1e9 150e9
.control
run
let zreal = real(v(bp))
let zimag = imag(v(bp))
set wr_singlescale
set wr_vecnames
wrdata cm_impedance.dat zreal zimag
.endc
.end
