NINCOL oscillator at band 4, current code 7, vtune 0.6 V

* KLU, because the route tree's mutual couplings slow Sparse 1.3 about fourfold. The 1 Gohm
* shunts keep KLU's operating point from failing on near-floating nodes, as with the enable
* low. The pivot threshold of 1e-1: with the folded tree's dense block of couplings, 1e-2 let
* the kicked run at fast stop with the time step too small at 5 fs, and 1e-1 reads the same
* amplitude and frequency at typical in the same time (design notes).
.option klu rshunt=1e9 pivrel=1e-1

.include circuits/coil.spice
.include circuits/nincol_routes.spice
.include circuits/nincol.spice
.include benches/mixer_lo.spice
.include benches/harness.spice
.include benches/seeds.spice

xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol
xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band=4 cur=7
vvt vt 0 0.6

.tran 0.5p 4n 0 0.5p

.control
save v(bp) v(bn) v(lop) v(lon) v(xbench.supply) i(v.xbench.vsupply)
run
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(bp) v(bn) v(lop) v(lon) v(xbench.supply) i(v.xbench.vsupply)
.endc
.end
