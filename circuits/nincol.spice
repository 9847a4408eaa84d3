* NINCOL top level, blocks and coils

.subckt nincol vcc gnd iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn

* bp and bn are pinned out for probes and the bench noise seeds only

* BLOCKS
xcore vcc gnd bp bn emp emn xp xn vtune vvar vbank band0 band1 band2 nincol_core
xtail vcc gnd tail itail vtune en cur0 cur1 cur2 nincol_tail
xbias vcc gnd iref en vb vvar vbank vbuf vcas idet itail nincol_bias
xbuffer vcc gnd bp bn vbuf vcas en lop lon nincol_buffer
xdetector vcc gnd bp bn idet det detref nincol_detector

* BASE COILS
xlbp bp cm coil l=39p                  ; tank inductance, 61 GHz at band 4
xlbn bn cm coil l=39p
xrcm cm vb gnd rppd w=2u l=0.8u        ; Rcm 104 ohm, damps the common mode only

* EMITTER COILS
xlep emp xp coil l=20p                 ; LE degeneration
xlen emn xn coil l=20p
xleep xp tail coil l=250p              ; LEE choke, xp stays capacitive above 32 GHz
xleen xn tail coil l=250p

* LO LOAD COILS
xllp vcc lop coil l=112p                ; resonates with the mixer LO port near 61 GHz
xlln vcc lon coil l=112p
.ends nincol
