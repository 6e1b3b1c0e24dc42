inpair differential transconductance at a 4 uA tail
xinpair g1 g2 d1 d2 tail tail 0 dryref_inpair
itail tail 0 4u
vd1 d1 0 2.3
vd2 d2 0 2.3
vcm cm 0 1.8
vdiff diff 0 0
eg1 g1 cm diff 0 0.5
eg2 g2 cm diff 0 -0.5

.control
dc vdiff -1m 1m 1m
let iout = i(vd2) - i(vd1)
let gm_us = (iout[2] - iout[0]) / 2e-3 * 1e6
let tail_v = v(tail)[1]
echo "gm_us = $&gm_us"
echo "tail_v = $&tail_v"
.endc
.end
