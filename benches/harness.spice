* Bench harness around the NINCOL macro

* The tank seeds stand in for device noise, which ngspice leaves out of a
* transient. Each side gets its own draw, so both modes start from noise.
* They stop after 1 ns, because their breakpoints would hold the time step
* near 0.2 ps for the whole run. The bench resistors are noiseless, so that
* .noise counts the macro alone.

.subckt harness vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt
+ band=4 cur=7 ten=20p dv=0 on=0 kick=0

* SUPPLY
vsupply supply 0 {vdd+dv}
lpackage supply package 0.5n
rpackage package vcc 0.2 noisy=0

* REFERENCE
iiref 0 iref dc 100u
riref iref 0 100k noisy=0

* PINS
.param level0={vcode*(band-2*floor(band/2))} level1={vcode*(floor(band/2)-2*floor(band/4))}
.param level2={vcode*floor(band/4)} level3={vcode*(cur-2*floor(cur/2))}
.param level4={vcode*(floor(cur/2)-2*floor(cur/4))} level5={vcode*floor(cur/4)}
vband0 sb0 0 pwl(0 {on*level0} {ten} {on*level0} {ten+50p} {level0})
vband1 sb1 0 pwl(0 {on*level1} {ten} {on*level1} {ten+50p} {level1})
vband2 sb2 0 pwl(0 {on*level2} {ten} {on*level2} {ten+50p} {level2})
vcur0 sc0 0 pwl(0 {on*level3} {ten} {on*level3} {ten+50p} {level3})
vcur1 sc1 0 pwl(0 {on*level4} {ten} {on*level4} {ten+50p} {level4})
vcur2 sc2 0 pwl(0 {on*level5} {ten} {on*level5} {ten+50p} {level5})
ven sen 0 pwl(0 {on*vcode} {ten} {on*vcode} {ten+50p} {vcode})
rband0 sb0 band0 1k noisy=0
rband1 sb1 band1 1k noisy=0
rband2 sb2 band2 1k noisy=0
rcur0 sc0 cur0 1k noisy=0
rcur1 sc1 cur1 1k noisy=0
rcur2 sc2 cur2 1k noisy=0
ren sen en 1k noisy=0
rvtune vt vtune 1k noisy=0

* LO LOAD
vmixer mixer 0 {vdd}
xmixer mixer 0 lop lon mixer_lo

* START
* A run with a kick starts enabled, from a differential charge at 1 ps,
* near its final amplitude. Frequency reads use it, because a start from
* the noise seeds costs about 2 ns.
.if (kick == 0)
xseeds bp bn seeds
.else
ikick bn bp pwl(0 0 1p {kick/5p} 6p {kick/5p} 7p 0)
.endif
.ends harness
