NINCOL core alone with its coils and bench bias, kicked at band 4, vtune 0.6 V, then at band 7, vtune 0

* KLU, because the route tree's mutual couplings slow Sparse 1.3 about fourfold. The 1 Gohm
* shunts keep KLU's operating point from failing on near-floating nodes, as with the enable
* low. The pivot threshold of 1e-1: with the folded tree's dense block of couplings, 1e-2 let
* the kicked run at fast stop with the time step too small at 5 fs, and 1e-1 reads the same
* amplitude and frequency at typical in the same time (design notes).
.option klu rshunt=1e9 pivrel=1e-1

.include circuits/coil.spice
.include circuits/nincol_routes.spice
.include circuits/nincol.spice

xcore vcc 0 cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 xp xn gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n
+ vtune vvarlow vvarhigh vbank band0 band1 band2 nincol_core
xroutes bp bn emp emn vcc 0 cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n nincol_routes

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
itail tail 0 dc 22m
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

* The second run is the lossiest state, every bank bit on and the varactors at their largest.
* It starts from the same small kick, so it runs longer and shows that the core starts there.
.csparam level={vcode}

.control
save v(bp) v(bn)
run
set wr_singlescale
set wr_vecnames
wrdata core.dat v(bp) v(bn)
alter vband0 dc = $&level
alter vband1 dc = $&level
alter vvt dc = 0
tran 0.5p 3n 0 0.5p
wrdata core_band7.dat v(bp) v(bn)
.endc
.end
