NINCOL core alone with its coils and bench bias, kicked at band 4, vtune 0.6 V

.include circuits/coil.spice
.include circuits/nincol.spice

xcore vcc 0 bp bn emp emn xp xn vtune vvarlow vvarhigh vbank band0 band1 band2 nincol_core

* COILS
xtank 0 bp bn vb emp emn xp xn tail nincol_tank

* SUPPLY
vsupply supply 0 {vdd}
lpackage supply package 0.5n
rpackage package vcc 0.2
ccollector vcc 0 10p

* BIAS
* Each bias comes through a source impedance like that of the bias block it
* stands in for; the tail is the code 4 current with a mirror's output resistance.
vvb sb 0 {vdd-0.26}
rvb sb vb 50
cvb vb vcc 5p
vvarlow svarlow 0 0.65
rvarlow svarlow vvarlow 200k
cvarlow vvarlow 0 12p
vvarhigh svarhigh 0 0.75
rvarhigh svarhigh vvarhigh 200k
cvarhigh vvarhigh 0 12p
vvbank sbank 0 0.55
rvbank sbank vbank 2k
cvbank vbank 0 3p
itail tail 0 dc 15m
rtail tail 0 20k

* PINS
vband0 sb0 0 0
vband1 sb1 0 0
vband2 sb2 0 {vcode}
rband0 sb0 band0 1k
rband1 sb1 band1 1k
rband2 sb2 band2 1k
vvt vt 0 0.6
rvtune vt vtune 1k

* START
ikick bn bp pwl(0 0 1p 16u 6p 16u 7p 0)

.tran 0.5p 1.6n 0 0.5p

.control
save v(bp) v(bn)
run
set wr_singlescale
set wr_vecnames
wrdata core.dat v(bp) v(bn)
.endc
.end
