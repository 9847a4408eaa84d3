Mixer LO port fixture, load per side at 57 to 65 GHz

* The port is held at vcc, its DC level through the LO load coils, and
* driven differentially with 0.5 V of AC on each side.

.include header.inc
.include ../../benches/mixer_lo.spice

vvcc vcc 0 {vdd}
vlop lop 0 dc {vdd} ac 0.5
vlon lon 0 dc {vdd} ac 0.5 180
xmixer vcc 0 lop lon mixer_lo

.ac lin 9 57e9 65e9
.control
op
print i(vlop) i(vvcc)
run
let y = -i(vlop)/v(lop)
let cin = imag(y)/(2*pi*frequency)
let rin = 1/real(y)
print real(frequency) cin rin
.endc
.end
