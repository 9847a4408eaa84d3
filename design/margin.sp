Start-up margin of the Colpitts core over its tank

* Sense sources split the pair (Q1 with C1), the varactors and the bank from
* the rest of the tank at bp. margin.py writes the split core, the header
* and the supply list and code level of the sweep below.

.include header.inc
.include ../../circuits/coil.spice
.include core_split.spice
.include ../../circuits/nincol_tail.spice
.include ../../circuits/nincol_bias.spice
.include ../../circuits/nincol_buffer.spice
.include ../../circuits/nincol_detector.spice
.include ../../circuits/nincol.spice
.include ../../benches/mixer_lo.spice

xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
lpackage supply package 0.5n
rpackage package vcc 0.2
iiref 0 iref dc 100u
riref iref 0 100k

* PINS
vband0 sb0 0 0
vband1 sb1 0 0
vband2 sb2 0 0
vcur0 sc0 0 0
vcur1 sc1 0 0
vcur2 sc2 0 0
ven sen 0 {vcode}
vvt vt 0 0
rband0 sb0 band0 1k
rband1 sb1 band1 1k
rband2 sb2 band2 1k
rcur0 sc0 cur0 1k
rcur1 sc1 cur1 1k
rcur2 sc2 cur2 1k
ren sen en 1k
rvtune vt vtune 1k

* LO LOAD
vmixer mixer 0 {vdd}
xmixer mixer 0 lop lon mixer_lo

* DIFFERENTIAL PROBE
idrive bn bp dc 0 ac 1

.control
set wr_singlescale
set appendwrite
foreach supply SUPPLIES
  alter vsupply dc = $supply
  alter vmixer dc = $supply
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = LEVEL * ($code % 2)
    let bit1 = LEVEL * (floor($code / 2) % 2)
    let bit2 = LEVEL * floor($code / 4)
    alter vband0 dc = $&bit0
    alter vband1 dc = $&bit1
    alter vband2 dc = $&bit2
    foreach tune 0 0.6 1.2
      alter vvt dc = $tune
      ac lin 251 35g 85g
      let vd = v(bp) - v(bn)
      let ypair = i(v.xdut.xcore.vsensepair) / vd
      let gpair = real(ypair)
      let gtank = real(1 / vd - ypair)
      let gvaractor = real(i(v.xdut.xcore.vsensevaractor) / vd)
      let gbank = real(i(v.xdut.xcore.vsensebank) / vd)
      let btotal = imag(1 / vd)
      wrdata margin.dat gpair gtank gvaractor gbank btotal
      echo case $supply $code $tune
      destroy
    end
  end
end
.endc
.end
