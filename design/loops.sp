Loop gain and step response of the bias and tail loops, whole macro at band 4, current code 7

* The script writes the corner header, the cells with the loop probes cut
* in, the vtune and current steps and the analyses.

.include header.inc
.include cells.spice

xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol

* SUPPLY
vsupply supply 0 {vdd}
lpackage supply package 0.5n
rpackage package vcc 0.2

* REFERENCE
iiref 0 iref dc 100u
riref iref 0 100k

* PINS
ven en 0 {vcode}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vcode}
vcur0 cur0 0 {vcode}
vcur1 cur1 0 {vcode}
vcur2 cur2 0 {vcode}
rvtune vt vtune 1k

* LO LOAD
vmixer mixer 0 {vdd}
xmixer mixer 0 lop lon mixer_lo

* TANK DAMPING
* 10 ohm across the tank holds the differential mode down, so the loops see
* the core at rest. It carries no common-mode current, so the bias points
* are those of the undamped macro.
rdamp bp bn 10

.include steps.inc
.include control.inc
.end
