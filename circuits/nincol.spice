* NINCOL top level, blocks and coils

.subckt nincol vcc gnd iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn

* bp and bn are pinned out for probes and the bench noise seeds only

* BLOCKS
xcore vcc gnd bp bn emp emn xp xn vtune vvarlow vvarhigh vbank band0 band1 band2 nincol_core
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
* Each coil is drawn to the tank inductance less its route inside the core.
* Extraction gives capacitance only, so the route is carried here.
xlbp bpc cm coil l=24p                 ; 31.2 pH with the route, 62 GHz at band 4 extracted
xlbn bnc cm coil l=24p
lrbp bp bpr 7.2p                       ; base route, 14.3 um from the port to the far caps
lrbn bn bnr 7.2p
rrbp bpr bpc 0.14                      ; TopMetal1 route, Q of 20 at 62 GHz
rrbn bnr bnc 0.14
xrcm cm vb gnd rppd w=2u l=0.8u        ; Rcm 104 ohm, damps the common mode only

* EMITTER COILS
xlep empc xp coil l=8.7p               ; LE degeneration, 10 pH with the route
xlen emnc xn coil l=8.7p
lrep emp empr 1.3p                     ; emitter route, 2.6 um
lren emn emnr 1.3p
rrep empr empc 0.025
rren emnr emnc 0.025
xleep xp tail coil l=400p              ; LEE choke, xp stays capacitive above 23 GHz
xleen xn tail coil l=400p
.ends nincol_tank
