* NINCOL top level, blocks and coils

.subckt nincol vcc gnd iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn

* bp and bn are pinned out for probes and the bench noise seeds only

* BLOCKS
xcore vcc gnd cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 xp xn gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n
+ vtune vvarlow vvarhigh vbank band0 band1 band2 nincol_core
xroutes bp bn emp emn vcc gnd cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 gp_c2 gn_c2
+ bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs
+ bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n bp_b2 bn_b2 s2p_c s2n_c s2p s2n nincol_routes
xtail vcc gnd tail itail vtune en cur0 cur1 cur2 nincol_tail
xbias vcc gnd iref en vb vvarlow vvarhigh vbank vbuf vcas idet itail nincol_bias
xbuffer vcc gnd bp bn vbuf vcas en lop lon nincol_buffer
xdetector vcc gnd bp bn idet det detref nincol_detector

* TANK COILS
xtank gnd bp bn vb emp emn xp xn tail nincol_tank

* LO LOAD COILS
xllp vcc lop coil l=112p                ; resonates with the mixer LO port near 61 GHz
xlln vcc lon coil l=112p
xcll vcc gnd cap_cmim w=36u l=36u       ; 2 pF at the returns, undamped
.ends nincol

.subckt nincol_tank gnd bp bn vb emp emn xp xn tail

* BASE COILS
* The coils end on the coil ports of the core's route tree (circuits/nincol_routes.spice).
xlbp bp cm coil l=24p                  ; re-centred against the route tree, 62 GHz at band 4 extracted
xlbn bn cm coil l=24p
xrcm cm vb gnd rppd w=2u l=0.8u        ; Rcm 104 ohm, damps the common mode only

* EMITTER COILS
xlep emp xp coil l=9.1p                ; LE degeneration, 10 pH with the 0.9 pH emitter route
xlen emn xn coil l=9.1p
xleep xp tail coil l=300p              ; LEE choke, xp stays capacitive above 27 GHz; its DC drop sets the tail's headroom
xleen xn tail coil l=300p
.ends nincol_tank
