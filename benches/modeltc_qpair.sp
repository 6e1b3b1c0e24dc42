dryref_qpair alone over temperature, for the model's npn13G2 law and current gain
.include circuits/dryref.sp
.options method=gear reltol=1e-4
* base and collectors at their closed-loop levels, as in the qpair bench; the emitter currents
* are forced at 0.6, 1 and 1.6 times the design's 10 and 1 uA
xqpair c1 c2 vbg e1 e2 0 dryref_qpair
vbg vbg 0 1.03
vc1 c1 0 1.3
vc2 c2 0 1.3
ie1 e1 0 10u
ie2 e2 0 1u

.control
set wr_singlescale
foreach scale 0.6 1 1.6
  let i1 = 10e-6*$scale
  let i2 = 1e-6*$scale
  alter ie1 dc = $&i1
  alter ie2 dc = $&i2
  dc temp 85 -40 -5
  let ie1 = 0*v(e1) + i1
  let ie2 = 0*v(e2) + i2
  let vbe1 = v(vbg) - v(e1)
  let vbe2 = v(vbg) - v(e2)
  let ic1 = -i(vc1)
  let ic2 = -i(vc2)
  wrdata modeltc_qpair.txt ie1 ie2 vbe1 vbe2 ic1 ic2
  set appendwrite
end
.endc
.end
