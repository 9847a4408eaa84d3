* Lumped coil, Q of 10 at 62 GHz and 27 C

.subckt coil a b l=50p cw=2f
L1 a mid {l}
R1 mid b coilr r={2*3.14159265*62e9*l/10} ; Q 10 at 62 GHz
xwa a 0 cparasitic c={cw}                  ; wire load, each end
xwb b 0 cparasitic c={cw}

* TopMetal2 has 3800 ppm/K, halved because skin effect carries half the loss at 62 GHz
.model coilr r tc1=1.9e-3 tnom=27
.ends coil
