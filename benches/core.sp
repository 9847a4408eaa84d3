NINCOL core alone with its coils and bench bias, kicked at band 4, vtune 0.6 V

.include circuits/coil.spice

xcore vcc 0 bp bn emp emn xp xn vtune vvar vbank band0 band1 band2 nincol_core

* COILS
* The same coil network as the top level, so the core sees its own tank.
xlbp bp cm coil l=39p
xlbn bn cm coil l=39p
xrcm cm vb 0 rppd w=2u l=0.8u
xlep emp xp coil l=20p
xlen emn xn coil l=20p
xleep xp tail coil l=250p
xleen xn tail coil l=250p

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
vvvar svar 0 0.65
rvvar svar vvar 200k
cvvar vvar 0 12p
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
