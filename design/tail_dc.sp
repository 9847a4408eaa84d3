Tail current against current code, vtune and temperature

* The tail node is held at 0.55 V, where the core puts it at code 7.

.include header.inc
.include ../../circuits/nincol_bias.spice
.include ../../circuits/nincol_tail.spice

xbias vcc 0 iref en vb vvarlow vvarhigh vbank vbuf vcas idet itail nincol_bias
xtail vcc 0 tail itail vtune en cur0 cur1 cur2 nincol_tail

vvcc vcc 0 {vdd}
iiref 0 iref dc 100u
riref iref 0 100k
ven en 0 {vcode}
vcur0 cur0 0 0
vcur1 cur1 0 0
vcur2 cur2 0 0
vvtune vtune 0 0.6
vtail tail 0 0.55

.control
op
let level = v(en)
set level = $&level
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set code = $&code
      let l0 = $b0*$level
      let l1 = $b1*$level
      let l2 = $b2*$level
      alter vcur0 dc = $&l0
      alter vcur1 dc = $&l1
      alter vcur2 dc = $&l2
      option temp=27
      dc vvtune 0 1.2 0.05
      let itail = -i(vtail)
      wrdata tail_vtune_{$code}.dat itail
      foreach vt 0 0.6 1.2
        alter vvtune dc = $vt
        dc temp 0 85 1
        let itail = -i(vtail)
        wrdata tail_temp_{$code}_{$vt}.dat itail
      end
      alter vvtune dc = 0.6
    end
  end
end

* EN LOW
alter ven dc = 0
option temp=27
dc vvtune 0.6 0.6 0.1
let itail = -i(vtail)
wrdata tail_off.dat itail

* HEADROOM
alter ven dc = $level
dc vtail 0 0.8 0.01
let itail = -i(vtail)
wrdata tail_headroom.dat itail
.endc
.end
