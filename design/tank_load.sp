Tank load of the LO buffer and the detector per side, and the LO load

* The tank nodes sit at vb through the base coils, so each side is driven
* from vb. The differential drive leaves vb at AC ground.

.include header.inc
.include ../../circuits/nincol_bias.spice
.include ../../circuits/nincol_buffer.spice
.include ../../circuits/nincol_detector.spice
.include ../../circuits/coil.spice
.include ../../benches/mixer_lo.spice

vvcc vcc 0 {vdd}
vvlo vlo 0 {vdd}                            ; buffer collectors and de-Q only
vvmix mixer 0 {vdd}
iiref 0 iref dc 100u
riref iref 0 100k
ven en 0 {vcode}
xbias vcc 0 iref en vb vvarlow vvarhigh vbank vbuf vcas idet itail nincol_bias
rtail itail 0 3k                            ; the tail reference, near 0.9 V
xbuffer vlo 0 bp bn vbuf vcas en lop lon nincol_buffer
xdetector vcc 0 bp bn idet det detref nincol_detector
xllp vlo lop coil l=112p
xlln vlo lon coil l=112p
xmixer mixer 0 lop lon mixer_lo

* DRIVES
vbp bp vb dc 0 ac 0.5
vbn bn vb dc 0 ac 0.5 180
vbd bpd vb dc 0 ac 0.5
vbdn bnd vb dc 0 ac 0.5 180
xdetonly vcc 0 bpd bnd idet2 det2 detref2 nincol_detector
iidet2 vcc idet2 dc 100u
ilop 0 lop dc 0 ac 0
ilon 0 lon dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames
op
let buffer = -i(vvlo)
wrdata tank_load_buffer.dat buffer
ac lin 5 57e9 65e9
let side = -i(vbp)/(v(bp)-v(vb))
let detector = -i(vbd)/(v(bpd)-v(vb))
let c_side = real(imag(side)/(2*pi*frequency))
let c_detector = real(imag(detector)/(2*pi*frequency))
wrdata tank_load.dat c_side c_detector

* LO LOAD
* Half an ampere into each side gives the impedance per side.
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ilop[acmag] = 0.5
alter @ilon[acmag] = 0.5
ac lin 201 20e9 120e9
let z = mag(v(lop)-v(lon))
wrdata lo_load.dat z
.endc
.end
