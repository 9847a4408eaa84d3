NFmin of the CE-CB cascode at 62 GHz against collector current

* Each bias point is run over a grid of source impedances, and the least
* noise figure is taken afterwards. Ideal parts here only set source and bias.

.include header.inc
.param rs=50 cx=100f vbe=0.85

vcc vcc 0 1.8
vcas vcas 0 1.55
vbias vbe 0 {vbe}
lbias vbe b 10n
vs in 0 dc 0 ac 1
rsrc in s1 {rs}
lsrc s1 s2 300p
csrc s2 b {cx}
xq1 c1 b 0 0 npn13G2 Nx=8
xq2 out vcas c1 0 npn13G2 Nx=8
rload vcc out 30

.control
let omega = 2*pi*62e9
let x0 = omega*300e-12
foreach vb 0.80 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91
  alterparam vbe = $vb
  reset
  op
  let ic = -i(vcc)*1e3
  echo bias $vb ic_ma $&ic
  foreach r 20 30 40 50 60 75 95 120 150 190
    foreach x -20 0 15 30 45 60 80 100 130
      alterparam rs = $r
      let cxv = 1/(omega*(x0-$x))
      alterparam cx = $&cxv
      reset
      noise v(out) vs lin 2 62e9 62.1e9
      setplot previous
      let f = inoise_spectrum[0]^2/(4*1.380649e-23*298.15*$r)
      echo point $vb $r $x $&f
    end
  end
end
.endc
.end
