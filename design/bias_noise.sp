Bias-line noise of the NINCOL macro at 1 MHz, band 4, schematic

* design/bias_noise.py writes the corner header, the netlist includes and
* the point (current code and vtune) into the run folder.
.include header.inc
.include netlist.inc
.include point.inc

xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol
xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band=4 cur={cur} on=1 kick=80f
vvt vt 0 {vtune}

* TEST SOURCES
ilinetail 0 xdut.tail dc 0 ac 1
ilinevb 0 xdut.vb dc 0 ac 1
ilinevbank 0 xdut.vbank dc 0 ac 1
ilinevcas 0 xdut.vcas dc 0 ac 1
ilinevvarlow 0 xdut.vvarlow dc 0 ac 1
ilinevvarhigh 0 xdut.vvarhigh dc 0 ac 1

* The pair follows the centre tap of its base coils at its emitters, so the
* tail is read against that tap, as the pn bench reads it. Each run gives
* every device's share of the noise over 1 kHz at 1 MHz.
.control
set wr_singlescale
set wr_vecnames
noise v(xdut.tail,xdut.xtank.cm) ilinetail lin 2 1e6 1.001e6 1
setplot noise2
print all > devices_tail.txt
noise v(xdut.vb) ilinevb lin 2 1e6 1.001e6 1
setplot noise4
print all > devices_vb.txt
noise v(xdut.vbank) ilinevbank lin 2 1e6 1.001e6 1
setplot noise6
print all > devices_vbank.txt
noise v(xdut.vcas) ilinevcas lin 2 1e6 1.001e6 1
setplot noise8
print all > devices_vcas.txt
noise v(xdut.vvarlow) ilinevvarlow lin 2 1e6 1.001e6 1
setplot noise10
print all > devices_vvarlow.txt
noise v(xdut.vvarhigh) ilinevvarhigh lin 2 1e6 1.001e6 1
setplot noise12
print all > devices_vvarhigh.txt
.endc
.end
