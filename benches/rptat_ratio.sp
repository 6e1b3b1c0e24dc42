rptat r2 to r1 ratio with 1 uA forced through the chain
xrptat e2 e1 0 dryref_rptat
ichain 0 e2 1u

.control
op
let r1_kohm = (v(e2) - v(e1)) / 1e-6 / 1e3
let r2_kohm = v(e1) / 1e-6 / 1e3
let ratio = v(e1) / (v(e2) - v(e1))
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "ratio = $&ratio"
.endc
.end
