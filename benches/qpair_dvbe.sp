dryref_qpair alone, delta vbe of Q1 against Q2 at a 10 to 1 current ratio
* base and collectors held by sources at their closed-loop levels: vbg near 1.04 V, collectors
* near 1.3 V behind the cascodes; 10 uA leave e1 and 1 uA leave e2, and the emitters find their level
xqpair c1 c2 vbg e1 e2 0 dryref_qpair
vbg vbg 0 1.04
vc1 c1 0 1.3
vc2 c2 0 1.3
ie1 e1 0 10u
ie2 e2 0 1u

.control
op
let dvbe_mv = (v(e2) - v(e1)) * 1000
let ve1_v = v(e1)
let ve2_v = v(e2)
echo "dvbe_mv = $&dvbe_mv"
echo "ve1_v = $&ve1_v"
echo "ve2_v = $&ve2_v"
.endc
.end
