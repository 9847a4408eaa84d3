NINCOL band bank, admittance of each bit between its tank ports at 62 GHz, switches off then on

* bank.py writes the corner header and netlists.inc, which includes the core under test and the
* route tree of the drawn core.

.include header.inc
.include netlists.inc

* The tree's tank taps end on nodes of their own and its coil ports are grounded, as are xp and
* xn, so the drive reaches each tap only through its own source below. The lines from the bank plates to the
* switches, the gate lines and the collector and emitter lines stay as in the macro.
xcore vcc 0 cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 0 0 gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n
+ vtune vvarlow vvarhigh vbank band0 band1 band2 nincol_core
xroutes 0 0 0 0 vcc 0 cp cn tap_bp_q tap_bn_q emp_q emn_q tap_bp_c1 tap_bn_c1 emp_c1 emn_c1 gp_c2 gn_c2
+ tap_bp_cl tap_bn_cl glp_c gln_c glp gln vlp vln tap_bp_ch tap_bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ tap_bp_b0 tap_bn_b0 s0p_c s0n_c s0p s0n tap_bp_b1 tap_bn_b1 s1p_c s1n_c s1p s1n
+ tap_bp_b2 tap_bn_b2 s2p_c s2n_c s2p s2n nincol_routes

* TANK DRIVE
* Every tank tap of the core gets the same differential 1 V, half on each side, as the tank bar
* gives them in operation. The couplings between taps in the extracted core then carry no current.
vbp_q bp_q 0 dc 0 ac 0.5
vbn_q bn_q 0 dc 0 ac 0.5 180
vbp_c1 bp_c1 0 dc 0 ac 0.5
vbn_c1 bn_c1 0 dc 0 ac 0.5 180
vbp_cl bp_cl 0 dc 0 ac 0.5
vbn_cl bn_cl 0 dc 0 ac 0.5 180
vbp_ch bp_ch 0 dc 0 ac 0.5
vbn_ch bn_ch 0 dc 0 ac 0.5 180
vbp_b0 bp_b0 0 dc 0 ac 0.5
vbn_b0 bn_b0 0 dc 0 ac 0.5 180
vbp_b1 bp_b1 0 dc 0 ac 0.5
vbn_b1 bn_b1 0 dc 0 ac 0.5 180
vbp_b2 bp_b2 0 dc 0 ac 0.5
vbn_b2 bn_b2 0 dc 0 ac 0.5 180

* SUPPLY AND BIAS
vsupply vcc 0 {vdd}
vvarlow svarlow 0 0.65
rvarlow svarlow vvarlow 200k
cvarlow vvarlow 0 12p
vvarhigh svarhigh 0 0.75
rvarhigh svarhigh vvarhigh 200k
cvarhigh vvarhigh 0 12p
vvbank sbank 0 0.55
rvbank sbank vbank 2k
cvbank vbank 0 3p
vvt vt 0 0.6
rvtune vt vtune 1k

* PINS
vband0 sb0 0 0
vband1 sb1 0 0
vband2 sb2 0 0
rband0 sb0 band0 1k
rband1 sb1 band1 1k
rband2 sb2 band2 1k

.csparam level={vcode}

* BRANCH ADMITTANCE
* y_k is the differential current (I_p - I_n) / 2 into bp_bk and bn_bk over the differential
* voltage. A source's current is taken positive into its + node, so the currents into the
* core are the negated source currents.
.control
set wr_singlescale
set wr_vecnames
save i(vbp_b0) i(vbn_b0) i(vbp_b1) i(vbn_b1) i(vbp_b2) i(vbn_b2) bp_b0 bn_b0 bp_b1 bn_b1 bp_b2 bn_b2
* OFF
ac lin 1 62g 62g
let y0 = (i(vbn_b0) - i(vbp_b0)) / 2 / (v(bp_b0) - v(bn_b0))
let y1 = (i(vbn_b1) - i(vbp_b1)) / 2 / (v(bp_b1) - v(bn_b1))
let y2 = (i(vbn_b2) - i(vbp_b2)) / 2 / (v(bp_b2) - v(bn_b2))
let g0 = real(y0)
let b0 = imag(y0)
let g1 = real(y1)
let b1 = imag(y1)
let g2 = real(y2)
let b2 = imag(y2)
wrdata bank_off.dat g0 b0 g1 b1 g2 b2

* ON
alter vband0 dc = $&level
alter vband1 dc = $&level
alter vband2 dc = $&level
ac lin 1 62g 62g
let y0 = (i(vbn_b0) - i(vbp_b0)) / 2 / (v(bp_b0) - v(bn_b0))
let y1 = (i(vbn_b1) - i(vbp_b1)) / 2 / (v(bp_b1) - v(bn_b1))
let y2 = (i(vbn_b2) - i(vbp_b2)) / 2 / (v(bp_b2) - v(bn_b2))
let g0 = real(y0)
let b0 = imag(y0)
let g1 = real(y1)
let b1 = imag(y1)
let g2 = real(y2)
let b2 = imag(y2)
wrdata bank_on.dat g0 b0 g1 b1 g2 b2
.endc
.end
